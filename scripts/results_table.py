"""Print the results table of the README and the datasheet from a `signoff run` folder.

Usage: python3 scripts/results_table.py build/signoff/ciel_probe
Reads spec/table.md of the run and the rows of signoff/ciel_probe.toml and its locked limits, and
adds where each figure comes from. The flow's rows are placed at the standard-cell library that gave
them, from the flow bench's log. A row of the configuration that the table lacks stops the script.
"""

import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# What each bench simulates
SOURCE = {
    "calib": "transistors: extracted array and comparator, schematic sampler, drivers and bias",
    "comp": "extracted comparator",
    "sampler": "schematic sampler with the extracted array",
    "sampler_wells": "schematic sampler with the extracted array",
    "overrange": "schematic sampler and drivers with the extracted array",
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


# The flow bench names the Liberty corner of each slack and of its power
FLOW_WHERE = {
    "setup_slack_ns": re.compile(r"^# worst setup slack \S+ ns at (sky130_fd_sc_hd__\w+),", re.M),
    "hold_slack_ns": re.compile(r"^# worst hold slack \S+ ns at (sky130_fd_sc_hd__\w+),", re.M),
    "logic_ua": re.compile(r"^# power all at (sky130_fd_sc_hd__\w+):", re.M),
}


def flow_where(run_dir):
    """{figure: library} from the flow bench's log of the run; a figure without its line stops the script."""
    logs = sorted((pathlib.Path(run_dir) / "spec" / "flow").glob("*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"expected one flow bench log in {run_dir}, found {len(logs)}")
    text = logs[0].read_text()
    where = {}
    for figure, pattern in FLOW_WHERE.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise SystemExit(f"the flow bench's log names no single library for {figure}")
        where[figure] = found[0]
    where["route_violations"] = "routed layout"
    return where


def main(run_dir):
    found = table(run_dir)
    libraries = flow_where(run_dir)
    print("| Row | Limit | Worst | Where | Status | From |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        about = row["about"]
        if about not in found:
            raise SystemExit(f"the run's table has no row {row['name']}")
        _, limit, worst, unit, where, _, _, status = found[about]
        bench, figure = row["figure"].split(".")
        if bench == "flow":
            where = libraries.get(figure, where)
        worst_text = f"{worst} {unit}".strip() if worst else "not measured"
        status = status.replace(" on the schematic", "")
        print(f"| {row['name']} | {limit} {unit} | {worst_text} | {where} | {status} | {SOURCE[bench]} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
