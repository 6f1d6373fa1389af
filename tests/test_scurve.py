import math

import numpy as np
import pytest

from icefield import figures, scurve
from icefield.measure import MeasurementError


def test_injection_pwl_falls_every_128_cycles_after_64_high():
    points, falls = scurve.injection_pwl(3)
    assert falls == pytest.approx([20e-6 + 6.4e-6, 20e-6 + 19.2e-6, 20e-6 + 32e-6])
    levels = dict(points)
    assert levels[20e-6 + 2e-9] == 1.8 and levels[falls[0] + 2e-9] == 0.0


def test_counted_takes_one_hit_a_window_and_none_outside():
    time = np.arange(0, 40e-6, 5e-9)
    hit = np.zeros_like(time)
    falls = [10e-6, 30e-6]
    # two hits in the first window, one 5 us after the second fall (outside)
    for start in (10.5e-6, 11.5e-6, 35e-6):
        hit[(time >= start) & (time < start + 50e-9)] = 1.8
    assert scurve.counted(time, hit, falls) == 1
    hit[(time >= 31e-6) & (time < 31.05e-6)] = 1.8
    assert scurve.counted(time, hit, falls) == 2


def test_erf_fit_returns_threshold_and_width():
    charges = np.linspace(8500, 9100, 17)
    fractions = 0.5 * (1 + np.vectorize(math.erf)((charges - 8780) / (math.sqrt(2) * 43)))
    centre, width = scurve.erf_fit(charges, fractions)
    assert centre == pytest.approx(8780, abs=1)
    assert width == pytest.approx(43, rel=0.02)


def test_erf_fit_sees_a_doubled_width():
    charges = np.linspace(8200, 9400, 17)
    fractions = 0.5 * (1 + np.vectorize(math.erf)((charges - 8780) / (math.sqrt(2) * 86)))
    assert scurve.erf_fit(charges, fractions)[1] == pytest.approx(86, rel=0.02)


def test_erf_fit_refuses_points_that_miss_the_threshold():
    with pytest.raises(MeasurementError, match="cross"):
        scurve.erf_fit(np.linspace(1, 2, 9), np.full(9, 1.0))


def test_read_card_refuses_a_card_without_the_injection(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model icefield icefield_channel v_base=0.88\n")
    with pytest.raises(MeasurementError, match="c_inj"):
        scurve.read_card(str(card))


def test_read_scurve_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "scurve.csv"
    path.write_text("# charge, vtp, hits\n8700,0.11,10\n8750,0.11,ten\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        figures.read_scurve(str(path))
