import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from elements import BITS, MSBS, NAMES, SIDES, nominal_units, trim_mid  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
VREF = 1.2
LSB = 2 * VREF / 1024


# DC code error

def ideal(volts, offset=0):
    return round(512 + volts / LSB) + offset


def test_dc_error_known_answer():
    inputs = [0.0, 0.22, -0.22, 0.66, -0.66, 1.1, -1.1]
    pairs = [(v, ideal(v, offset=3)) for v in inputs]
    pairs[3] = (0.66, pairs[3][1] + 2)
    worst, offset, _ = measure.dc_code_error(pairs, VREF)
    assert offset == 3
    # quantisation of the ideal codes leaves under half an LSB beside the planted 2 LSB
    assert 1.5 < worst < 2.5


def test_dc_error_catches_a_factor_of_two_in_the_lsb():
    # codes of a converter whose LSB is VREF/1024 read 0.22 V as twice the code distance
    pairs = [(0.0, 512), (0.22, round(512 + 0.22 / (VREF / 1024)))]
    worst, _, _ = measure.dc_code_error(pairs, VREF)
    assert worst > 90


def test_dc_error_sign_and_order():
    first = [(0.0, 512), (0.22, ideal(0.22) + 1), (-0.22, ideal(-0.22) - 3)]
    second = [first[0], first[2], first[1]]
    a, _, errors_a = measure.dc_code_error(first, VREF)
    b, _, _ = measure.dc_code_error(second, VREF)
    assert a == pytest.approx(b)
    assert 2.5 < a < 3.5
    assert min(errors_a) < -2.5


def test_dc_error_needs_the_zero_input():
    with pytest.raises(MeasureError):
        measure.dc_code_error([(0.22, 600), (-0.22, 424)], VREF)
    with pytest.raises(MeasureError):
        measure.dc_code_error([(0.0, 512)], VREF)


# Trim rule

def test_trim_residual_is_zero_for_the_trim_that_the_rule_writes():
    assert measure.trim_residual_lsb([8, 8, 8, 8], 5, 12) == 0.0
    assert measure.trim_residual_lsb([-4, -4], 9, 33) == -0.25
    # one step too light, one step too heavy
    assert measure.trim_residual_lsb([8, 8, 8, 8], 5, 11) == -0.25
    assert measure.trim_residual_lsb([0, 2], 7, 16) == 0.125


def test_trim_residual_refuses_no_words_and_a_trim_off_the_range():
    with pytest.raises(measure.MeasureError):
        measure.trim_residual_lsb([], 5, 16)
    with pytest.raises(measure.MeasureError):
        measure.trim_residual_lsb([1], 8, 32)
    with pytest.raises(measure.MeasureError):
        measure.trim_residual_lsb([1], 9, -1)


def test_trim_code_rounds_and_clamps():
    assert measure.trim_code(8, 5) == 12      # +1.0 LSB heavy: four 0.25 LSB steps off
    assert measure.trim_code(-8, 5) == 20
    assert measure.trim_code(3, 8) == 14      # 1.5 steps rounds away from zero
    assert measure.trim_code(-3, 8) == 18
    assert measure.trim_code(100, 7) == 0
    assert measure.trim_code(-100, 7) == 31


def test_trim_code_of_the_six_bit_msb():
    assert measure.trim_code(8, 9) == 28      # mid-code 32
    assert measure.trim_code(-5, 9) == 35
    assert measure.trim_code(-100, 9) == 63
    assert measure.trim_code(200, 9) == 0


def test_trim_code_follows_the_mean_of_several_words():
    assert measure.trim_code(32, 5, 4) == 12     # four words of +8
    assert measure.trim_code(11, 5, 4) == 15     # mean 2.75 counts, 1.375 steps
    assert measure.trim_code(12, 5, 4) == 14     # 1.5 steps rounds away from zero
    assert measure.trim_code(-12, 5, 4) == 18
    assert measure.trim_code(-13, 5, 4) == 18
    assert measure.trim_code(-11, 5, 4) == 17
    assert measure.trim_code(-400, 9, 4) == 63


# Charge-sharing weights and test-mode error

