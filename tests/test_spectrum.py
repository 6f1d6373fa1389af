import math

import numpy as np
import pytest

from icefield import linewidth, spectrum
from icefield.measure import MeasurementError

TAU = 0.36e-6


def semi_gaussian(time, arrival, height):
    # CR-RC2 shape, peak of height at 2 tau after arrival
    shifted = np.clip(time - arrival, 0, None) / TAU
    return height * (shifted / 2) ** 2 * np.exp(2 - shifted)


def record(pulses, stop=60e-6):
    time = np.arange(0, stop, 10e-9)
    value = np.full_like(time, 0.9)
    for arrival, height in pulses:
        value += semi_gaussian(time, arrival, height)
    return time, value


# peak finder

def test_find_peaks_gives_each_height_and_time_in_either_order():
    for first, second in [(0.3, 0.15), (0.15, 0.3)]:
        time, value = record([(10e-6, first), (30e-6, second)])
        peaks = spectrum.find_peaks(time, value, 0.9, 0.05)
        assert len(peaks) == 2
        assert peaks[0][0] == pytest.approx(10e-6 + 2 * TAU, abs=5e-9)
        assert peaks[1][0] == pytest.approx(30e-6 + 2 * TAU, abs=5e-9)
        assert peaks[0][1] == pytest.approx(first, rel=1e-5)
        assert peaks[1][1] == pytest.approx(second, rel=1e-5)


def test_find_peaks_merges_two_pulses_closer_than_the_peaking_time():
    time, value = record([(10e-6, 0.3), (10.3e-6, 0.3)])
    peaks = spectrum.find_peaks(time, value, 0.9, 0.05)
    assert len(peaks) == 1
    assert 0.3 * 1.2 < peaks[0][1] < 0.6


def test_find_peaks_of_an_empty_record_is_empty_and_its_line_fails():
    time, value = record([])
    assert spectrum.find_peaks(time, value, 0.9, 0.05) == []
    with pytest.raises(MeasurementError):
        spectrum.line_width([], 27600, 46.0, 4.42)


def test_find_peaks_refuses_a_garbled_record():
    time, value = record([(10e-6, 0.3)])
    value[500] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        spectrum.find_peaks(time, value, 0.9, 0.05)
    with pytest.raises(MeasurementError):
        spectrum.find_peaks(time[:-1], value, 0.9, 0.05)


def test_find_peaks_refuses_a_pulse_cut_by_the_end():
    time, value = record([(59.5e-6, 0.3)])
    with pytest.raises(MeasurementError, match="cut"):
        spectrum.find_peaks(time, value, 0.9, 0.05)


# line width

def test_core_width_of_a_gaussian_line_is_its_fwhm():
    heights = np.random.default_rng(7).normal(1.0, 0.01, 20000)
    assert spectrum.core_width(heights) == pytest.approx(2.3548 * 0.01, rel=0.03)


def test_core_width_ignores_a_pileup_tail():
    rng = np.random.default_rng(7)
    heights = np.concatenate([rng.normal(1.0, 0.01, 19000), rng.uniform(1.1, 2.0, 1000)])
    assert spectrum.core_width(heights) == pytest.approx(2.3548 * 0.01, rel=0.1)


def test_line_width_adds_noise_in_quadrature_and_scales_to_electrons():
    heights = np.random.default_rng(7).normal(0.32, 0.32 * 0.002, 20000)
    width = spectrum.line_width(heights, 27600, 46.0, 4.42)
    pileup = 2.3548 * 0.002 * 27600
    assert width["pileup_fwhm_e"] == pytest.approx(pileup, rel=0.03)
    assert width["noise_fwhm_e"] == pytest.approx(2.3548 * 46.0, rel=1e-4)
    assert width["fwhm_e"] == pytest.approx(math.hypot(pileup, 2.3548 * 46.0), rel=0.02)
    assert width["fwhm_ev"] == pytest.approx(width["fwhm_e"] * 4.42)


def test_line_width_refuses_a_negative_enc():
    heights = np.random.default_rng(7).normal(0.32, 0.001, 100)
    with pytest.raises(MeasurementError, match="ENC"):
        spectrum.line_width(heights, 27600, -1.0, 4.42)


# arrivals and the detector drive

def test_poisson_arrivals_are_seeded_and_at_the_rate():
    first = spectrum.poisson_arrivals(12.5e3, 20000, 122, 20e-6)
    second = spectrum.poisson_arrivals(12.5e3, 20000, 122, 20e-6)
    assert np.array_equal(first, second)
    assert np.mean(np.diff(first)) == pytest.approx(80e-6, rel=0.03)


def test_detector_pwl_delivers_the_charge():
    points = np.array(linewidth.detector_pwl([20e-6, 100e-6], 27600))
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert charge == pytest.approx(2 * 27600 * 1.602177e-19, rel=1e-9)


def test_detector_pwl_sums_overlapping_arrivals():
    points = np.array(linewidth.detector_pwl([20e-6, 20.05e-6], 27600))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2 * 27600 * 1.602177e-19, rel=1e-9)
    assert points[:, 1].max() == pytest.approx(2 * 27600 * 1.602177e-19 / 98e-9, rel=1e-9)


def test_read_record_refuses_a_truncated_file(tmp_path):
    path = tmp_path / "linewidth.dat"
    path.write_text("time v(shaper_out)\n0 0.9\n1e-9 0.9\n2e-9\n")
    with pytest.raises(MeasurementError, match="truncated"):
        linewidth.read_record(str(path))
