import pathlib
import shutil

import pytest

from icefield import post
from icefield.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def test_pulse_figures_from_case():
    figures = post.pulse_figures(CASES)
    assert figures["peak_mv"] == pytest.approx(250.0, rel=1e-3)
    assert figures["peaking_us"] == pytest.approx(0.95, abs=0.01)
    assert figures["undershoot_pct"] == pytest.approx(2.0, rel=5e-3)


def test_system_figures_from_case():
    figures = post.system_figures(CASES)
    assert figures["counted_above"] == 5
    assert figures["counted_below"] == 2
    assert figures["injections"] == 3
    # four expected above and none below: one extra above, two below
    assert figures["count_error"] == 3


def test_count_from_bits_is_lsb_first():
    assert post.count_from_bits([1, 0, 1] + [0] * 36) == 5
    assert post.count_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 0, 1] + [1] * 29) == 512
    with pytest.raises(MeasurementError):
        post.count_from_bits([1, 0, 1])


def test_missing_run_folder_fails(tmp_path):
    assert post.main(["pulse", "--folder", str(tmp_path)]) == 1


def test_garbled_trace_fails(tmp_path):
    shutil.copy(CASES / "pulse.dat", tmp_path / "pulse.dat")
    with open(tmp_path / "pulse.dat", "a") as handle:
        handle.write(" 3.1e-05 not-a-number\n")
    assert post.main(["pulse", "--folder", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    shutil.copy(CASES / "pulse.dat", tmp_path / "pulse.dat")
    assert post.main(["pulse", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("peaking_us = 0.95") for line in lines)


def test_noise_figures_from_case():
    figures = post.noise_figures(CASES)
    # gain 10 uV per electron: 3e-4 V is 30 e-, and the parts are not counted again
    assert figures["enc_input_e"] == pytest.approx(30.0, rel=1e-6)
    assert figures["enc_sink_e"] == pytest.approx(40.0, rel=1e-6)
    assert figures["enc_detector_e"] == pytest.approx(10.0, rel=1e-6)
    assert figures["enc_shaper_resistors_e"] == pytest.approx(20.0, rel=1e-6)
    assert figures["enc_ota_e"] == pytest.approx(10.0, rel=1e-6)
    assert figures["enc_bias_e"] == 0.0


def test_noise_figures_need_the_gain(tmp_path):
    lines = [line for line in (CASES / "noise_parts.txt").read_text().splitlines()
             if not line.startswith("gain_v_per_e")]
    (tmp_path / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_figures_fail_on_a_lost_device(tmp_path):
    lines = [line for line in (CASES / "noise_parts.txt").read_text().splitlines()
             if "xsink" not in line]
    (tmp_path / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_figures_fail_on_a_garbled_line(tmp_path):
    text = (CASES / "noise_parts.txt").read_text() + "onoise_total.m.xch.xbias.xgma = nan-ish\n"
    (tmp_path / "noise_parts.txt").write_text(text)
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert post.main(["noise", "--folder", str(tmp_path / "missing")]) == 1


def test_testpulse_counts_the_drawn_edge():
    figures = post.testpulse_figures(CASES / "testpulse")
    assert figures["cinj_edge_ff"] == pytest.approx(0.8, rel=1e-6)
    assert figures["injected_electrons"] == pytest.approx(12.8e-15 * 0.48 / 1.602177e-19, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.02)


def test_testpulse_catches_swapped_runs(tmp_path):
    for name in ("testpulse_levels.txt", "cells.spice"):
        shutil.copy(CASES / "testpulse" / name, tmp_path / name)
    shutil.copy(CASES / "testpulse" / "detector.dat", tmp_path / "injected.dat")
    shutil.copy(CASES / "testpulse" / "injected.dat", tmp_path / "detector.dat")
    assert post.testpulse_figures(tmp_path)["gain_error_pct"] > 10


def test_testpulse_fails_without_its_levels_or_netlist(tmp_path):
    for name in ("detector.dat", "injected.dat", "cells.spice"):
        shutil.copy(CASES / "testpulse" / name, tmp_path / name)
    assert post.main(["testpulse", "--folder", str(tmp_path)]) == 1
    shutil.copy(CASES / "testpulse" / "testpulse_levels.txt", tmp_path / "testpulse_levels.txt")
    (tmp_path / "cells.spice").write_text(".subckt bias a b\n.ends\n")
    assert post.main(["testpulse", "--folder", str(tmp_path)]) == 1


# recovery after twice full scale

def test_recovery_waits_for_the_last_excursion():
    figures = post.recovery_figures(CASES / "recovery")
    assert figures["full_scale_mv"] == pytest.approx(400.0, rel=1e-3)
    assert figures["band_mv"] == pytest.approx(4.0, rel=1e-3)
    # the dip 6 mV deep at 30 us leaves the 4 mV band at 30.382 us, 10.382 us after the charge
    assert figures["recovery_us"] == pytest.approx(10.382, abs=0.025)


def test_recovery_catches_swapped_runs(tmp_path):
    shutil.copy(CASES / "recovery" / "recovery.dat", tmp_path / "recovery_full.dat")
    shutil.copy(CASES / "recovery" / "recovery_full.dat", tmp_path / "recovery.dat")
    assert post.main(["recovery", "--folder", str(tmp_path)]) == 1


def test_recovery_fails_without_its_full_scale_run(tmp_path):
    shutil.copy(CASES / "recovery" / "recovery.dat", tmp_path / "recovery.dat")
    assert post.main(["recovery", "--folder", str(tmp_path)]) == 1


def test_recovery_fails_on_a_garbled_trace(tmp_path):
    shutil.copy(CASES / "recovery" / "recovery_full.dat", tmp_path / "recovery_full.dat")
    lines = (CASES / "recovery" / "recovery.dat").read_text().splitlines()
    lines[900] = lines[900].split()[0] + " 0.9O"
    (tmp_path / "recovery.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["recovery", "--folder", str(tmp_path)]) == 1


def test_recovery_fails_when_the_trace_ends_outside_the_band(tmp_path):
    shutil.copy(CASES / "recovery" / "recovery_full.dat", tmp_path / "recovery_full.dat")
    lines = (CASES / "recovery" / "recovery.dat").read_text().splitlines()
    # cut the trace at 30.2 us, inside the dip
    (tmp_path / "recovery.dat").write_text("\n".join(lines[:2 + 1510]) + "\n")
    assert post.main(["recovery", "--folder", str(tmp_path)]) == 1


def test_startup_figures_from_case():
    figures = post.startup_figures(CASES / "startup")
    assert figures["bias_settle_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["baseline_settle_us"] == pytest.approx(100.0, abs=0.01)
    # the later of the two lines, vthh at 150 us, not vthl at 60 us
    assert figures["threshold_settle_us"] == pytest.approx(150.0, abs=0.01)


def test_startup_threshold_worst_line_in_either_order(tmp_path):
    for name in ("startup.dat", "startup_op.dat"):
        text = (CASES / "startup" / name).read_text()
        swapped = text.replace("v(vthl)", "v(swap)").replace("v(vthh)", "v(vthl)").replace("v(swap)", "v(vthh)")
        (tmp_path / name).write_text(swapped)
    assert post.startup_figures(tmp_path)["threshold_settle_us"] == pytest.approx(150.0, abs=0.01)


def test_startup_without_threshold_lines_fails(tmp_path):
    for name in ("startup.dat", "startup_op.dat"):
        text = (CASES / "startup" / name).read_text()
        (tmp_path / name).write_text(text.replace("v(vthh)", "v(other)"))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


def test_cluster_function_counts_every_pixel():
    figures = post.cluster_function_figures(CASES / "cluster_function")
    assert figures["hits_6"] == 2
    assert figures["hits_15"] == 1
    assert figures["hits_3"] == 1
    assert sum(figures[f"hits_{pixel}"] for pixel in range(16)) == 4
    # pixel 15 misses one and pixel 3 fires once without an injection
    assert figures["count_error"] == 2
    assert figures["pulse_mv"] == pytest.approx(120.0, rel=1e-3)


def test_cluster_function_smaller_pulse_in_either_pixel(tmp_path):
    lines = (CASES / "cluster_function" / "cluster_function.dat").read_text().splitlines()
    header = lines[1].split()
    first, second = header.index("v(shaper_out6)"), header.index("v(shaper_out15)")
    header[first], header[second] = header[second], header[first]
    (tmp_path / "cluster_function.dat").write_text("\n".join([lines[0], " ".join(header)] + lines[2:]) + "\n")
    assert post.cluster_function_figures(tmp_path)["pulse_mv"] == pytest.approx(120.0, rel=1e-3)


def test_cluster_function_needs_both_injections(tmp_path):
    lines = (CASES / "cluster_function" / "cluster_function.dat").read_text().splitlines()
    # cut the trace before the second injection's fall
    kept = [line for line in lines[2:] if float(line.split()[0]) < 18e-6]
    (tmp_path / "cluster_function.dat").write_text("\n".join(lines[:2] + kept) + "\n")
    with pytest.raises(MeasurementError):
        post.cluster_function_figures(tmp_path)


def test_cluster_function_fails_without_a_pixel(tmp_path):
    lines = (CASES / "cluster_function" / "cluster_function.dat").read_text().splitlines()
    header = lines[1].split()
    drop = header.index("v(hit9)")
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines[1:]]
    (tmp_path / "cluster_function.dat").write_text("\n".join([lines[0]] + rows) + "\n")
    assert post.main(["cluster_function", "--folder", str(tmp_path)]) == 1
    assert post.main(["cluster_function", "--folder", str(tmp_path / "nothing")]) == 1
