import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import overrange_run as overrange  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.62
VREF = 1.2


def plan_of(name):
    cases, trim_load = {run: (c, t) for run, c, t in overrange.RUNS}[name]
    return overrange.slots(cases, VDD, trim_load)


def synthetic_codes(plan, codes):
    """Codes sampled two and a half cycles into their slots and decided eleven cycles later, as the
    converter does."""
    return [{"n": n, "code": code, "t_sample_ns": start + 314.0, "t_ns": start + 1689.0}
            for n, (start, code) in enumerate(zip(overrange.slot_starts(plan), codes))]


# Schedule

def test_every_case_runs_once_with_the_clean_inputs_after_it():
    seen = [case for _, cases, _ in overrange.RUNS for case in cases]
    assert sorted(seen) == list(range(len(overrange.CASES)))
    plan = plan_of("a")
    kinds = [kind for kind, *_ in plan]
    assert kinds[:3] == ["clean"] * 3
    assert kinds[3:7] == ["over", "after", "after", "after"]
    assert [kind for kind, *_ in plan_of("b")][-3:] == ["trim"] * 3


def test_overrange_levels_follow_the_supply():
    plan = plan_of("b")
    over = [levels for kind, _, _, levels in plan if kind == "over"]
    assert over[0] == pytest.approx((0.6, VDD + 0.3))
    assert over[3] == pytest.approx((-0.3, -0.3))
    assert plan_of("a")[3][3] == pytest.approx((1.25, -0.05))


def test_schedule_accepts_samples_three_cycles_into_each_slot():
    for name in ("a", "b"):
        plan = plan_of(name)
        overrange.check_schedule(plan, synthetic_codes(plan, [512] * len(plan)))


def test_schedule_rejects_a_sample_before_its_input_settled():
    plan = plan_of("a")
    codes = synthetic_codes(plan, [512] * len(plan))
    codes[5]["t_sample_ns"] = overrange.input_changes(plan)[5] + 100.0
    with pytest.raises(overrange.RunError):
        overrange.check_schedule(plan, codes)


def test_schedule_rejects_a_code_decided_after_the_next_input_arrived():
    plan = plan_of("b")
    codes = synthetic_codes(plan, [512] * len(plan))
    codes[4]["t_ns"] = overrange.input_changes(plan)[5] + 10.0
    with pytest.raises(overrange.RunError):
        overrange.check_schedule(plan, codes)


def test_schedule_rejects_a_missing_code():
    plan = plan_of("a")
    with pytest.raises(overrange.RunError):
        overrange.check_schedule(plan, synthetic_codes(plan, [512] * len(plan))[:-1])


def test_trim_load_slots_follow_the_second_restart():
    plan = plan_of("b")
    starts = overrange.slot_starts(plan)
    restart = overrange.trim_cycle(plan) * overrange.CYCLE_NS
    first_trim = [n for n, (kind, *_) in enumerate(plan) if kind == "trim"][0]
    assert starts[first_trim] == restart + overrange.TRIM_FIRST_SLOT_CYCLES * overrange.CYCLE_NS
    assert overrange.input_changes(plan)[first_trim] < restart


def test_pwl_starts_at_the_common_mode_and_steps_once_a_slot():
    plan = plan_of("a")
    text = overrange.pwl(plan, 0)
    assert text.startswith("PWL(0.0n 0.600000 ")
    assert text.count("n ") == 1 + 2 * len(plan)
    assert max(len(line) for line in text.split("\n")) < 200


# Records

def test_records_are_read_from_mid_line():
    records = overrange.parse_records((CASES / "overrange_records.log").read_text())
    assert [c["code"] for c in records["codes"]] == [512, 793, 231]
    windows = overrange.tracking_windows(records["events"], records["codes"])
    assert windows == [(5125.5, 6375.5), (8063.0, 8375.5), (9875.5, 11375.5)]


def test_records_without_the_end_fail():
    text = (CASES / "overrange_records.log").read_text().replace("overrange: done", "")
    with pytest.raises(MeasureError):
        overrange.parse_records(text)