def synthetic_weights(heavy_msb=None, extra_u=0.0, side="P"):
    """Ideal binary weights in units of u (an LSB-node Cu), with one MSB made heavy."""
    weights = {s: {} for s in SIDES}
    for s in SIDES:
        for name in NAMES:
            units = nominal_units(name)
            on_msb_node = name in BITS and int(name[1:]) >= 5
            weights[s][name] = units * (32.0 if on_msb_node else 1.0)
    # trims at mid-code carry 8u (16u on MSB 9), which an ideal array needs nowhere: take it off the MSB
    for s in SIDES:
        for msb in MSBS:
            weights[s][f"B{msb}"] -= 0.5 * trim_mid(msb)
    if heavy_msb is not None:
        weights[side][f"B{heavy_msb}"] += extra_u
    return weights


def flat_trims():
    return {s: [trim_mid(msb) for msb in MSBS] for s in SIDES}


def test_weight_error_of_an_ideal_array_is_zero():
    weights = synthetic_weights()
    for s in SIDES:
        for msb in MSBS:
            assert measure.weight_error_lsb(weights, flat_trims(), s, msb) == pytest.approx(0, abs=1e-9)


def test_weight_error_known_answer_and_sign():
    # 1 LSB is 2u: a 2u heavy MSB reads +1.0 LSB, a light one -1.0
    heavy = synthetic_weights(heavy_msb=7, extra_u=2.0)
    light = synthetic_weights(heavy_msb=7, extra_u=-2.0, side="N")
    assert measure.weight_error_lsb(heavy, flat_trims(), "P", 7) == pytest.approx(1.0, rel=0.02)
    assert measure.weight_error_lsb(light, flat_trims(), "N", 7) == pytest.approx(-1.0, rel=0.02)


def test_lower_trims_count_against_the_msb():
    weights = synthetic_weights()
    trims = flat_trims()
    trims["P"][0] = 20         # MSB 5 carries 2u more, which MSB 6 now sees below it
    assert measure.weight_error_lsb(weights, trims, "P", 6) == pytest.approx(-1.0, rel=0.02)


def test_weight_error_tests_the_msb_at_mid_code_whatever_its_final_trim():
    # MSB 8 is 3u light at mid-code; its written trim (here 22) must not enter its own error
    weights = synthetic_weights(heavy_msb=8, extra_u=-3.0)
    trims = flat_trims()
    trims["P"][3] = 22
    assert measure.weight_error_lsb(weights, trims, "P", 8) == pytest.approx(-1.5, rel=0.02)
    # but MSB 9 sees MSB 8's written trim below it: 6 trim steps of 0.5u more than mid-code
    assert measure.weight_error_lsb(weights, trims, "P", 9) == pytest.approx((3.0 - 3.0) / 2, abs=0.02)
    trims["P"][3] = 10
    assert measure.weight_error_lsb(weights, trims, "P", 9) == pytest.approx((3.0 + 3.0) / 2, rel=0.02)


def words_for(errors):
    return [{"side": s, "msb": m, "err": e, "trim": measure.trim_code(e, m), "t_ns": 0.0}
            for (s, m), e in errors.items()]


def test_testmode_error_picks_the_worst_in_both_orders():
    weights = synthetic_weights(heavy_msb=9, extra_u=2.0)
    exact = {("P", 9): 8, ("P", 8): 0}
    off_small = {("P", 9): 9, ("P", 8): -3}
    worst, where = measure.testmode_error(words_for(exact), weights, flat_trims())
    assert worst == pytest.approx(0, abs=0.03)
    forward, where_f = measure.testmode_error(words_for(off_small), weights, flat_trims())
    reverse_words = list(reversed(words_for(off_small)))
    backward, where_b = measure.testmode_error(reverse_words, weights, flat_trims())
    assert forward == pytest.approx(backward)
    assert where_f == where_b == ("P", 8)
    assert forward == pytest.approx(3 / 8, abs=0.03)


def test_testmode_error_catches_a_swapped_sign():
    weights = synthetic_weights(heavy_msb=9, extra_u=2.0)
    worst, _ = measure.testmode_error(words_for({("P", 9): -8}), weights, flat_trims())
    assert worst == pytest.approx(2.0, abs=0.05)


def test_parse_steps_reads_weights_and_rejects_gaps():
    text = (CASES / "steps_ideal.log").read_text()
    weights = measure.parse_steps(text, vstep=1.2)
    assert weights["P"]["B9"] == pytest.approx(2 * weights["P"]["B8"], rel=1e-6)
    assert weights["N"]["B0"] > 0
    broken = "\n".join(line for line in text.splitlines() if "_n_r7_3" not in line)
    with pytest.raises(MeasureError):
        measure.parse_steps(broken, vstep=1.2)


