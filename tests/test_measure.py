import math

import numpy as np
import pytest

from icefield import measure
from icefield.measure import MeasurementError

TAU = 0.475e-6


def semi_gaussian(time, arrival, amplitude):
    x = np.clip((time - arrival) / TAU, 0, None)
    return amplitude * (x / 2) ** 2 * np.exp(2 - x)


@pytest.fixture
def time():
    return np.arange(0, 30e-6, 5e-9)


# pulse: peak, peaking time, undershoot

def test_pulse_known_answer(time):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.25)
    result = measure.pulse(time, value, 20e-6, 15e-6)
    assert result["baseline"] == pytest.approx(0.9, abs=1e-9)
    assert result["peak"] == pytest.approx(0.25, rel=1e-4)
    assert result["peaking_time"] == pytest.approx(2 * TAU, abs=5e-9)
    assert result["undershoot_pct"] == 0.0


def test_pulse_peaking_counts_from_arrival(time):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.25)
    late = measure.pulse(time, value, 19e-6, 15e-6)
    assert late["peaking_time"] == pytest.approx(2 * TAU + 1e-6, abs=5e-9)


def test_pulse_undershoot_known_answer(time):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.2)
    value -= 0.004 * np.exp(-(((time - 28e-6) / 0.5e-6) ** 2))
    assert measure.pulse(time, value, 20e-6, 15e-6)["undershoot_pct"] == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("first, second", [(0.004, 0.002), (0.002, 0.004)])
def test_pulse_undershoot_takes_the_deeper_dip(time, first, second):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.2)
    value -= first * np.exp(-(((time - 28e-6) / 0.3e-6) ** 2))
    value -= second * np.exp(-(((time - 29.4e-6) / 0.3e-6) ** 2))
    assert measure.pulse(time, value, 20e-6, 15e-6)["undershoot_pct"] == pytest.approx(2.0, rel=5e-3)


def test_pulse_without_peak_fails(time):
    with pytest.raises(MeasurementError):
        measure.pulse(time, np.full_like(time, 0.9), 20e-6, 15e-6)


def test_negative_pulse_fails(time):
    value = 0.9 - semi_gaussian(time, 20e-6, 0.25)
    with pytest.raises(MeasurementError):
        measure.pulse(time, value, 20e-6, 15e-6)


def test_pulse_cut_before_peak_fails(time):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.25)
    keep = time < 20.5e-6
    with pytest.raises(MeasurementError):
        measure.pulse(time[keep], value[keep], 20e-6, 15e-6)


def test_pulse_rejects_unequal_traces(time):
    with pytest.raises(MeasurementError):
        measure.pulse(time, np.zeros(10), 20e-6, 15e-6)


def test_pulse_rejects_nan(time):
    value = 0.9 + semi_gaussian(time, 20e-6, 0.25)
    value[100] = math.nan
    with pytest.raises(MeasurementError):
        measure.pulse(time, value, 20e-6, 15e-6)


# INL

def test_inl_known_answer():
    charges = np.arange(9) * 4500.0
    amplitudes = 12.5e-6 * charges
    amplitudes[4] += 0.9e-3
    # least squares spreads the bump: residual at the bump is 0.9 mV x 8/9
    expected = 0.9e-3 * 8 / 9 / (12.5e-6 * 36000) * 100
    assert measure.inl(charges, amplitudes) == pytest.approx(expected, rel=1e-6)


def test_linearity_residuals_known_answer():
    charges = np.arange(9) * 4500.0
    amplitudes = 12.5e-6 * charges
    amplitudes[4] += 0.9e-3
    residuals = measure.linearity_residuals(charges, amplitudes)
    full_scale = 12.5e-6 * 36000
    assert residuals[4] == pytest.approx(0.9e-3 * 8 / 9 / full_scale * 100, rel=1e-6)
    assert residuals[0] == pytest.approx(-0.9e-3 / 9 / full_scale * 100, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-0.3e-3, 1.2e-3), (1.2e-3, -0.3e-3)])
def test_inl_takes_the_larger_deviation(low, high):
    charges = np.arange(9) * 4500.0
    amplitudes = 12.5e-6 * charges
    amplitudes[2] += low
    amplitudes[6] += high
    slope, offset = np.polyfit(charges, amplitudes, 1)
    residual = amplitudes - (slope * charges + offset)
    expected = np.max(np.abs(residual)) / (slope * 36000) * 100
    assert measure.inl(charges, amplitudes) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.2


def test_inl_of_a_line_is_zero_and_gain_free():
    charges = np.arange(9) * 4500.0
    assert measure.inl(charges, 3e-6 * charges + 0.1) == pytest.approx(0, abs=1e-9)


def test_inl_needs_points():
    with pytest.raises(MeasurementError):
        measure.inl([0, 1], [0, 1])


def test_inl_rejects_falling_gain():
    charges = np.arange(9) * 4500.0
    with pytest.raises(MeasurementError):
        measure.inl(charges, -12.5e-6 * charges)


def test_inl_rejects_nan():
    charges = np.arange(9) * 4500.0
    amplitudes = 12.5e-6 * charges
    amplitudes[3] = math.nan
    with pytest.raises(MeasurementError):
        measure.inl(charges, amplitudes)


# settling

