"""Static transfer of the threshold and trim DACs, from one operating point a code."""

import numpy as np

from icefield import measure
from icefield.measure import MeasurementError


def _code_pairs(codes, levels):
    codes, levels = measure._pairs(codes, levels, "codes and levels")
    if not np.array_equal(codes, np.arange(codes.size)):
        raise MeasurementError(f"codes must run 0, 1, 2 ... without a gap, not {codes[:4].tolist()} ...")
    return codes, levels


def transfer(codes, levels):
    """DNL, INL and wrong-way steps of a DAC whose output must rise with its code.

    The LSB is the end-point slope, so a transfer that falls from its first
    code to its last is an error and never a small figure.
    """
    codes, levels = _code_pairs(codes, levels)
    lsb = (levels[-1] - levels[0]) / (codes.size - 1)
    if not lsb > 0:
        raise MeasurementError(f"the output falls or stays from code 0 to code {codes.size - 1}")
    steps = np.diff(levels)
    ideal = levels[0] + lsb * codes
    return {
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "inl_lsb": float(np.max(np.abs(levels - ideal)) / lsb),
        "nonmonotonic": int(np.count_nonzero(steps < 0)),
        "lsb": float(lsb),
        "span": float(levels[-1] - levels[0]),
    }


def top_error(codes, levels, middle=128):
    """How far the top code lies from the straight line through code 0 and code middle, in steps of that line.

    The top codes ask the most current of a DAC's output stage, so a stage that
    runs out of current bends the transfer there first.
    """
    codes, levels = _code_pairs(codes, levels)
    if not 0 < middle < codes.size - 1:
        raise MeasurementError(f"codes must run past code {middle}")
    lsb = (levels[middle] - levels[0]) / middle
    if not lsb > 0:
        raise MeasurementError(f"the output falls or stays from code 0 to code {middle}")
    return float(abs(levels[-1] - (levels[0] + lsb * codes[-1])) / lsb)


def trim_figures(codes, levels):
    result = transfer(codes, levels)
    return {
        "dnl_lsb": result["dnl_lsb"],
        "inl_lsb": result["inl_lsb"],
        "nonmonotonic": result["nonmonotonic"],
        "lsb_mv": result["lsb"] * 1e3,
        "span_mv": result["span"] * 1e3,
    }


def threshold_figures(codes, low, high, reference):
    """The shared DAC's threshold vthl against vbl_ref, and the span up to vthh."""
    low, high, reference = (np.asarray(values, dtype=float) for values in (low, high, reference))
    if not low.shape == high.shape == reference.shape:
        raise MeasurementError("vthl, vthh and vbl_ref must have one level a code")
    above = low - reference
    top = top_error(codes, above)
    if not above[-1] > above[0]:
        raise MeasurementError(f"vthl falls from code 0 to the top code, which lies {top:.1f} steps off the line through codes 0 and 128")
    result = transfer(codes, above)
    span = high - low
    if not np.all(span > 0):
        raise MeasurementError("vthh is not above vthl at every code")
    return {
        "dnl_lsb": result["dnl_lsb"],
        "inl_mv": result["inl_lsb"] * result["lsb"] * 1e3,
        "step_mv": result["lsb"] * 1e3,
        "span_mv": float(np.mean(span)) * 1e3,
        "span_range_mv": float(np.max(span) - np.min(span)) * 1e3,
        "zero_mv": float(low[0] + span[0] / 2 - reference[0]) * 1e3,
        "top_error_lsb": top,
    }
