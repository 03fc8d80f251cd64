"""Writes the code records in this folder: python3 tests/cases/make_code_records.py"""

import math
import pathlib
import sys

here = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(here.parents[1] / "scripts"))

from linearity import write_codes  # noqa: E402

GENERATOR = "tests/cases/make_code_records.py"
HITS = 4
WIDE_CODE = 300
MISSING_CODE = 700
SINE_POINTS = 4096
SINE_CYCLES = 2039


def transitions():
    """Transition k (into code k) at k LSB, moved up by 1 LSB from code 301 to code 700, so that code 300
    is 2 LSB wide and code 700 is missing."""
    levels = [float(k) for k in range(1024)]
    for k in range(WIDE_CODE + 1, MISSING_CODE + 1):
        levels[k] += 1.0
    return levels


def ramp_pattern():
    levels = transitions()
    codes = []
    for n in range(-3 * HITS, 1027 * HITS):
        x = (n + 0.5) / HITS
        code = 0
        while code < 1023 and levels[code + 1] <= x:
            code += 1
        codes.append(code)
    return codes


def ideal_sine():
    # an ideal 10-bit quantiser, full scale less half an LSB, so that no code clips
    amplitude = 511.5
    return [min(max(math.floor(512 + amplitude * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_POINTS + 0.3)),
                    0), 1023) for n in range(SINE_POINTS)]


def main():
    write_codes(here / "ramp_pattern.codes", ramp_pattern(), generator=GENERATOR, hits=HITS)
    write_codes(here / "sine_ideal.codes", ideal_sine(), generator=GENERATOR, cycles=SINE_CYCLES)
    short = ideal_sine()[:100]
    write_codes(here / "sine_short.codes", short, generator=GENERATOR, cycles=SINE_CYCLES)
    # the header claims 4096 codes and the record holds 100
    text = (here / "sine_short.codes").read_text().replace("# codes 100", f"# codes {SINE_POINTS}", 1)
    (here / "sine_short.codes").write_text(text)
    (here / "garbled.codes").write_text(f"# codes 4\n# generator {GENERATOR}\n512\n513\n51x\n514\n")
    (here / "empty.codes").write_text("")


if __name__ == "__main__":
    main()
