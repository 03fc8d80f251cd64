"""Interface timing of sar_logic, measured from the timing bench's waveforms, and the datasheet's diagrams.

Usage:
  python3 scripts/timing_diagram.py                 run benches/timing_top.sv in Icarus and print the latencies
  python3 scripts/timing_diagram.py --draw DIR      the same, and draw DIR/timing_conversion.png and
                                                    DIR/timing_word.png
  python3 scripts/timing_diagram.py --vcd FILE --end NS
                                                    print the latencies of a VCD already written, which
                                                    must run to NS
The run folder is $SIGNOFF_DIR when set, else a new temporary folder. Any failure exits non-zero.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rtl_sources import SIMULATION as RTL  # noqa: E402

TESTER = ROOT / "benches" / "tester.sv"
MODEL = ROOT / "model" / "ciel_probe_model.sv"
TOP = ROOT / "benches" / "timing_top.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_bias.params"

# Safety net only: the bench runs in under a second
TIMEOUT_S = 120

SIGNALS = ["clk", "rst_n", "test_en", "test_side", "test_sel", "trims", "busy", "err_valid", "err_flag", "err",
           "tps", "smp", "cmp_clk", "code_valid", "code"]

BENCH_END = re.compile(r"^timing_top: checks (\d+) failures (\d+) end ([\d.]+) ns$", re.M)
FAIL_LINE = re.compile(r"^FAIL .*$", re.M)

TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

ERR_REFUSED = 0x80


class TimingError(Exception):
    pass


# VCD reader

class Wave:
    """Value changes of one signal, in time order, with times in ns."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.changes = []

    def add(self, time, value):
        if len(value) > self.width:
            raise TimingError(f"{self.name}: value {value} is wider than {self.width} bits")
        if self.changes and self.changes[-1][0] == time:
            self.changes[-1] = (time, value)
        else:
            self.changes.append((time, value))

    def value_at(self, time):
        """The value once every change at or before time has happened."""
        value = None
        for when, level in self.changes:
            if when > time:
                break
            value = level
        return value

    def number_at(self, time):
        value = self.value_at(time)
        if value is None or any(c not in "01" for c in value):
            return None
        return int(value, 2)

    def edges(self, rising):
        """Times of clean 0-to-1 (or 1-to-0) transitions; a change from x or z is no edge."""
        before, after = ("0", "1") if rising else ("1", "0")
        found = []
        for (_, old), (when, new) in zip(self.changes, self.changes[1:]):
            if old == before and new == after:
                found.append(when)
        return found

    def value_changes(self):
        """Times at which a known value becomes another known value."""
        found = []
        for (_, old), (when, new) in zip(self.changes, self.changes[1:]):
            if old != new and all(c in "01" for c in old + new):
                found.append(when)
        return found


def parse_vcd(text):
    """Waves by signal name, and the last time stamp, from the text of a VCD."""
    tokens = text.split()
    position = 0
    scale = None
    waves_by_code = {}
    waves = {}
    header_done = False

    def take():
        nonlocal position
        if position >= len(tokens):
            raise TimingError("VCD ends inside a header section")
        position += 1
        return tokens[position - 1]

    def section():
        words = []
        while True:
            word = take()
            if word == "$end":
                return words
            words.append(word)

    # Header
    while position < len(tokens):
        keyword = take()
        if keyword in ("$date", "$version", "$comment"):
            while take() != "$end":
                pass
        elif keyword in ("$scope", "$upscope"):
            section()
        elif keyword == "$timescale":
            words = "".join(section())
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", words)
            if match is None:
                raise TimingError(f"VCD: timescale '{words}'")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif keyword == "$var":
            words = section()
            if len(words) not in (4, 5) or not words[1].isdigit():
                raise TimingError(f"VCD: $var {' '.join(words)}")
            width, code, name = int(words[1]), words[2], words[3]
            if name in waves:
                raise TimingError(f"VCD: {name} declared twice")
            wave = Wave(name, width)
            waves[name] = wave
            waves_by_code[code] = wave
        elif keyword == "$enddefinitions":
            section()
            header_done = True
            break
        else:
            raise TimingError(f"VCD: unexpected {keyword} in the header")
    if not header_done:
        raise TimingError("VCD has no $enddefinitions")
    if scale is None:
        raise TimingError("VCD has no $timescale")

    # Value changes
    time = None
    while position < len(tokens):
        token = take()
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            while take() != "$end":
                pass
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise TimingError(f"VCD: time stamp {token}")
            stamp = int(token[1:]) * scale
            if time is not None and stamp < time:
                raise TimingError(f"VCD: time runs back to {token}")
            time = stamp
            continue
        if time is None:
            raise TimingError(f"VCD: value change {token} before the first time stamp")
        if token[0] in "bB":
            value = token[1:].lower()
            if position >= len(tokens):
                raise TimingError(f"VCD ends after vector value {token}")
            code = take()
            if not value or any(c not in "01xz" for c in value):
                raise TimingError(f"VCD: vector value {token}")
        elif token[0] in "01xzXZ":
            value, code = token[0].lower(), token[1:]
        else:
            raise TimingError(f"VCD: cannot read '{token}'")
        if code not in waves_by_code:
            raise TimingError(f"VCD: unknown signal code '{code}'")
        wave = waves_by_code[code]
        # a vector is extended to its width as the format asks
        if len(value) < wave.width:
            pad = value[0] if value[0] in "xz" else "0"
            value = pad * (wave.width - len(value)) + value
        wave.add(time, value)
    if time is None:
        raise TimingError("VCD has no time stamp")
    return waves, time