# Tester records

def test_parse_records_reads_a_full_log():
    records = measure.parse_records((CASES / "calib_records.log").read_text())
    assert len(records["words"]) == 10
    assert records["trims"]["P"] == [15, 14, 12, 8, 12]
    assert records["trims"]["N"][4] == 35
    assert [c["n"] for c in records["codes"]] == list(range(8))
    assert records["before"]["code"] == 509
    assert records["codes"][3]["t_sample_ns"] == pytest.approx(records["codes"][3]["t_ns"] - 1375.0)
    assert len(records["samples"]) == 1 + 20 + 8


def test_parse_records_needs_the_conversion_before_trim():
    lines = (CASES / "calib_records.log").read_text().splitlines()
    with pytest.raises(MeasureError):
        measure.parse_records("\n".join(line for line in lines if "before" not in line))
    doubled = [lines[2]] + lines
    with pytest.raises(MeasureError):
        measure.parse_records("\n".join(doubled))


def test_parse_records_rejects_a_garbled_line():
    text = (CASES / "calib_records.log").read_text().replace("side=N msb=7", "side=Q msb=7")
    with pytest.raises(MeasureError):
        measure.parse_records(text)


def repeated_words(text, times):
    """The same records with every word read `times` times over."""
    lines = []
    for line in text.splitlines():
        if " word " in line:
            err = line.split("err=")[1].split()[0]
            line = line.replace(f"err={err} ", "err=" + ",".join([err] * times) + " ")
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_parse_records_reads_several_words_a_msb():
    records = measure.parse_records(repeated_words((CASES / "calib_records.log").read_text(), 4))
    assert records["words"][0]["errs"] == [2, 2, 2, 2]
    assert records["words"][0]["err"] == pytest.approx(2.0)
    assert records["trims"]["P"] == [15, 14, 12, 8, 12]


def test_parse_records_checks_the_trim_against_the_mean_of_the_words():
    text = repeated_words((CASES / "calib_records.log").read_text(), 4)
    mixed = text.replace("msb=5 err=2,2,2,2 trim=15", "msb=5 err=3,3,3,2 trim=15", 1)
    assert measure.parse_records(mixed)["words"][0]["err"] == pytest.approx(2.75)
    # the first word alone (3 counts, 1.5 steps) would give 14
    first_only = mixed.replace("err=3,3,3,2 trim=15", "err=3,3,3,2 trim=14").replace("trims P=15,", "trims P=14,")
    with pytest.raises(MeasureError):
        measure.parse_records(first_only)


def test_parse_records_rejects_words_of_unequal_count():
    text = (CASES / "calib_records.log").read_text()
    with pytest.raises(MeasureError):
        measure.parse_records(text.replace("msb=5 err=2 trim=15", "msb=5 err=2,2 trim=15", 1))


def test_parse_records_rejects_a_cut_log():
    text = (CASES / "calib_records.log").read_text()
    with pytest.raises(MeasureError):
        measure.parse_records(text.replace("calib: done", ""))


def test_parse_records_rejects_a_wrong_trim():
    text = (CASES / "calib_records.log").read_text()
    text = text.replace("msb=6 err=4 trim=14", "msb=6 err=4 trim=13")
    with pytest.raises(MeasureError):
        measure.parse_records(text)


# Simulator log

def test_log_allows_a_short_time_reversal_only():
    short = "Error: time reversal (3.4001509e-05->3.40013694e-05) in Icarus Shim VPI!"
    measure.check_simulation_log("ok\n" + short + "\n", "deck")
    with pytest.raises(MeasureError):
        measure.check_simulation_log("Error: time reversal (3.4e-05->3.3e-05) in Icarus Shim VPI!", "deck")
    with pytest.raises(MeasureError):
        measure.check_simulation_log("doAnalyses: TRAN:  Timestep too small; time = 2e-07", "deck")
    with pytest.raises(MeasureError):
        measure.check_simulation_log(" Reference value :  1e-06\rError: no such vector vdiff", "deck")
    with pytest.raises(MeasureError):
        measure.check_simulation_log(" Reference value :  3e-05calib: error tester late", "deck")


# Supply current and VCMT deviation