def test_unknown_record_fails():
    with pytest.raises(MeasureError):
        overrange.parse_records("overrange: code n=0 code=x\noverrange: done\n")


def test_a_sample_with_no_tracking_start_fails():
    codes = [{"n": 0, "code": 512, "t_sample_ns": 100.0, "t_ns": 1400.0}]
    with pytest.raises(MeasureError):
        overrange.tracking_windows([("track", 200.0)], codes)


# Judgement

def clean_run(plan, over=None, after=None, trims=None):
    """Codes of a converter with no offset, with given overrange and after-overrange codes."""
    lsb = 2 * VREF / 1024
    codes = []
    for kind, _, k, (vinp, vinn) in plan:
        ideal = min(max(round(512 + (vinp - vinn) / lsb), 0), 1023)
        if kind == "over" and over is not None:
            ideal = over
        if kind == "after" and after is not None:
            ideal += after
        if kind == "trim" and trims is not None:
            ideal += trims
        codes.append(ideal)
    return codes


def test_landings_within_one_lsb_pass():
    plan = plan_of("b")
    results = overrange.judge(plan, synthetic_codes(plan, clean_run(plan, after=1, trims=-1)), VREF)
    assert [r["passed"] for r in results] == [True] * 5
    assert results[0]["clamp"] == 0
    assert results[2]["clamp"] is None


def test_a_landing_two_lsb_off_fails():
    plan = plan_of("a")
    results = overrange.judge(plan, synthetic_codes(plan, clean_run(plan, after=2)), VREF)
    assert not any(r["passed"] for r in results)
    assert results[0]["misses"] == [0, 1, 2]


def test_an_overrange_code_that_does_not_clamp_fails():
    plan = plan_of("a")
    results = overrange.judge(plan, synthetic_codes(plan, clean_run(plan, over=1000)), VREF)
    assert [r["passed"] for r in results] == [False, False, False, True, False]
    assert "not 1023" in overrange.describe({**results[0], "vref_in_ua": 0.0, "vcmt_mv": [0.0], "top_v": (0.1, 0.9)})


def test_a_trim_load_miss_fails():
    plan = plan_of("b")
    results = overrange.judge(plan, synthetic_codes(plan, clean_run(plan, trims=3)), VREF)
    assert results[-1]["name"] == overrange.TRIM_LOAD
    assert not results[-1]["passed"]
    assert all(r["passed"] for r in results[:-1])


def test_trims_pack_msb_five_lowest():
    assert overrange.packed_trims([1, 2, 5, 10, 20]) == 1 | 2 << 6 | 5 << 12 | 10 << 18 | 20 << 24


def test_span_reads_both_plates_inside_the_window_only():
    times = [0.0, 1.0, 2.0, 3.0]
    low, high = overrange.span(times, [[0.5, -0.3, 0.6, 2.0], [0.5, 0.7, 0.4, -1.0]], 1.0, 2.0)
    assert (low, high) == (-0.3, 0.7)
    with pytest.raises(MeasureError):
        overrange.span(times, [[0.0] * 4], 1.2, 1.8)


def test_a_step_during_a_conversion_comes_halfway_through_it_and_is_judged():
    plan = plan_of("a")
    during = [n for n, (kind, *_) in enumerate(plan) if kind == "during"]
    assert len(during) == 1 and plan[during[0] + 1][0] == "over"
    starts = overrange.slot_starts(plan)
    assert overrange.input_changes(plan)[during[0] + 1] == starts[during[0]] + overrange.SLOT_NS / 2
    codes = clean_run(plan)
    codes[during[0]] += 3
    overrange.check_schedule(plan, synthetic_codes(plan, codes))
    results = overrange.judge(plan, synthetic_codes(plan, codes), VREF)
    assert results[-1]["misses"] == ["during"]
    assert [r["passed"] for r in results] == [True, True, True, True, False]
    assert "while the input steps" in overrange.describe({**results[-1], "vref_in_ua": 0.0, "vcmt_mv": [0.0],
                                                         "top_v": (0.1, 0.9)})
