"""Print the results table of the README and the datasheet from a `signoff run` folder.

Usage: python3 scripts/results_table.py build/signoff/ciel_probe
Reads spec/table.md of the run and the rows of signoff/ciel_probe.toml and its locked limits, and
adds where each figure comes from. A row of the configuration that the table lacks stops the script.
"""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# What each bench simulates
SOURCE = {
    "calib": "transistors: extracted array and comparator, schematic sampler, drivers and bias",
    "comp": "extracted comparator",
    "sampler": "schematic sampler with the extracted array",
    "sampler_wells": "schematic sampler with the extracted array",
    "model": "model, from block simulations of the extracted array and comparator and the schematic "
             "sampler, drivers and bias",
    "agree": "model and transistors",
    "logic": "sar_logic on the model, and a reset test, in Icarus",
    "flow": "routed netlist of sar_logic",
}


def rows():
    config = tomllib.loads((ROOT / "signoff" / "ciel_probe.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def table(run_dir):
    lines = (pathlib.Path(run_dir) / "spec" / "table.md").read_text().splitlines()
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SystemExit(f"unread line of the run's table: {line}")
        about = cells[0].replace("\\|", "|")
        found[about] = cells
    return found


def main(run_dir):
    found = table(run_dir)
    print("| Row | Limit | Worst | Where | Status | From |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        about = row["about"]
        if about not in found:
            raise SystemExit(f"the run's table has no row {row['name']}")
        _, limit, worst, unit, where, _, _, status = found[about]
        bench = row["figure"].split(".")[0]
        worst_text = f"{worst} {unit}".strip() if worst else "not measured"
        status = status.replace(" on the schematic", "")
        print(f"| {row['name']} | {limit} {unit} | {worst_text} | {where} | {status} | {SOURCE[bench]} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