def test_average_current_known_answer():
    # 10 uA for the first half of the window and 30 uA for the second: 20 uA
    times = [0.0, 1e-6, 1e-6, 2e-6, 3e-6]
    currents = [10e-6, 10e-6, 30e-6, 30e-6, 99e-6]
    assert measure.average_current(times, currents, 0.0, 2e-6) == pytest.approx(20e-6, rel=1e-9)
    # a window cut inside a ramp: the ramp from 30 to 99 uA over [2, 3] us, read over [2, 2.5] us
    assert measure.average_current(times, currents, 2e-6, 2.5e-6) == pytest.approx((30 + 64.5) / 2 * 1e-6)


def test_average_current_needs_the_whole_window():
    with pytest.raises(MeasureError):
        measure.average_current([0.0, 1e-6], [1.0, 1.0], 0.0, 2e-6)
    with pytest.raises(MeasureError):
        measure.average_current([], [], 0.0, 1e-6)


def test_largest_deviation_interpolates_and_picks_the_worst_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.500, 0.490, 0.503, 0.500]
    worst, where = measure.largest_deviation(times, values, [0.5, 1.5, 2.5], 0.5)
    assert worst == pytest.approx(0.005)        # halfway down to 0.490
    assert where == 0.5
    again, where_again = measure.largest_deviation(times, values, [2.5, 1.5, 0.5], 0.5)
    assert again == pytest.approx(worst) and where_again == where
    # a rise reads as large as a fall of the same size
    up, _ = measure.largest_deviation(times, [0.5, 0.51, 0.5, 0.5], [1.0], 0.5)
    down, _ = measure.largest_deviation(times, [0.5, 0.49, 0.5, 0.5], [1.0], 0.5)
    assert up == pytest.approx(down) == pytest.approx(0.01)


def test_largest_deviation_rejects_an_instant_off_the_record():
    with pytest.raises(MeasureError):
        measure.largest_deviation([0.0, 1.0], [0.5, 0.5], [1.5], 0.5)
    with pytest.raises(MeasureError):
        measure.largest_deviation([0.0, 1.0], [0.5, 0.5], [], 0.5)


def test_read_columns_rejects_a_garbled_record(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 0.5\n 1e-9 2.0 1e-9 0.49\n")
    assert measure.read_columns(good, 2)[1][3] == pytest.approx(0.49)
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 1.0 0.0 0.5\n 1e-9 nan? 1e-9 0.49\n")
    with pytest.raises(MeasureError):
        measure.read_columns(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(short, 2)


def test_parse_named_needs_exactly_one_value():
    assert measure.parse_named("x\nvcmt_settled        =  4.99876e-01\n", "vcmt_settled") == pytest.approx(0.499876)
    with pytest.raises(MeasureError):
        measure.parse_named("vcmt_settled = 0.5\nvcmt_settled = 0.4\n", "vcmt_settled")
    with pytest.raises(MeasureError):
        measure.parse_named("nothing here\n", "vcmt_settled")


def test_check_tester_words_needs_every_msb_and_the_rule():
    words = [{"side": s, "msb": m, "errs": [8, 8, 8, 8], "trim": measure.trim_code(32, m, 4)}
             for s in ("P", "N") for m in range(5, 10)]
    measure.check_tester_words(words)
    with pytest.raises(MeasureError):
        measure.check_tester_words(words[:-1])
    words[3]["trim"] += 1
    with pytest.raises(MeasureError):
        measure.check_tester_words(words)


def test_settled_level_recovers_the_final_value_of_an_exponential():
    times = [k * 1e-9 for k in range(2001)]
    values = [0.4975 + 0.02 * math.exp(-t / 175e-9) for t in times]
    level = measure.settled_level(times, values, 1.2e-6, 62.5e-9)
    assert abs(level - 0.4975) < 1e-7
    assert abs(values[1200] - 0.4975) > 1e-5


def test_settled_level_of_a_flat_waveform_is_its_value():
    assert measure.settled_level([0.0, 1.0], [0.5, 0.5], 1.0, 0.25) == 0.5


def test_settled_level_rejects_a_waveform_that_is_not_settling():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(measure.MeasureError):
        measure.settled_level(times, [0.0, 1.0, 2.0, 3.0], 3.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(times, [0.0, 1.0, 0.0, 1.0], 3.0, 1.0)
