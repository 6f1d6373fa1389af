"""Figures of the cluster's flood testbench, from the traces it wrote in its run folder."""

import os
import re

import numpy as np

from icefield import measure
from icefield.measure import MeasurementError

TRACES = "cluster_flood.dat"
RUSAGE = "cluster_flood_rusage.txt"

# pixels and times, as in benches/cluster_flood.sp
QUIET = 12
LONE = 9
NEIGHBOURS = (5, 8, 10, 13)
FLOODED = tuple(pixel for pixel in range(16) if pixel != QUIET)
ELECTRONS = 36000
FIRST_PULSE = 0.5e-6
FLOOD = 8e-6
LONE_PULSE = 17e-6
REST = 1e-6
RETURN = 4e-6
THRESHOLD = 1000
THRESHOLD_BAND = 0.25

LINES = ["v(xcl.vthl)", "v(xcl.vthh)", f"v(xcl.xcol{QUIET % 4}.vthl3)", f"v(xcl.xcol{QUIET % 4}.vthh3)"]
SUPPLIES = ["v(vdda)", "v(vssa)", "v(vddd)", "v(vssd)", "v(vddd_board)"]
CPU_LINES = ["Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
             "Total analysis time (seconds)"]


def hit(pixel):
    return f"v(hit{pixel})"


def shaper(pixel):
    return f"v(shaper_out{pixel})"


def threshold(pixel):
    return f"v(xcl.xcol{pixel % 4}.xpix{pixel // 4}.vth)"


CHECKED = (QUIET, LONE) + NEIGHBOURS
NAMES = (["time"] + [hit(pixel) for pixel in range(16)] + [shaper(pixel) for pixel in CHECKED]
         + [threshold(pixel) for pixel in CHECKED] + LINES + SUPPLIES)


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start} and {stop}")
    return inside


def largest_move(time, value, start, stop):
    """Largest distance, either sign, from the mean of the REST before start."""
    rest = measure.baseline(time, value, start - REST, start)
    return float(np.max(np.abs(value[window(time, start, stop)] - rest)))


def first_pulse_gain(time, value):
    """Volts per electron of the lone pixel's first pulse, before the flood."""
    level = measure.baseline(time, value, 0, FIRST_PULSE)
    inside = np.flatnonzero(window(time, FIRST_PULSE, FLOOD))
    top = inside[np.argmax(value[inside])]
    if top == inside[-1]:
        raise MeasurementError("the first pulse has not peaked before the flood")
    amplitude = float(value[top] - level)
    if amplitude <= 0:
        raise MeasurementError("no first pulse above the baseline")
    return amplitude / ELECTRONS


def hits(time, value, level, start, stop):
    """Rising edges through level between start and stop, and a hit already high at start."""
    inside = window(time, start, stop)
    count = len(measure.rising_edges(time[inside], value[inside], level))
    return count + int(value[inside][0] > level)


def cpu_seconds(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    total = 0.0
    for label in CPU_LINES:
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{path}: no single line '{label}'")
        try:
            total += float(found[0])
        except ValueError:
            raise MeasurementError(f"{path}: unparsed '{label}' {found[0]!r}") from None
    return total


def flood_figures(trace):
    time = trace["time"]
    end = time[-1]
    if end < LONE_PULSE + RETURN:
        raise MeasurementError(f"the trace ends at {end:.3g} s, before the lone pulse has returned")
    gain = first_pulse_gain(time, trace[shaper(LONE)])
    level = 0.5 * float(np.mean(trace["v(vddd_board)"]))

    missed = [pixel for pixel in FLOODED if hits(time, trace[hit(pixel)], level, FLOOD, LONE_PULSE) == 0]
    if missed:
        raise MeasurementError(f"pixels {missed} did not fire in the flood")
    if hits(time, trace[hit(LONE)], level, LONE_PULSE, end) == 0:
        raise MeasurementError(f"the lone pixel {LONE} did not fire")
    false_hits = hits(time, trace[hit(QUIET)], level, time[0], end)
    false_hits += sum(hits(time, trace[hit(pixel)], level, LONE_PULSE, end) for pixel in NEIGHBOURS)

    # Analog nodes are taken against vssa, because at the hit edges the whole
    # analog domain moves against the board and no pixel sees that.
    ground = trace["v(vssa)"]
    quiet = largest_move(time, trace[shaper(QUIET)] - ground, FLOOD, LONE_PULSE)
    lines = max(largest_move(time, trace[name] - ground, FLOOD, end) for name in LINES)
    quiet_threshold = largest_move(time, trace[threshold(QUIET)] - ground, FLOOD, end)
    bounce = largest_move(time, ground, FLOOD, end)
    analog = largest_move(time, trace["v(vdda)"] - ground, FLOOD, end)
    logic = largest_move(time, trace["v(vddd)"] - trace["v(vssd)"], FLOOD, end)

    above = []
    for pixel in CHECKED:
        vth = measure.baseline(time, trace[threshold(pixel)], FLOOD - REST, FLOOD)
        base = measure.baseline(time, trace[shaper(pixel)], FLOOD - REST, FLOOD)
        above.append(vth - base)
    lowest = min(above) / gain
    if abs(lowest / THRESHOLD - 1) > THRESHOLD_BAND:
        raise MeasurementError(f"threshold at {lowest:.0f} e-, not about {THRESHOLD} e-")
    return {
        "quiet_e": quiet / gain,
        "false_hits": false_hits,
        "line_mv": lines * 1e3,
        "vth_quiet_mv": quiet_threshold * 1e3,
        "gain_uv_per_e": gain * 1e6,
        "threshold_e": lowest,
        "vssa_mv": bounce * 1e3,
        "vdda_mv": analog * 1e3,
        "vddd_mv": logic * 1e3,
    }


def figures(folder):
    trace = measure.read_wrdata(os.path.join(folder, TRACES), NAMES)
    result = flood_figures(trace)
    result["cpu_s"] = cpu_seconds(os.path.join(folder, RUSAGE))
    return result
