import math

import numpy as np
import pytest

from icefield import fit, model_bench
from icefield.measure import MeasurementError

ELECTRON = 1.602177e-19


def uneven_time(stop, step=2e-9):
    # ngspice steps are uneven, so the fits must not assume a fixed step
    time = np.arange(0, stop, step)
    return time + 0.3 * step * np.sin(np.arange(time.size))


def step_source(time, at, level):
    return np.where(time >= at, level, 0.0)


# lowpass

def test_lowpass_of_a_ramp_and_hold_is_exact():
    time = uneven_time(3e-6)
    source = np.ones_like(time)
    source[0] = 0
    tau, rise = 0.5e-6, time[1] - time[0]
    output = fit.lowpass(time, source, tau)
    after = time[1:] - time[0]
    expected = 1 - tau / rise * (np.exp(-(after - rise) / tau) - np.exp(-after / tau))
    assert np.max(np.abs(output[1:] - expected)) < 1e-9


# one pole

def test_fit_lowpass_returns_known_gain_and_time_constant():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    output = -3.0 * fit.lowpass(time, source, 0.36e-6)
    gain, tau = fit.fit_lowpass(time, source, output, 1e-6, 12e-6)
    assert gain == pytest.approx(-3.0, rel=2e-3)
    assert tau == pytest.approx(0.36e-6, rel=1e-2)


def test_fit_lowpass_sees_a_factor_of_two():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    gain, tau = fit.fit_lowpass(time, source, -6.0 * fit.lowpass(time, source, 0.72e-6), 1e-6, 12e-6)
    assert gain == pytest.approx(-6.0, rel=2e-3)
    assert tau == pytest.approx(0.72e-6, rel=1e-2)


def test_fit_lowpass_refuses_a_second_order_response():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    output = fit.lowpass(time, fit.lowpass(time, source, 0.4e-6), 0.4e-6)
    with pytest.raises(MeasurementError, match="residual"):
        fit.fit_lowpass(time, source, output, 1e-6, 12e-6)


# two poles

def test_fit_two_poles_keeps_main_and_fast_apart():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, -0.02)
    output = -3.0 * fit.lowpass(time, fit.lowpass(time, source, 30e-9), 0.42e-6)
    gain, main, fast = fit.fit_two_poles(time, source, output, 1e-6, 12e-6, 5e-9, 5e-6)
    assert gain == pytest.approx(-3.0, rel=2e-3)
    assert main == pytest.approx(0.42e-6, rel=2e-2)
    assert fast == pytest.approx(30e-9, rel=1e-1)


def test_fit_two_poles_gives_the_longer_one_as_main_whichever_comes_first():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, -0.02)
    output = -3.0 * fit.lowpass(time, fit.lowpass(time, source, 0.42e-6), 30e-9)
    _, main, fast = fit.fit_two_poles(time, source, output, 1e-6, 12e-6, 5e-9, 5e-6)
    assert main == pytest.approx(0.42e-6, rel=2e-2)
    assert fast == pytest.approx(30e-9, rel=1e-1)


# amplifier and pole-zero stage

def synthetic_csa(time, c_f, tau_rise, slow_share, tau_slow, tau_reset, charge):
    delivered = fit.charge_ramp(time, 20e-6, 100e-9, charge)
    returned = delivered - fit.lowpass(time, delivered, tau_reset)
    return 0.9 + ((1 - slow_share) * fit.lowpass(time, returned, tau_rise)
                  + slow_share * fit.lowpass(time, returned, tau_slow)) / c_f


def test_fit_csa_returns_known_parameters():
    time = uneven_time(45e-6, 5e-9)
    vcsa = synthetic_csa(time, 27e-15, 20e-9, 0.08, 1.5e-6, 1e-3, 10000 * ELECTRON)
    result = fit.fit_csa(time, vcsa, 20e-6, 100e-9, 10000 * ELECTRON, 1e-3, 40e-6)
    assert result["c_f"] == pytest.approx(27e-15, rel=5e-3)
    assert result["slow_share"] == pytest.approx(0.08, abs=5e-3)
    assert result["tau_slow"] == pytest.approx(1.5e-6, rel=5e-2)
    assert result["tau_rise"] == pytest.approx(20e-9, rel=1.5e-1)