def read_vcd(path, end):
    """Waves of a VCD file that must run to end ns. The format has no closing mark, so the end time that
    the bench printed is what shows a truncated file."""
    waves, last = parse_vcd(pathlib.Path(path).read_text())
    if abs(last - end) > 1e-6:
        raise TimingError(f"{path} ends at {last:g} ns, not at {end:g} ns")
    return waves


# Latencies

class Latency:
    def __init__(self, key, cause, effect):
        self.key = key
        self.cause = cause
        self.effect = effect
        self.clocks = []
        self.edges = []


class Timing:
    """Event times taken from the waves, in ns, and the latencies between them."""

    def __init__(self, waves):
        missing = [name for name in SIGNALS if name not in waves]
        if missing:
            raise TimingError(f"VCD lacks {', '.join(missing)}")
        self.waves = waves
        self.rising_clk = waves["clk"].edges(True)
        if len(self.rising_clk) < 3:
            raise TimingError("fewer than three rising clock edges")
        periods = {round(b - a, 6) for a, b in zip(self.rising_clk, self.rising_clk[1:])}
        if len(periods) != 1:
            raise TimingError(f"clock periods vary: {sorted(periods)} ns")
        self.period = periods.pop()

        rise = {name: waves[name].edges(True) for name in ("rst_n", "test_en", "busy", "err_valid", "code_valid")}
        fall = {name: waves[name].edges(False) for name in ("rst_n", "test_en", "err_valid", "code_valid", "tps")}
        self.rise = rise
        self.fall = fall
        self.trim_changes = waves["trims"].value_changes()
        smp = waves["smp"]
        self.sampling = [t for t in fall["tps"] if smp.value_at(t) == "1"]
        self.refusals = []
        self.words = []
        self._classify()

    def edges_between(self, start, end):
        """Rising clock edges after start, up to and including end."""
        return sum(1 for t in self.rising_clk if start < t <= end)

    def next_after(self, times, start, before=None):
        for t in times:
            if t > start:
                return t if before is None or t < before else None
        return None

    def any_between(self, times, start, end):
        return any(start < t < end for t in times)

    def _classify(self):
        # A word is a test_en rise followed by busy, then err_valid, before test_en falls. A refusal raises
        # err_valid with no busy and must read err_flag with -128.
        for rise in self.rise["test_en"]:
            fall = self.next_after(self.fall["test_en"], rise)
            valid = self.next_after(self.rise["err_valid"], rise, fall)
            busy = self.next_after(self.rise["busy"], rise, fall)
            reset = self.next_after(self.fall["rst_n"], rise, valid)
            if valid is None or reset is not None:
                continue
            if busy is not None and busy < valid:
                self.words.append((rise, busy, valid, fall))
                continue
            err = self.waves["err"].number_at(valid)
            flag = self.waves["err_flag"].value_at(valid)
            if flag != "1" or err != ERR_REFUSED:
                raise TimingError(f"err_valid at {valid} ns with no busy before it reads err {err} err_flag {flag}, "
                                  "not a refusal")
            self.refusals.append((rise, valid, fall))
        for _, _, valid, _ in self.words:
            if self.waves["busy"].value_at(valid) != "0":
                raise TimingError(f"busy still high when err_valid rose at {valid} ns")
        answered = {word[2] for word in self.words} | {refusal[1] for refusal in self.refusals}
        for valid in self.rise["err_valid"]:
            if valid not in answered:
                raise TimingError(f"err_valid rose at {valid} ns with no request kept by the handshake")
        if not self.words:
            raise TimingError("no test word with busy and err_valid")
        if not self.refusals:
            raise TimingError("no refused select")

    def add(self, latency, start, end):
        if end <= start:
            raise TimingError(f"{latency.key}: {latency.effect} at {end} ns is not after {latency.cause} at {start} ns")
        latency.clocks.append((end - start) / self.period)
        latency.edges.append(self.edges_between(start, end))

    def interrupted(self, start, end):
        """A request, a word, a refusal or a reset between two events."""
        return any(self.any_between(times, start, end)
                   for times in (self.rise["test_en"], self.rise["busy"], self.rise["err_valid"], self.fall["rst_n"]))

    def measure(self):
        table = [
            Latency("test_en_to_busy", "test_en rise", "busy rise"),
            Latency("test_en_to_err_valid", "test_en rise", "err_valid rise, word"),
            Latency("err_valid_to_test_en_fall", "err_valid rise", "test_en fall, the tester's choice"),
            Latency("test_en_fall_to_err_valid_fall", "test_en fall", "err_valid fall"),
            Latency("test_en_low", "test_en fall", "next test_en rise, back-to-back words"),
            Latency("word_period", "test_en rise", "next test_en rise, back-to-back words"),
            Latency("refused_to_err_valid", "test_en rise", "err_valid rise, refused select"),
            Latency("reset_to_sampling", "rst_n rise", "first sampling instant"),
            Latency("sampling_to_code_valid", "sampling instant", "code_valid rise"),
            Latency("code_valid_width", "code_valid rise", "code_valid fall"),
            Latency("sampling_interval", "sampling instant", "next sampling instant"),
            Latency("sampling_interval_trim", "sampling instant", "next sampling instant, a trim moved between"),
            Latency("err_valid_to_sampling", "err_valid rise, word", "next sampling instant"),
            Latency("err_valid_to_sampling_trim", "err_valid rise, word",
                    "next sampling instant, a trim moved between"),
            Latency("refused_to_sampling", "err_valid rise, refused select", "next sampling instant"),
        ]
        by_key = {latency.key: latency for latency in table}

        # Handshake
        for rise, busy, valid, _ in self.words:
            self.add(by_key["test_en_to_busy"], rise, busy)
            self.add(by_key["test_en_to_err_valid"], rise, valid)
        for rise, valid, _ in self.refusals:
            self.add(by_key["refused_to_err_valid"], rise, valid)
        for valid in self.rise["err_valid"]:
            fall = self.next_after(self.fall["test_en"], valid)
            if fall is not None and self.waves["test_en"].value_at(valid) == "1":
                self.add(by_key["err_valid_to_test_en_fall"], valid, fall)
        for fall in self.fall["test_en"]:
            if self.waves["err_valid"].value_at(fall) != "1":
                continue
            valid_fall = self.next_after(self.fall["err_valid"], fall)
            if valid_fall is None:
                raise TimingError(f"err_valid never falls after test_en falls at {fall} ns")
            self.add(by_key["test_en_fall_to_err_valid_fall"], fall, valid_fall)

        # Back-to-back words: the next rise follows err_valid's fall with no conversion between
        starts = [w[0] for w in self.words] + [r[0] for r in self.refusals]
        for fall in self.fall["test_en"]:
            rise = self.next_after(self.rise["test_en"], fall)
            previous = max((t for t in self.rise["test_en"] if t < fall), default=None)
            if rise is None or previous is None or previous not in starts or rise not in starts:
                continue
            if self.any_between(self.sampling, fall, rise) or self.any_between(self.fall["rst_n"], previous, rise):
                continue
            self.add(by_key["test_en_low"], fall, rise)
            self.add(by_key["word_period"], previous, rise)

        # Conversions
        for release in self.rise["rst_n"]:
            first = self.next_after(self.sampling, release)
            if first is not None and not self.interrupted(release, first):
                self.add(by_key["reset_to_sampling"], release, first)
        for instant in self.sampling:
            code = self.next_after(self.rise["code_valid"], instant)
            if code is not None and not self.interrupted(instant, code) \
                    and not self.any_between(self.sampling, instant, code):
                self.add(by_key["sampling_to_code_valid"], instant, code)
        for rise in self.rise["code_valid"]:
            fall = self.next_after(self.fall["code_valid"], rise)
            if fall is not None:
                self.add(by_key["code_valid_width"], rise, fall)
        for instant, following in zip(self.sampling, self.sampling[1:]):
            if self.interrupted(instant, following):
                continue
            trimmed = self.any_between(self.trim_changes, instant, following)
            self.add(by_key["sampling_interval_trim" if trimmed else "sampling_interval"], instant, following)

        # Restart after a word or a refusal
        for _, _, valid, _ in self.words:
            instant = self.next_after(self.sampling, valid)
            if instant is None or self.interrupted(valid, instant):
                continue
            trimmed = self.any_between(self.trim_changes, valid, instant)
            self.add(by_key["err_valid_to_sampling_trim" if trimmed else "err_valid_to_sampling"], valid, instant)
        for _, valid, _ in self.refusals:
            instant = self.next_after(self.sampling, valid)
            if instant is not None and not self.interrupted(valid, instant):
                self.add(by_key["refused_to_sampling"], valid, instant)

        empty = [latency.key for latency in table if not latency.clocks]
        if empty:
            raise TimingError(f"no instance of {', '.join(empty)}")
        return table


