import pathlib
import shutil

import numpy as np
import pytest

from icefield import dac, post
from icefield.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def ramp(count, lsb, start=0.85):
    return np.arange(count), start + lsb * np.arange(count)


def test_ideal_trim_transfer():
    codes, levels = ramp(64, 1.4e-3)
    figures = dac.trim_figures(codes, levels)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["nonmonotonic"] == 0
    assert figures["lsb_mv"] == pytest.approx(1.4, rel=1e-9)
    assert figures["span_mv"] == pytest.approx(88.2, rel=1e-9)


def test_lsb_tells_a_factor_of_two():
    codes, levels = ramp(64, 2.8e-3)
    assert dac.trim_figures(codes, levels)["lsb_mv"] == pytest.approx(2.8, rel=1e-9)


def test_trim_case_file():
    figures = post.trim_dac_figures(CASES / "trim_dac")
    # code 32 sits 2.1 mV (1.5 LSB) high: steps of +2.5 and -0.5 LSB around it
    assert figures["dnl_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert figures["nonmonotonic"] == 1
    assert figures["lsb_mv"] == pytest.approx(1.4, rel=1e-6)


@pytest.mark.parametrize("code", [5, 58])
def test_worst_step_found_early_or_late(code):
    codes, levels = ramp(64, 1e-3)
    levels[code] += 0.4e-3
    figures = dac.trim_figures(codes, levels)
    assert figures["dnl_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["nonmonotonic"] == 0


def test_two_unequal_faults_in_both_orders():
    codes, levels = ramp(64, 1e-3)
    first, second = levels.copy(), levels.copy()
    first[10] -= 0.3e-3
    first[50] -= 1.5e-3
    second[10] -= 1.5e-3
    second[50] -= 0.3e-3
    for case in (first, second):
        figures = dac.trim_figures(codes, case)
        assert figures["dnl_lsb"] == pytest.approx(1.5, rel=1e-6)
        assert figures["nonmonotonic"] == 1


def test_falling_transfer_fails():
    codes, levels = ramp(64, -1.4e-3)
    with pytest.raises(MeasurementError):
        dac.trim_figures(codes, levels)


def test_missing_or_out_of_order_code_fails():
    codes, levels = ramp(64, 1.4e-3)
    with pytest.raises(MeasurementError):
        dac.trim_figures(np.delete(codes, 7), np.delete(levels, 7))
    with pytest.raises(MeasurementError):
        dac.trim_figures(codes[::-1], levels)
    with pytest.raises(MeasurementError):
        dac.trim_figures(codes, np.where(codes == 3, np.nan, levels))


def test_threshold_case_file():
    figures = post.threshold_dac_figures(CASES / "threshold_dac")
    assert figures["step_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["inl_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["span_mv"] == pytest.approx(88.0, rel=1e-6)
    assert figures["zero_mv"] == pytest.approx(0.5, rel=1e-6)


def test_threshold_case_top_error():
    # the 0.3 mV bow peaks near code 128, so the line through codes 0 and 128 overshoots code 255
    figures = post.threshold_dac_figures(CASES / "threshold_dac")
    lsb = 1e-3 + 0.3e-3 / 128
    assert figures["top_error_lsb"] == pytest.approx(0.3e-3 * 255 / 128 / lsb, rel=1e-3)


@pytest.mark.parametrize("lsb", [1e-3, 2e-3])
@pytest.mark.parametrize("bend", [-3, 3])
def test_top_error_known_answer(lsb, bend):
    codes, levels = ramp(256, lsb)
    levels[-1] += bend * lsb
    assert dac.top_error(codes, levels) == pytest.approx(3.0, rel=1e-9)
    levels[-1] += bend * lsb
    assert dac.top_error(codes, levels) == pytest.approx(6.0, rel=1e-9)


def test_top_code_fallen_fails_with_its_error():
    # the output stage of vthl out of current: the top codes fall back below code 0
    codes = np.arange(256)
    reference = np.full(256, 0.9)
    low = reference - 0.044 + 1e-3 * codes
    low[220:] = reference[220:] - 0.05
    with pytest.raises(MeasurementError, match="261.0 steps off"):
        dac.threshold_figures(codes, low, low + 0.088, reference)


def test_top_error_garbled_input_fails():
    codes, levels = ramp(256, 1e-3)
    with pytest.raises(MeasurementError):
        dac.top_error(np.delete(codes, 40), np.delete(levels, 40))
    with pytest.raises(MeasurementError):
        dac.top_error(codes[:100], levels[:100])
    with pytest.raises(MeasurementError):
        dac.top_error(codes, levels[::-1])
    with pytest.raises(MeasurementError):
        dac.top_error(codes, np.where(codes == 200, np.nan, levels))


def test_threshold_zero_below_reference():
    codes = np.arange(256)
    reference = np.full(256, 0.9)
    low = reference - 0.044 - 0.7e-3 + 1e-3 * codes
    figures = dac.threshold_figures(codes, low, low + 0.088, reference)
    assert figures["zero_mv"] == pytest.approx(-0.7, rel=1e-6)


def test_threshold_lines_swapped_fail():
    codes = np.arange(256)
    reference = np.full(256, 0.9)
    low = reference - 0.044 + 1e-3 * codes
    with pytest.raises(MeasurementError):
        dac.threshold_figures(codes, low + 0.088, low, reference)


def test_missing_and_garbled_files_fail(tmp_path):
    assert post.main(["trim_dac", "--folder", str(tmp_path)]) == 1
    shutil.copy(CASES / "trim_dac" / "trim_dac.dat", tmp_path / "trim_dac.dat")
    text = (tmp_path / "trim_dac.dat").read_text().replace("8.5140000000e-01", "8.51.4e-01")
    (tmp_path / "trim_dac.dat").write_text(text)
    assert post.main(["trim_dac", "--folder", str(tmp_path)]) == 1
    assert post.main(["threshold_dac", "--folder", str(tmp_path)]) == 1
