import pathlib
import shutil

import numpy as np
import pytest

from icefield import cluster_flood, measure, post
from icefield.measure import MeasurementError

CASE = pathlib.Path(__file__).parent / "cases" / "cluster_flood"


def load():
    return measure.read_wrdata(CASE / cluster_flood.TRACES, cluster_flood.NAMES)


def spike(trace, at, size):
    return np.where(np.isclose(trace["time"], at), size, 0.0)


def analog(trace, level):
    """A flat analog node at level, carrying the case's common move of the analog domain."""
    return level + trace["v(vssa)"] - trace["v(vssa)"][0]


def high(trace, start, stop=None):
    time = trace["time"]
    inside = time >= start - 1e-12
    if stop is not None:
        inside &= time < stop - 1e-12
    return np.where(inside, 1.8, 0.0)


def write(folder, trace):
    names = list(trace)
    rows = np.column_stack([trace[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / cluster_flood.TRACES).write_text("\n".join(lines) + "\n")
    shutil.copy(CASE / cluster_flood.RUSAGE, folder / cluster_flood.RUSAGE)


def test_case_known_answers():
    figures = cluster_flood.figures(CASE)
    # 0.5 mV at 10 uV/e-; the 2 mV before the flood and the 0.8 mV after it are outside
    assert figures["quiet_e"] == pytest.approx(50, rel=1e-6)
    assert figures["false_hits"] == 0
    assert figures["line_mv"] == pytest.approx(0.25, rel=1e-5)
    assert figures["vth_quiet_mv"] == pytest.approx(0.4, rel=1e-5)
    assert figures["gain_uv_per_e"] == pytest.approx(10, rel=1e-6)
    assert figures["threshold_e"] == pytest.approx(950, rel=1e-5)
    assert figures["vssa_mv"] == pytest.approx(1, rel=1e-5)
    assert figures["vdda_mv"] == pytest.approx(3, rel=1e-5)
    assert figures["vddd_mv"] == pytest.approx(5, rel=1e-5)
    assert figures["cpu_s"] == pytest.approx(183, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.6e-3, -0.2e-3), (-0.2e-3, 0.6e-3), (0.2e-3, -0.6e-3), (-0.6e-3, 0.2e-3)])
def test_quiet_excursion_of_either_sign_in_either_order(first, second):
    trace = load()
    trace["v(shaper_out12)"] = analog(trace, 0.88) + spike(trace, 9e-6, first) + spike(trace, 11e-6, second)
    assert cluster_flood.flood_figures(trace)["quiet_e"] == pytest.approx(60, rel=1e-5)


def test_gain_from_the_first_pulse_scales_every_electron_figure():
    trace = load()
    trace["v(shaper_out9)"] = 0.88 + 2 * (trace["v(shaper_out9)"] - 0.88)
    for pixel in cluster_flood.CHECKED:
        trace[cluster_flood.threshold(pixel)] += 10e-3
    figures = cluster_flood.flood_figures(trace)
    assert figures["gain_uv_per_e"] == pytest.approx(20, rel=1e-6)
    assert figures["quiet_e"] == pytest.approx(25, rel=1e-5)
    assert figures["threshold_e"] == pytest.approx(975, rel=1e-4)


@pytest.mark.parametrize("shift", [5e-3, -4e-3])
def test_threshold_far_from_1000_electrons_fails(shift):
    trace = load()
    for pixel in cluster_flood.CHECKED:
        trace[cluster_flood.threshold(pixel)] += shift
    with pytest.raises(MeasurementError):
        cluster_flood.flood_figures(trace)


def test_analog_ground_is_the_reference():
    trace = load()
    trace["v(vssa)"] += spike(trace, 9.5e-6, 0.7e-3)
    figures = cluster_flood.flood_figures(trace)
    assert figures["quiet_e"] == pytest.approx(70, rel=1e-5)
    assert figures["line_mv"] == pytest.approx(0.7, rel=1e-5)
    assert figures["vth_quiet_mv"] == pytest.approx(0.7, rel=1e-5)
    assert figures["vssa_mv"] == pytest.approx(1, rel=1e-5)