def measure(waves):
    return Timing(waves).measure()


def format_table(table, period):
    lines = [f"# clock period {period:g} ns. Clocks are the time between the two events, and the rising edges "
             "are counted after the first up to the second.",
             f"{'latency':32} {'clocks':14} {'rising edges':14} {'seen':5} from, to"]
    for latency in table:
        clocks = f"{min(latency.clocks):.2f} to {max(latency.clocks):.2f}"
        edges = f"{min(latency.edges)} to {max(latency.edges)}"
        lines.append(f"{latency.key:32} {clocks:14} {edges:14} {len(latency.clocks):<5} "
                     f"{latency.cause}, {latency.effect}")
    return "\n".join(lines)


LINE = re.compile(r"^(\w+)\s+([\d.]+) to ([\d.]+)\s+(\d+) to (\d+)\s+(\d+)\s+(.*)$")


def read_table(text):
    """The printed table back as {key: (clocks_min, clocks_max, edges_min, edges_max, seen)}."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)), int(match.group(4)),
                                     int(match.group(5)), int(match.group(6)))
    return found


# Bench

def run_bench(work):
    image = work / "timing_top.vvp"
    vcd = work / "timing.vcd"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, [TESTER, *RTL, MODEL, TOP])],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise TimingError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={PARAMS}", f"+vcd={vcd}"], cwd=work,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    text = run.stdout + run.stderr
    (work / "timing_top.log").write_text(text)
    if run.returncode != 0:
        raise TimingError(f"vvp failed with exit {run.returncode}:\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith(("ERROR", "WARNING", "FATAL")) or "ciel_probe_model:" in line:
            raise TimingError(f"vvp: {line}")
    ends = BENCH_END.findall(text)
    if len(ends) != 1:
        raise TimingError("timing_top: result line missing or garbled")
    checks, failures, end = int(ends[0][0]), int(ends[0][1]), float(ends[0][2])
    fails = FAIL_LINE.findall(text)
    if failures or fails or checks == 0:
        raise TimingError(f"timing_top: {checks} checks, {failures} failures\n" + "\n".join(fails))
    return text, vcd, end


# Diagrams

ROW = 1.0
HIGH = 0.7


def draw_row(axes, wave, row, start, end, period, vector):
    """One signal as a digital trace between start and end, in clocks from start."""
    base = -row * ROW
    points = [(start, wave.value_at(start))] + [(t, v) for t, v in wave.changes if start < t < end] + [(end, None)]
    for (t0, value), (t1, _) in zip(points, points[1:]):
        x0, x1 = (t0 - start) / period, (t1 - start) / period
        if value is None or any(c in "xz" for c in value):
            axes.fill_between([x0, x1], base, base + HIGH, color="0.85", linewidth=0)
            continue
        if not vector:
            level = base + HIGH * int(value)
            axes.plot([x0, x1], [level, level], color="black", linewidth=1.0)
            continue
        slant = min(0.15, (x1 - x0) / 3)
        xs = [x0, x0 + slant, x1 - slant, x1, x1 - slant, x0 + slant, x0]
        ys = [base + HIGH / 2, base + HIGH, base + HIGH, base + HIGH / 2, base, base, base + HIGH / 2]
        axes.plot(xs, ys, color="black", linewidth=0.8)
        number = int(value, 2)
        if wave.name == "err" and number >= 128:
            number -= 256
        if x1 - x0 > 0.9:
            axes.text((x0 + x1) / 2, base + HIGH / 2, str(number), ha="center", va="center", fontsize=7)
    # vertical steps of the scalar traces
    if not vector:
        for t, value in wave.changes:
            if start < t < end:
                axes.plot([(t - start) / period] * 2, [base, base + HIGH], color="black", linewidth=1.0)


def diagram(path, timing, names, start, end, marks, ticks, xlabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    period = timing.period
    span = (end - start) / period
    figure, axes = plt.subplots(figsize=(min(10.0, 2.0 + 0.24 * span), 0.7 + 0.34 * len(names)))
    for row, name in enumerate(names):
        wave = timing.waves[name]
        draw_row(axes, wave, row, start, end, period, wave.width > 1)
    for t in timing.rising_clk:
        if start <= t <= end:
            axes.axvline((t - start) / period, color="0.9", linewidth=0.5, zorder=0)
    for t, label in marks:
        x = (t - start) / period
        axes.axvline(x, color="tab:red", linewidth=0.8, linestyle="--")
        axes.text(x, HIGH + 0.3, label, color="tab:red", fontsize=7, ha="center", va="bottom",
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_yticks([-row * ROW + HIGH / 2 for row in range(len(names))])
    axes.set_yticklabels(names, fontsize=8)
    axes.set_xticks([(t - start) / period for t, _ in ticks])
    axes.set_xticklabels([label for _, label in ticks], fontsize=6)
    axes.set_xlim(0, span)
    axes.set_ylim(-(len(names) - 1) * ROW - 0.2, HIGH + 0.8)
    axes.set_xlabel(xlabel, fontsize=8)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="y", length=0)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def draw(timing, out_dir):
    period = timing.period

    # A conversion between two regular sampling instants, not the first after a reset. The ticks name
    # each cycle at its middle; the sampling instant is the falling edge in cycle 2.
    steady = [(a, b) for a, b in zip(timing.sampling, timing.sampling[1:])
              if not timing.interrupted(a, b) and not timing.any_between(timing.trim_changes, a, b)
              and round((b - a) / period, 6) == 16]
    if not steady:
        raise TimingError("no regular conversion to draw")
    instant = steady[0][1]
    code = timing.next_after(timing.rise["code_valid"], instant)
    cycle_zero = instant - 2.5 * period
    start = cycle_zero - period
    end = cycle_zero + 18 * period
    ticks = [(cycle_zero + (n + 0.5) * period, str(n % 16)) for n in range(-1, 18)]
    diagram(out_dir / "timing_conversion.png", timing, ["clk", "tps", "smp", "cmp_clk", "code_valid", "code"],
            start, end, [(instant, "sampling instant"), (code, "code registered")], ticks,
            f"conversion cycle ({period:g} ns each)")

    # A word that starts while the array tracks, followed by conversions with no trim change. The ticks
    # count rising clock edges after test_en rises.
    chosen = None
    for rise, busy, valid, fall in timing.words:
        instant = timing.next_after(timing.sampling, valid)
        if instant is not None and not timing.interrupted(valid, instant) \
                and not timing.any_between(timing.trim_changes, rise, instant):
            chosen = (rise, valid, instant)
            break
    if chosen is None:
        raise TimingError("no word followed by a conversion to draw")
    rise, valid, instant = chosen
    start = rise - 2.0 * period
    end = instant + 2.0 * period
    ticks = [(t, str(n)) for n, t in enumerate([t for t in timing.rising_clk if t > rise and t <= end], 1)]
    names = ["clk", "test_en", "test_sel", "busy", "err_valid", "err_flag", "err", "tps", "smp", "cmp_clk"]
    diagram(out_dir / "timing_word.png", timing, names, start, end,
            [(rise, "test_en rises"), (valid, "err_valid rises"), (instant, "sampling instant")], ticks,
            "rising clock edges after test_en rises")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure sar_logic's interface timing.")
    parser.add_argument("--vcd", type=pathlib.Path, help="measure this VCD instead of running the bench")
    parser.add_argument("--end", type=float, help="time in ns of the VCD's last time stamp, with --vcd")
    parser.add_argument("--draw", type=pathlib.Path, help="folder for timing_conversion.png and timing_word.png")
    options = parser.parse_args(argv)
    try:
        if options.vcd is not None:
            if options.end is None:
                raise TimingError("--vcd needs --end, the time its run ended")
            waves = read_vcd(options.vcd, options.end)
        else:
            if "SIGNOFF_DIR" in os.environ:
                work = pathlib.Path(os.environ["SIGNOFF_DIR"])
            else:
                work = pathlib.Path(tempfile.mkdtemp(prefix="timing_"))
            print(f"# run folder {work}")
            text, vcd, end = run_bench(work)
            for line in text.splitlines():
                if line.startswith("timing_top: "):
                    print(f"# {line}")
            waves = read_vcd(vcd, end)
        timing = Timing(waves)
        table = timing.measure()
        print(format_table(table, timing.period))
        if options.draw is not None:
            draw(timing, options.draw)
            print(f"# drew {options.draw / 'timing_conversion.png'} and {options.draw / 'timing_word.png'}")
    except (TimingError, OSError, subprocess.TimeoutExpired) as error:
        print(f"timing_diagram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
