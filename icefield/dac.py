"""Static transfer of the threshold and trim DACs, from one operating point a code."""

import numpy as np

from icefield import measure
from icefield.measure import MeasurementError


def transfer(codes, levels):
    """DNL, INL and wrong-way steps of a DAC whose output must rise with its code.

    The LSB is the end-point slope, so a transfer that falls from its first
    code to its last is an error and never a small figure.
    """
    codes, levels = measure._pairs(codes, levels, "codes and levels")
    if not np.array_equal(codes, np.arange(codes.size)):
        raise MeasurementError(f"codes must run 0, 1, 2 ... without a gap, not {codes[:4].tolist()} ...")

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
    result = transfer(codes, low - reference)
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
    }
