"""Latency measurement of scripts/timing_diagram.py, on a VCD with known edges and on the timing bench."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import make_timing_vcd  # noqa: E402
import timing_diagram  # noqa: E402
from timing_diagram import TimingError  # noqa: E402

KNOWN = CASES / "timing_known_vcd.txt"
KNOWN_END = 1200.0

# Worked out by hand from the edges in make_timing_vcd.py (clock rising at 5, 15, 25 ns and so on):
# key: (fewest clocks, most clocks, fewest rising edges, most rising edges, instances)
EXPECTED = {
    "test_en_to_busy": (2.3, 2.3, 3, 3, 3),
    "test_en_to_err_valid": (10.3, 11.3, 11, 12, 3),
    "err_valid_to_test_en_fall": (0.7, 1.7, 0, 1, 4),
    "test_en_fall_to_err_valid_fall": (2.3, 2.3, 3, 3, 4),
    "test_en_low": (3.0, 3.0, 3, 3, 1),
    "word_period": (15.0, 15.0, 15, 15, 1),
    "refused_to_err_valid": (2.3, 2.3, 3, 3, 1),
    "reset_to_sampling": (4.8, 5.8, 5, 6, 2),
    "sampling_to_code_valid": (3.5, 3.5, 4, 4, 6),
    "code_valid_width": (1.0, 1.0, 1, 1, 6),
    "sampling_interval": (8.0, 8.0, 8, 8, 1),
    "sampling_interval_trim": (14.0, 14.0, 14, 14, 1),
    "err_valid_to_sampling": (5.5, 5.5, 5, 5, 1),
    "err_valid_to_sampling_trim": (7.5, 7.5, 7, 7, 1),
    "refused_to_sampling": (6.5, 6.5, 6, 6, 1),
}


def summary(table):
    return {latency.key: (round(min(latency.clocks), 9), round(max(latency.clocks), 9), min(latency.edges),
                          max(latency.edges), len(latency.clocks)) for latency in table}


def measure_text(text, tmp_path, end=KNOWN_END):
    path = tmp_path / "case.vcd"
    path.write_text(text)
    return summary(timing_diagram.measure(timing_diagram.read_vcd(path, end)))


# Known edges

def test_case_file_is_its_generator_output():
    assert KNOWN.read_text() == make_timing_vcd.vcd()


def test_known_latencies():
    waves = timing_diagram.read_vcd(KNOWN, KNOWN_END)
    assert summary(timing_diagram.measure(waves)) == EXPECTED


def test_printed_table_reads_back():
    timing = timing_diagram.Timing(timing_diagram.read_vcd(KNOWN, KNOWN_END))
    text = timing_diagram.format_table(timing.measure(), timing.period)
    assert timing_diagram.read_table(text) == EXPECTED


def test_clock_twice_as_fast_doubles_every_latency(tmp_path):
    found = measure_text(make_timing_vcd.vcd(period=make_timing_vcd.PERIOD // 2), tmp_path)
    assert set(found) == set(EXPECTED)
    for key, (low, high, _, _, seen) in EXPECTED.items():
        assert found[key][0] == pytest.approx(2 * low), key
        assert found[key][1] == pytest.approx(2 * high), key
        assert found[key][4] == seen, key


def edit(text, time, old, new):
    """The VCD text with one change line at a time stamp replaced, or removed when new is None."""
    lines = text.splitlines()
    start = lines.index(f"#{time}")
    stop = next(n for n in range(start + 1, len(lines)) if lines[n].startswith("#"))
    block = lines[start:stop]
    assert old in block, f"no {old} at #{time}"
    block[block.index(old):block.index(old) + 1] = [] if new is None else [new]
    return "\n".join(lines[:start] + block + lines[stop:]) + "\n"


def test_inverted_clock_counts_its_own_rising_edges(tmp_path):
    # The pins keep their times, so an edge count that ended on an old rising edge loses that edge
    lines = [{"0!": "1!", "1!": "0!"}.get(line, line) for line in make_timing_vcd.vcd().splitlines()]
    found = measure_text("\n".join(lines) + "\n", tmp_path)
    assert found["test_en_to_busy"][2:4] == (2, 2)
    assert found["sampling_to_code_valid"][2:4] == (3, 3)
    assert found["test_en_to_busy"][0] == pytest.approx(2.3)


def test_busy_before_test_en_fails(tmp_path):
    # busy of the third word moved ahead of its test_en rise: that word then reads as a refusal, which its
    # err of 24 is not
    text = edit(make_timing_vcd.vcd(), 575, "1'", None)
    text = edit(text, 545, "1!", "1!\n1'")
    with pytest.raises(TimingError, match="not a refusal"):
        measure_text(text, tmp_path)


def test_swapped_err_valid_edges_fail(tmp_path):
    # The first word's err_valid falling where it should rise and rising where it should fall
    text = edit(make_timing_vcd.vcd(), 255, "1(", "0(")
    text = edit(text, 295, "0(", "1(")
    with pytest.raises(TimingError):
        measure_text(text, tmp_path)


# Garbled and truncated files

def garbled(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "unknown signal code": ("\n1!\n", "\n1~\n"),
    "unreadable change": ("\n0'\n", "\nq'\n"),
    "vector without its code": ("b010 %", "b010"),
    "vector with a bad digit": ("b010 %", "b012 %"),
    "bad time stamp": ("#152\n", "#15two\n"),
    "time running back": ("#302\n", "#202\n"),
    "no enddefinitions": ("$enddefinitions $end", ""),
    "no timescale": ("$timescale 1ns $end", ""),
    "bad timescale": ("$timescale 1ns $end", "$timescale 3ns $end"),
    "signal missing": ("$var reg 1 \" rst_n $end", "$var reg 1 \" rst $end"),
    "value wider than the signal": ("b010 %", "b0101 %"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_vcd_fails(name, tmp_path):
    old, new = GARBLED[name]
    with pytest.raises(TimingError):
        measure_text(garbled(KNOWN.read_text(), old, new), tmp_path)


@pytest.mark.parametrize("fraction", [0.02, 0.25, 0.5, 0.75, 0.9, 0.99])
def test_truncated_vcd_fails(fraction, tmp_path):
    text = KNOWN.read_text()
    lines = text.splitlines(keepends=True)
    with pytest.raises(TimingError):
        measure_text("".join(lines[:int(fraction * len(lines))]), tmp_path)


def test_vcd_cut_inside_a_line_fails(tmp_path):
    text = KNOWN.read_text()
    cut = text.index("b00011100 *") + 5
    with pytest.raises(TimingError):
        measure_text(text[:cut], tmp_path)


def test_empty_vcd_fails(tmp_path):
    with pytest.raises(TimingError):
        measure_text("", tmp_path)


def test_measurement_runs_without_matplotlib():
    code = ("import sys; sys.path.insert(0, 'scripts'); import timing_diagram as t; "
            f"t.measure(t.read_vcd('{KNOWN}', {KNOWN_END})); "
            "assert 'matplotlib' not in sys.modules, 'matplotlib imported'")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr


# The timing bench against the interface's rules

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be installed")
    work = tmp_path_factory.mktemp("timing")
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "timing_diagram.py")], env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    table = timing_diagram.read_table(run.stdout)
    assert set(table) == set(EXPECTED), run.stdout
    return table, run.stdout


def edges(table, key):
    low, high = table[key][2:4]
    assert low == high, f"{key} varies from {low} to {high} rising edges"
    return low


def clocks(table, key):
    low, high = table[key][:2]
    return low, high


# The synchroniser's two flops and the request flop: test_en seen on the 1st edge, test_sync on the 2nd,
# the word starts on the 3rd. The word's err_valid comes 23 edges after its start.
SYNC_EDGES = 3
WORD_EDGES = 23


def test_bench_handshake(bench):
    table, _ = bench
    assert edges(table, "test_en_to_busy") == SYNC_EDGES
    assert 2.0 <= clocks(table, "test_en_to_busy")[0] and clocks(table, "test_en_to_busy")[1] <= 3.0
    assert edges(table, "test_en_to_err_valid") == SYNC_EDGES + WORD_EDGES
    assert 25.0 <= clocks(table, "test_en_to_err_valid")[0] and clocks(table, "test_en_to_err_valid")[1] <= 26.0
    assert edges(table, "refused_to_err_valid") == SYNC_EDGES
    # err_valid falls on the first edge at which test_sync reads low
    assert edges(table, "test_en_fall_to_err_valid_fall") == 3
    low, high = clocks(table, "test_en_fall_to_err_valid_fall")
    assert 2.0 <= low and high <= 3.0
    # The bench's tester answers on the next falling edge
    assert 0.5 <= clocks(table, "err_valid_to_test_en_fall")[0] <= clocks(table, "err_valid_to_test_en_fall")[1] < 1.0
    assert clocks(table, "test_en_low")[0] >= clocks(table, "test_en_fall_to_err_valid_fall")[1]
    period = (clocks(table, "test_en_to_err_valid")[0] + clocks(table, "err_valid_to_test_en_fall")[0]
              + clocks(table, "test_en_low")[0])
    assert clocks(table, "word_period") == (pytest.approx(period), pytest.approx(period))


def test_bench_conversions(bench):
    table, _ = bench
    assert clocks(table, "sampling_to_code_valid") == (10.5, 10.5)
    assert clocks(table, "code_valid_width") == (1.0, 1.0)
    assert clocks(table, "sampling_interval") == (16.0, 16.0)
    # A trim moved in a conversion retracks at the next tracking edge, the end of cycle 0: 27 to 31 and 0
    # again, six more cycles
    assert clocks(table, "sampling_interval_trim") == (22.0, 22.0)
    # Reset: two synchroniser edges, one retrack because the shadow leaves reset at 0 under non-zero trims,
    # then cycles 27 to 31, 0 and 1; the sampling instant is the falling edge in cycle 2
    assert edges(table, "reset_to_sampling") == 2 + 1 + 7
    low, high = clocks(table, "reset_to_sampling")
    assert 9.5 <= low and high <= 10.5


def test_bench_restart(bench):
    table, _ = bench
    # A word ends one edge after err_valid, then tracks cycles 27 to 31, 0, 1 and half of 2
    assert clocks(table, "err_valid_to_sampling") == (8.5, 8.5)
    # A trim written as test_en falls retracks once at the first tracking edge
    assert clocks(table, "err_valid_to_sampling_trim") == (9.5, 9.5)
    # A refusal goes to cycle 27 on the edge that raises err_valid
    assert clocks(table, "refused_to_sampling") == (7.5, 7.5)


def test_bench_words(bench):
    _, text = bench
    assert "# timing_top: word P select 5 err -128 err_flag 1" in text
    words = [line for line in text.splitlines() if line.startswith("# timing_top: word P MSB")]
    assert len(words) == 6
    assert all(line.endswith("err_flag 0") for line in words)
