"""Pulse heights of a long shaper record, and the width of a line."""

import math

import numpy as np

from icefield.measure import MeasurementError

# a Gaussian holds this share of its samples within its FWHM
FWHM_SHARE = math.erf(math.sqrt(math.log(2)))
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))


def find_peaks(time, value, base, threshold):
    """One peak for every excursion above base + threshold: its top time and
    height above base, parabola-refined. Pulses closer than the shaping time
    overlap in one excursion and give one peak."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError("a record needs equal 1-D time and value of 3 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite sample in the record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if threshold <= 0:
        raise MeasurementError("the threshold must be positive")

    above = np.concatenate(([False], value - base > threshold, [False]))
    starts = np.flatnonzero(~above[:-1] & above[1:])
    stops = np.flatnonzero(above[:-1] & ~above[1:])
    peaks = []
    for start, stop in zip(starts, stops):
        if start == 0 or stop == value.size:
            raise MeasurementError("a pulse is cut by the start or the end of the record")
        top = start + int(np.argmax(value[start:stop]))
        t0, t1, t2 = time[top - 1:top + 2]
        v0, v1, v2 = value[top - 1:top + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        peak_time, height = float(t1), float(v1)
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = v0 - a * t0 * t0 - b * t0
                peak_time, height = float(vertex), float(c - b * b / (4 * a))
        peaks.append((peak_time, height - base))
    return peaks


def core_width(values, share=FWHM_SHARE):
    """Width of the narrowest interval holding share of the values: the FWHM
    for a Gaussian line, and the core's width when pile-up adds a tail."""
    values = np.sort(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size < 20:
        raise MeasurementError("a line needs 20 or more heights")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite height")
    count = int(math.ceil(share * values.size))
    widths = values[count - 1:] - values[:values.size - count + 1]
    return float(np.min(widths))


def line_width(heights, charge, enc_electrons, pair_energy_ev):
    """Line width in electrons and eV: the core width of the heights, scaled so
    that the median is the line's charge, and the ENC's FWHM, in quadrature."""
    heights = np.asarray(heights, dtype=float)
    if heights.size < 20:
        raise MeasurementError("a line needs 20 or more heights")
    centre = float(np.median(heights))
    if not centre > 0:
        raise MeasurementError("the line has no positive height")
    if not (enc_electrons >= 0 and math.isfinite(enc_electrons)):
        raise MeasurementError(f"ENC {enc_electrons} is not a non-negative number")
    pileup = core_width(heights) / centre * charge
    noise = FWHM_PER_SIGMA * enc_electrons
    total = math.hypot(pileup, noise)
    return {
        "pileup_fwhm_e": pileup,
        "noise_fwhm_e": noise,
        "fwhm_e": total,
        "fwhm_ev": total * pair_energy_ev,
    }


def poisson_arrivals(rate, count, seed, start):
    """count arrival times of a Poisson process of rate, from start, seeded."""
    if rate <= 0 or count < 1:
        raise MeasurementError("rate and count must be positive")
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    return start + np.cumsum(gaps)