def test_settle_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    value = 1.0 - np.exp(-time / 10e-6)
    # within 2 % after 10 us x ln(50)
    assert measure.settle_time(time, value, 0, 1.0, 0.02) == pytest.approx(10e-6 * math.log(50), abs=2e-8)


@pytest.mark.parametrize("first, second", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_settle_takes_the_last_excursion(first, second):
    time = np.linspace(0, 100e-6, 10001)
    value = np.ones_like(time)
    value[np.abs(time - first) < 1e-6] = 1.1
    value[np.abs(time - second) < 1e-6] = 1.1
    assert measure.settle_time(time, value, 0, 1.0, 0.02) == pytest.approx(61e-6, abs=2e-8)


def test_settle_fails_when_never_settled():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, time * 1e4, 0, 0.5, 0.01)


# edges and counts

def test_rising_edges_known_answer():
    time = np.arange(0, 1e-6, 1e-9)
    value = np.where((time % 100e-9) >= 50e-9, 1.8, 0.0)
    edges = measure.rising_edges(time, value, 0.9)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(49.5e-9, abs=1e-12)
    assert measure.rising_edges(time, -value, -0.9)[0] == pytest.approx(99.5e-9, abs=1e-12)


@pytest.mark.parametrize("above, below, expected", [
    ((4, 4), (0, 0), 0),
    ((3, 4), (0, 0), 1),
    ((4, 4), (2, 0), 2),
    ((1, 4), (3, 0), 6),
    ((5, 4), (0, 0), 1),
])
def test_count_error(above, below, expected):
    assert measure.count_error(above[0], above[1], below[0], below[1]) == expected


@pytest.mark.parametrize("bad", [-1, 2.0, None, "3", True])
def test_count_error_rejects_garbage(bad):
    with pytest.raises(MeasurementError):
        measure.count_error(bad, 4, 0, 0)


def test_enc_known_answer():
    assert measure.enc_electrons(1.2e-3, 12e-6) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        measure.enc_electrons(1e-3, 0.0)


# reading files

def test_read_wrdata(tmp_path):
    path = tmp_path / "trace.dat"
    path.write_text("# a note\n time  v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    columns = measure.read_wrdata(path, ["time", "v(a)"])
    assert list(columns["v(a)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", [
    " time  v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n",
    " time  v(a)\n 0 1\n 1e-9\n 2e-9 3\n",
    " time  v(a)\n 0 1\n 0 2\n 2e-9 3\n",
    " time  v(b)\n 0 1\n 1e-9 2\n 2e-9 3\n",
    " time  v(a)\n 0 1\n",
    "",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "trace.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.dat", ["time"])


# charge-amplifier devices grouped by kind and size

def test_core_groups_by_kind_and_size():
    netlist = "\n".join([
        "* extracted",
        ".subckt csa_core anode vcsa vgr vdd vss",
        "X0 nfold vbn nsink vss sky130_fd_pr__nfet_01v8 ad=0.29 w=2 l=2",
        "X1 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15",
        "X2 nfold anode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25",
        "X3 namp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4",
        "X4 net1 nsink vss sky130_fd_pr__res_high_po_1p41 l=5",
        "X5 vcsa namp vss sky130_fd_pr__res_high_po_2p85 l=0.5",
        "X6 vcr vcsa sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39",
        ".ends",
        ".subckt bias a b",
        "X0 a b vss vss sky130_fd_pr__pfet_01v8 w=6 l=0.25",
        ".ends",
    ])
    assert measure.core_groups(netlist) == {
        "xch.xcsa.x0": "sink", "xch.xcsa.x1": "reset", "xch.xcsa.x2": "input",
        "xch.xcsa.x3": "amplifier", "xch.xcsa.x4": "sink", "xch.xcsa.x5": "amplifier",
        "xch.xcsa.x6": "amplifier",
    }


def test_core_groups_fail_without_the_core():
    with pytest.raises(MeasurementError):
        measure.core_groups(".subckt bias a b\nX0 a b vss vss sky130_fd_pr__pfet_01v8 w=6 l=0.25\n.ends\n")
    with pytest.raises(MeasurementError):
        measure.core_groups(".subckt csa_core a b\nX0 a b vss vss sky130_fd_pr__pfet_01v8 w=six l=0.25\n.ends\n")


def test_injection_edge_needs_exactly_one_injection_mim():
    netlist = ".subckt csa_core anode vcsa\nX1 anode vcsa sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39\n.ends\n"
    with pytest.raises(MeasurementError):
        measure.injection_edge_capacitance(netlist)
    with pytest.raises(MeasurementError):
        measure.injection_edge_capacitance(netlist.replace(".ends", "X2 anode ninj sky130_fd_pr__cap_mim_m3_1\nCw1 anode ninj 5q\n.ends"))


def test_count_misses_adds_every_channel():
    assert measure.count_misses([2, 0, 1, 3], [2, 0, 2, 0]) == 4
    assert measure.count_misses([0, 0], [0, 0]) == 0


@pytest.mark.parametrize("counted, expected", [([1, 2], [1]), ([], []), ([1, -1], [1, 0]), ([1.0], [1]), ([True], [1])])
def test_count_misses_rejects_garbage(counted, expected):
    with pytest.raises(measure.MeasurementError):
        measure.count_misses(counted, expected)