def test_fit_csa_does_not_swap_rise_and_slow_share():
    time = uneven_time(45e-6, 5e-9)
    vcsa = synthetic_csa(time, 27e-15, 20e-9, 0.92, 1.5e-6, 1e-3, 10000 * ELECTRON)
    result = fit.fit_csa(time, vcsa, 20e-6, 100e-9, 10000 * ELECTRON, 1e-3, 40e-6)
    assert result["slow_share"] == pytest.approx(0.92, abs=5e-3)
    assert result["tau_slow"] == pytest.approx(1.5e-6, rel=5e-2)


def test_fit_csa_refuses_a_step_of_the_wrong_sign():
    time = uneven_time(45e-6, 5e-9)
    vcsa = 1.8 - synthetic_csa(time, 27e-15, 20e-9, 0.08, 1.5e-6, 1e-3, 10000 * ELECTRON)
    with pytest.raises(MeasurementError):
        fit.fit_csa(time, vcsa, 20e-6, 100e-9, 10000 * ELECTRON, 1e-3, 40e-6)


def test_fit_reset_returns_the_tail_time_constant():
    time = np.linspace(0, 400e-6, 4001)
    vcsa = 0.9 + 0.058 * np.exp(-(time - 20e-6) / 1e-3) * (time >= 20e-6)
    assert fit.fit_reset(time, vcsa, 20e-6, 50e-6, 390e-6) == pytest.approx(1e-3, rel=1e-3)


def test_fit_pole_zero_returns_share_and_time_constant():
    time = uneven_time(30e-6, 5e-9)
    vcsa = synthetic_csa(time, 27e-15, 20e-9, 0.08, 1.5e-6, 1e-3, 10000 * ELECTRON)
    step = vcsa - vcsa[0]
    low = fit.lowpass(time, step, 0.4e-6)
    vcr = 0.88 + 0.85 * (step - low + 0.4e-6 / 1e-3 * low)
    result = fit.fit_pole_zero(time, vcsa, vcr, 20e-6, 28e-6, 1e-3)
    assert result["k_cr"] == pytest.approx(0.85, rel=2e-3)
    assert result["tau_cr"] == pytest.approx(0.4e-6, rel=1e-2)


# injection, limits and discriminator

def test_fit_injection_scales_the_detector_charge():
    time = np.linspace(0, 500e-6, 50001)
    vcsa = 0.9 + 0.058 * (time >= 20e-6) + 0.13 * (time >= 420e-6)
    c_inj = fit.fit_injection(time, vcsa, 20e-6, 10000 * ELECTRON, 420e-6, 0.3)
    assert c_inj == pytest.approx(10000 * ELECTRON * 0.13 / 0.058 / 0.3, rel=1e-6)


def test_fit_injection_refuses_an_injection_of_holes():
    time = np.linspace(0, 500e-6, 50001)
    vcsa = 0.9 + 0.058 * (time >= 20e-6) - 0.13 * (time >= 420e-6)
    with pytest.raises(MeasurementError, match="sign"):
        fit.fit_injection(time, vcsa, 20e-6, 10000 * ELECTRON, 420e-6, 0.3)


def test_fit_limits_reads_both_rails():
    time = np.linspace(0, 60e-6, 6001)
    output = np.full_like(time, 0.88)
    output[(time > 25e-6) & (time < 35e-6)] = 1.75
    output[(time > 45e-6) & (time < 55e-6)] = 0.02
    result = fit.fit_limits(time, output, 5e-6, (25e-6, 35e-6), (45e-6, 55e-6))
    assert result["v_high"] == pytest.approx(0.87)
    assert result["v_low"] == pytest.approx(0.86)


def discriminator_trace(offset, hysteresis):
    time = np.arange(15e-6, 175e-6, 20e-9)
    ramp = np.interp(time, [15e-6, 95e-6, 175e-6], [-8e-3, 8e-3, -8e-3])
    vth = np.full_like(time, 1.0)
    hit = np.zeros_like(time)
    hit[(time < 95e-6) & (ramp > offset)] = 1.8
    hit[(time >= 95e-6) & (ramp > offset - hysteresis)] = 1.8
    return time, ramp + vth, vth, hit


def test_fit_discriminator_returns_offset_and_hysteresis():
    time, vin, vth, hit = discriminator_trace(0.5e-3, 2.5e-3)
    result = fit.fit_discriminator(time, vin, vth, hit, 1.8, (15e-6, 95e-6), (95e-6, 175e-6))
    assert result["offset"] == pytest.approx(0.5e-3, abs=0.05e-3)
    assert result["hysteresis"] == pytest.approx(2.5e-3, abs=0.05e-3)


