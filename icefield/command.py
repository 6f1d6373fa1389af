"""What the command testbenches share: signoff's environment and ngspice's start-up file."""

import os

MODEL_LIBRARY = "build/model/channel.osdi"


class CommandError(RuntimeError):
    pass


def environment(*names):
    """The named SIGNOFF_ variables, the supplies SIGNOFF_VDD and SIGNOFF_VDDD as numbers."""
    try:
        values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
        for supply in ("vdd", "vddd"):
            if supply in values:
                values[supply] = float(values[supply])
    except (KeyError, ValueError) as error:
        raise CommandError(f"signoff environment missing or unreadable ({error})") from error
    return values


def write_spiceinit(folder, root, kit=True, lines=()):
    """ngspice's start-up file in a run folder, loading the channel model.

    A command's ngspice gets no start-up file from signoff. The kit's models
    need the HSPICE-compatible behaviour, and one thread keeps runs repeatable.
    """
    library = os.path.join(root, MODEL_LIBRARY)
    if not os.path.exists(library):
        raise CommandError(f"{MODEL_LIBRARY} not built (make model)")
    settings = ["set num_threads=1"]
    if kit:
        settings += ["set ng_nomodcheck", "set ngbehavior=hsa"]
    settings += list(lines) + [f"osdi {library}"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(settings) + "\n")
