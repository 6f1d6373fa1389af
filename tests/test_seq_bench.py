import json
import pathlib
import shutil

import pytest

from icefield import seq_bench
from icefield.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
TRACES = CASES / "seq_bench_traces.bin"
PLAN = CASES / "seq_bench_plan.json"


def edited_plan(tmp_path, edit):
    plan = json.loads(PLAN.read_text())
    edit(plan)
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    return path


def test_known_answer_passes():
    lines, failures = seq_bench.check_run(TRACES, PLAN, 1.8)
    assert failures == 0
    assert lines == ["pass two_pulses"]


@pytest.mark.parametrize("count", [1, 3])
def test_count_miss_either_way_fails(tmp_path, count):
    def edit(plan):
        plan["bursts"][0]["expected"][:10] = seq_bench.field_bits(count, 10)
    lines, failures = seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)
    assert failures == 1
    assert lines[0].startswith("FAIL two_pulses") and f"expected {count}" in lines[0]


@pytest.mark.parametrize("injections", [1, 3])
def test_injection_miss_either_way_fails(tmp_path, injections):
    def edit(plan):
        plan["cases"][0]["injections"] = injections
    lines, failures = seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)
    assert failures == 1 and "2 injections" in lines[0]


@pytest.mark.parametrize("busy", [[255], [257], [], [128, 128]])
def test_busy_miss_fails(tmp_path, busy):
    def edit(plan):
        plan["cases"][0]["busy"] = busy
    assert seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)[1] == 1


def test_ptrim_moving_during_shift_fails(tmp_path):
    def edit(plan):
        plan["bursts"][0]["ptrim_before"] = 2
    lines, failures = seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)
    assert failures == 1 and "during the shift" in lines[0]


def test_long_hit_is_not_short(tmp_path):
    def edit(plan):
        plan["cases"][0]["short_hits"] = True
    assert seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)[1] == 1


def test_missing_or_garbled_plan_fails(tmp_path):
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, tmp_path / "none.json", 1.8)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PLAN.read_text()[:200])
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, garbled, 1.8)
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, edited_plan(tmp_path, lambda plan: plan["cases"][0].pop("busy")), 1.8)
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, edited_plan(tmp_path, lambda plan: plan.update(cases=[])), 1.8)


def test_case_without_burst_fails(tmp_path):
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, edited_plan(tmp_path, lambda plan: plan["cases"][0].update(burst=None)), 1.8)


def test_missing_or_truncated_traces_fail(tmp_path):
    with pytest.raises(MeasurementError):
        seq_bench.check_run(tmp_path / "none.raw", PLAN, 1.8)
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(TRACES.read_bytes()[:-100])
    with pytest.raises(MeasurementError):
        seq_bench.check_run(truncated, PLAN, 1.8)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError):
        seq_bench.check_run(text, PLAN, 1.8)


def test_span_past_the_simulation_fails(tmp_path):
    def edit(plan):
        plan["cases"][0]["end"] = 100000
    with pytest.raises(MeasurementError):
        seq_bench.check_run(TRACES, edited_plan(tmp_path, edit), 1.8)


def test_chain_bits_order():
    bits = seq_bench.chain_bits(5, 1, 1023, 128, 2)
    assert len(bits) == 39
    assert bits[:10] == [1, 0, 1] + [0] * 7
    assert bits[10] == 1 and bits[11:21] == [1] * 10
    assert bits[21:37] == seq_bench.field_bits(128, 16)
    assert bits[37:] == [0, 1]