def test_fit_discriminator_sees_a_negative_offset():
    time, vin, vth, hit = discriminator_trace(-0.5e-3, 1.2e-3)
    result = fit.fit_discriminator(time, vin, vth, hit, 1.8, (15e-6, 95e-6), (95e-6, 175e-6))
    assert result["offset"] == pytest.approx(-0.5e-3, abs=0.05e-3)
    assert result["hysteresis"] == pytest.approx(1.2e-3, abs=0.05e-3)


def test_fit_discriminator_refuses_a_dead_output():
    time, vin, vth, hit = discriminator_trace(0.5e-3, 2.5e-3)
    with pytest.raises(MeasurementError, match="rising"):
        fit.fit_discriminator(time, vin, vth, np.zeros_like(hit), 1.8, (15e-6, 95e-6), (95e-6, 175e-6))


def test_fit_hit_delay_returns_the_latch_time_constant():
    time = np.arange(0, 10e-6, 1e-9)
    hit = np.where(time >= 5e-6 + 150e-9, 1.8, 0.0)
    assert fit.fit_hit_delay(time, hit, 1.8, 5e-6, 10e-6) == pytest.approx(150e-9 / math.log(2), rel=0.01)
    slower = np.where(time >= 5e-6 + 300e-9, 1.8, 0.0)
    assert fit.fit_hit_delay(time, slower, 1.8, 5e-6, 10e-6) == pytest.approx(300e-9 / math.log(2), rel=0.01)


def test_fit_hit_delay_refuses_a_hit_already_high():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(MeasurementError):
        fit.fit_hit_delay(time, np.full_like(time, 1.8), 1.8, 5e-6, 10e-6)


# missing or garbled input

def test_fits_refuse_a_non_finite_sample():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    output = -3.0 * fit.lowpass(time, source, 0.36e-6)
    output[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit.fit_lowpass(time, source, output, 1e-6, 12e-6)


def test_fits_refuse_signals_of_unequal_length():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    with pytest.raises(MeasurementError, match="does not match"):
        fit.fit_lowpass(time, source, source[:-1], 1e-6, 12e-6)


def test_fits_refuse_a_flat_response():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    with pytest.raises(MeasurementError):
        fit.fit_lowpass(time, source, np.zeros_like(source), 1e-6, 12e-6)


def test_fits_refuse_a_window_outside_the_trace():
    time = uneven_time(12e-6)
    source = step_source(time, 2e-6, 0.01)
    with pytest.raises(MeasurementError, match="too few samples"):
        fit.fit_lowpass(time, source, source, 20e-6, 30e-6)


# model testbench

def test_peak_error_is_a_magnitude_in_either_order():
    assert model_bench.peak_error_pct(0.103, 0.100) == pytest.approx(3.0)
    assert model_bench.peak_error_pct(0.097, 0.100) == pytest.approx(3.0)
    assert model_bench.peak_error_pct(0.100, 0.103) == pytest.approx(2.9126, rel=1e-4)


def test_peak_error_refuses_a_dead_channel():
    with pytest.raises(ValueError):
        model_bench.peak_error_pct(0.1, 0.0)


def test_assemble_puts_the_corner_first_and_replaces_parameters(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "fixture.spice").write_text("* fixture\n")
    (root / "benches" / "deck.sp").write_text(
        "deck: title\n.param ptrim=1\n.param charge=10000\n.include benches/fixture.spice\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = model_bench.assemble("benches/deck.sp", str(root), str(folder), "/h.spice", "/c.spice", {"ptrim": 3})
    lines = text.splitlines()
    assert lines[:3] == ["deck: title", ".include /h.spice", ".include /c.spice"]
    assert ".param ptrim=3" in lines and ".param charge=10000" in lines
    assert f".include {root}/benches/fixture.spice" in lines


def test_assemble_refuses_a_parameter_that_the_deck_lacks(tmp_path):
    (tmp_path / "deck.sp").write_text("deck: title\n.param charge=10000\n.end\n")
    with pytest.raises(model_bench.BenchError, match="ptrim"):
        model_bench.assemble("deck.sp", str(tmp_path), str(tmp_path), "/h", "/c", {"ptrim": 2})


def test_assemble_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("deck: title\n.include benches/none.spice\n.end\n")
    with pytest.raises(model_bench.BenchError, match="not found"):
        model_bench.assemble("deck.sp", str(tmp_path), str(tmp_path), "/h", "/c")
