"""Prints the crossings table of doc/crossings.md from the runs of `make crossings`.

Usage: python3 scripts/crossings_table.py build/crossings
A bench whose run is missing, or whose figure is missing from its log, is printed as 'no run' or
'missing' and makes the script exit non-zero.
"""

import pathlib
import re
import sys

CORNERS = ["ss_hot_low", "ff_hot_low", "ff_cold_low", "sf_cold_low", "fs_cold_low", "sf_hot_high",
           "fs_hot_high", "ss_cold_rclow", "ff_hot_rchigh"]

FIGURES = [
    ("sampler", "ronc_spread_ns"),
    ("sampler", "settle_tau_ns"),
    ("sampler", "reset_err_lsb_mv"),
    ("sampler_wells", "well_forward_mv"),
    ("comp", "delay_ns"),
    ("comp", "noise_mv"),
    ("cdac_weights", "e_pct"),
    ("cdac_weights", "needed_trim_p9_u"),
]

NUMBER = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := NUMBER.match(line):
            found[match.group(1)] = float(match.group(2))
    return found


def main(folder):
    folder = pathlib.Path(folder)
    header = "| Crossing | " + " | ".join(f"{bench}.{name}" for bench, name in FIGURES) + " |"
    lines = [header, "|" + "---|" * (len(FIGURES) + 1)]
    complete = True
    for corner in CORNERS:
        cells = []
        for bench, name in FIGURES:
            log = folder / f"{corner}.{bench}" / "spec" / bench / corner / "run.log"
            if not log.exists():
                cells.append("no run")
                complete = False
                continue
            value = figures(log).get(name)
            if value is None:
                cells.append("missing")
                complete = False
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