def test_first_pulse_below_the_baseline_fails():
    trace = load()
    trace["v(shaper_out9)"] = 0.88 - (trace["v(shaper_out9)"] - 0.88)
    with pytest.raises(MeasurementError):
        cluster_flood.flood_figures(trace)


@pytest.mark.parametrize("dac, top", [(0.15e-3, -0.25e-3), (-0.25e-3, 0.15e-3)])
def test_worst_line_in_either_place(dac, top):
    trace = load()
    trace["v(xcl.vthl)"] = analog(trace, 0.8478) + spike(trace, 9e-6, dac)
    trace["v(xcl.xcol0.vthh3)"] = analog(trace, 0.9338) + spike(trace, 18e-6, top)
    assert cluster_flood.flood_figures(trace)["line_mv"] == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("quiet, neighbour", [(9.3e-3, 10e-3), (10e-3, 9.3e-3)])
def test_lowest_threshold_in_either_pixel(quiet, neighbour):
    trace = load()
    trace["v(xcl.xcol0.xpix3.vth)"] = analog(trace, 0.88 + quiet)
    trace["v(xcl.xcol1.xpix3.vth)"] = analog(trace, 0.88 + neighbour)
    assert cluster_flood.flood_figures(trace)["threshold_e"] == pytest.approx(930, rel=1e-5)


def test_false_hits_on_the_quiet_pixel_count_over_the_whole_run():
    trace = load()
    trace["v(hit12)"] = high(trace, 1.2e-6, 1.8e-6) + high(trace, 9e-6, 9.5e-6)
    assert cluster_flood.flood_figures(trace)["false_hits"] == 2
    trace["v(hit12)"] = high(trace, 0, 0.3e-6)
    assert cluster_flood.flood_figures(trace)["false_hits"] == 1
    # a rise with no fall before the end
    trace["v(hit12)"] = high(trace, 22.5e-6)
    assert cluster_flood.flood_figures(trace)["false_hits"] == 1


def test_false_hits_on_the_neighbours_count_from_the_lone_pulse():
    trace = load()
    trace["v(hit13)"] += high(trace, 17.8e-6, 18.2e-6)
    trace["v(hit10)"] += high(trace, 12e-6, 13e-6) + high(trace, 19e-6, 19.5e-6) + high(trace, 20e-6, 20.5e-6)
    # pixel 15 is no neighbour, and pixel 10's hit at 12 us is in the flood
    trace["v(hit15)"] += high(trace, 18e-6, 19e-6)
    assert cluster_flood.flood_figures(trace)["false_hits"] == 3


def test_lone_pixel_that_does_not_fire_fails():
    trace = load()
    trace["v(hit9)"] = high(trace, 8.6e-6, 9.6e-6)
    with pytest.raises(MeasurementError):
        cluster_flood.flood_figures(trace)


def test_flooded_pixel_that_does_not_fire_fails():
    trace = load()
    trace["v(hit3)"] = np.zeros_like(trace["time"])
    with pytest.raises(MeasurementError):
        cluster_flood.flood_figures(trace)


def test_trace_that_ends_in_the_lone_pulse_fails():
    trace = load()
    kept = trace["time"] < 19e-6
    with pytest.raises(MeasurementError):
        cluster_flood.flood_figures({name: values[kept] for name, values in trace.items()})


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, load())
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "quiet_e = 50" in lines
    assert "false_hits = 0" in lines


def test_missing_or_garbled_inputs_fail(tmp_path):
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1

    trace = load()
    del trace["v(xcl.xcol0.vthh3)"]
    write(tmp_path, trace)
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1

    write(tmp_path, load())
    path = tmp_path / cluster_flood.TRACES
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1

    write(tmp_path, load())
    (tmp_path / cluster_flood.RUSAGE).unlink()
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1
    text = (CASE / cluster_flood.RUSAGE).read_text()
    (tmp_path / cluster_flood.RUSAGE).write_text(text.replace("= 25.0", "= lots"))
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1
    (tmp_path / cluster_flood.RUSAGE).write_text(text + text)
    assert post.main(["cluster_flood", "--folder", str(tmp_path)]) == 1
