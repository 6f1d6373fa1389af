"""CPU seconds of the ngspice run whose control block calls this script with shell."""

import os
import sys

PROC = "/proc"
SIMULATOR = "ngspice"
# ngspice runs the script through sh, so its process is the parent or the grandparent
LEVELS = 4


def read_stat(proc, pid):
    """(command name, parent pid, user plus system clock ticks) of one process."""
    with open(os.path.join(proc, str(pid), "stat")) as handle:
        text = handle.read()
    # The name is in parentheses and may hold spaces or parentheses itself.
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 1:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def simulator_seconds(proc=PROC, pid=None, ticks=None):
    pid = pid if pid is not None else os.getppid()
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    for _ in range(LEVELS):
        name, parent, used = read_stat(proc, pid)
        if name == SIMULATOR:
            return used / ticks
        if parent == 0:
            break
        pid = parent
    raise LookupError(f"no {SIMULATOR} process among the {LEVELS} callers above this script")


def main(argv):
    try:
        seconds = simulator_seconds()
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"Error: can't read the run's CPU time: {error}", flush=True)
        return 1
    if len(argv) > 1:
        print(f"cpu after {' '.join(argv[1:])}: {seconds:.1f} s", flush=True)
    else:
        print(f"cpu_s = {seconds:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
