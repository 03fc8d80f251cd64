"""Overrange and trim-load runs of the whole converter on transistors, with calib's trims at one corner."""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import calib  # noqa: E402
import measure  # noqa: E402
from elements import MSBS, SIDES  # noqa: E402
from rtl_sources import SIMULATION as RTL  # noqa: E402

CYCLE_NS = calib.CYCLE_NS
SLOT_NS = calib.SLOT_CYCLES * CYCLE_NS
INPUT_CM = calib.INPUT_CM
CODES = 1024

# Differential inputs converted clean, and again after every overrange conversion
CLEAN_INPUTS = [0.0, 0.66, -0.66]
OVERSHOOT = 0.3
DIFFERENTIAL_OVERRANGE = 1.3
LANDING_LSB = 1

# The conversions after boot settle the analog side from its initial state; the restart comes after two
RESTART_CYCLE = 40
FIRST_SLOT_CYCLES = calib.FIRST_SLOT_CYCLES
# The trims are written four cycles after the second restart's release, inside its tracking, so the
# shadow load restarts tracking and the first slot starts ten cycles after the restart cycle
TRIM_DELAY = 4
TRIM_FIRST_SLOT_CYCLES = 10
# The second restart falls two cycles into the slot after the last one read
TRIM_RESTART_OFFSET = 2
# Each input changes in cycle 14 of the slot before the one that samples it, after that conversion's last
# decision. A step to an overrange level halfway through a conversion, as calib places its steps, moved
# that conversion's code by up to 7 LSB at ff_hot.
CHANGE_NS = 14 * CYCLE_NS
# An input must have settled this long before its sample
SETTLE_NS = 300.0
STOP_AFTER_SLOT_NS = 2500.0
TIMEOUT_S = 3600

# Each case's inputs as (VINP, VINN) in volts at supply vdd
CASES = [
    ("differential +1.3 V", lambda vdd: (INPUT_CM + DIFFERENTIAL_OVERRANGE / 2, INPUT_CM - DIFFERENTIAL_OVERRANGE / 2)),
    ("differential -1.3 V", lambda vdd: (INPUT_CM - DIFFERENTIAL_OVERRANGE / 2, INPUT_CM + DIFFERENTIAL_OVERRANGE / 2)),
    ("VINP at VDD + 0.3 V", lambda vdd: (vdd + OVERSHOOT, INPUT_CM)),
    ("VINP at -0.3 V", lambda vdd: (-OVERSHOOT, INPUT_CM)),
    ("VINN at VDD + 0.3 V", lambda vdd: (INPUT_CM, vdd + OVERSHOOT)),
    ("VINN at -0.3 V", lambda vdd: (INPUT_CM, -OVERSHOOT)),
    ("both at VDD + 0.3 V", lambda vdd: (vdd + OVERSHOOT, vdd + OVERSHOOT)),
    ("both at -0.3 V", lambda vdd: (-OVERSHOOT, -OVERSHOOT)),
    ("VINN steps to VDD + 0.3 V during a conversion", lambda vdd: (INPUT_CM, vdd + OVERSHOOT)),
]
TRIM_LOAD = "trims loaded after reset"

# Cases whose overrange input arrives halfway through the conversion of the clean -0.66 V input before it,
# as calib places its steps; that conversion must land too
DURING = {8}
DURING_INPUT = CLEAN_INPUTS.index(-0.66)

# Two transients of about equal length, run side by side; the second also loads the trims after reset
RUNS = [("a", [0, 1, 2, 3, 8], False), ("b", [4, 5, 6, 7], True)]


class RunError(Exception):
    pass


def clean_levels(volts):
    return INPUT_CM + volts / 2, INPUT_CM - volts / 2


# Schedule

def slots(case_indices, vdd, trim_load):
    """Slots of one run in conversion order: kind, case index, clean input index and (VINP, VINN)."""
    plan = [("clean", None, k, clean_levels(v)) for k, v in enumerate(CLEAN_INPUTS)]
    for case in case_indices:
        if case in DURING:
            plan.append(("during", case, DURING_INPUT, clean_levels(CLEAN_INPUTS[DURING_INPUT])))
        plan.append(("over", case, None, CASES[case][1](vdd)))
        plan += [("after", case, k, clean_levels(v)) for k, v in enumerate(CLEAN_INPUTS)]
    if trim_load:
        plan += [("trim", None, k, clean_levels(v)) for k, v in enumerate(CLEAN_INPUTS)]
    return plan


def main_codes(plan):
    return sum(1 for kind, *_ in plan if kind != "trim")


def trim_cycle(plan):
    return RESTART_CYCLE + FIRST_SLOT_CYCLES + main_codes(plan) * calib.SLOT_CYCLES + TRIM_RESTART_OFFSET


def slot_starts(plan):
    """Start of each slot in ns, where its tracking begins; the sample comes two and a half cycles later."""
    first = (RESTART_CYCLE + FIRST_SLOT_CYCLES) * CYCLE_NS
    trim_first = (trim_cycle(plan) + TRIM_FIRST_SLOT_CYCLES) * CYCLE_NS
    starts, trims = [], 0
    for n, (kind, *_) in enumerate(plan):
        if kind == "trim":
            starts.append(trim_first + trims * SLOT_NS)
            trims += 1
        else:
            starts.append(first + n * SLOT_NS)
    return starts


def input_changes(plan):
    """Time at which each slot's input is applied, in cycle 14 of the slot before, or halfway through it
    after a slot of kind during. The first trim-load slot takes its input from the last slot read, before
    the second restart."""
    starts = slot_starts(plan)
    changes = [starts[0] - SLOT_NS + CHANGE_NS]
    for (kind, *_), start in zip(plan, starts[:-1]):
        changes.append(start + (SLOT_NS / 2 if kind == "during" else CHANGE_NS))
    return changes


def stop_time(plan):
    return slot_starts(plan)[-1] + STOP_AFTER_SLOT_NS


def pwl(plan, side):
    """Piecewise-linear source for one input, from the common mode, with 5 ns steps."""
    points = [(0.0, INPUT_CM)]
    for change, (_, _, _, levels) in zip(input_changes(plan), plan):
        points.append((change, points[-1][1]))
        points.append((change + 5.0, levels[side]))
    pairs = [f"{t:.1f}n {v:.6f}" for t, v in points]
    # continuation lines keep each card short
    rows = [" ".join(pairs[n:n + 8]) for n in range(0, len(pairs), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def check_schedule(plan, codes):
    """Each code must come from a sample taken after its input settled, and be decided before the next
    input arrives."""
    if [c["n"] for c in codes] != list(range(len(plan))):
        raise RunError(f"expected {len(plan)} codes, got {[c['n'] for c in codes]}")
    changes = input_changes(plan)
    ends = changes[1:] + [stop_time(plan)]
    for (kind, *_), code, change, end in zip(plan, codes, changes, ends):
        if not change + SETTLE_NS <= code["t_sample_ns"] < end:
            raise RunError(f"conversion {code['n']} sampled at {code['t_sample_ns']:.0f} ns, outside its "
                           f"input from {change:.0f} to {end:.0f} ns")
        if kind != "during" and code["t_ns"] >= end:
            raise RunError(f"conversion {code['n']} gave its code at {code['t_ns']:.0f} ns, after the next "
                           f"input arrived at {end:.0f} ns")


# Records

NUMBER = r"([-+0-9.eE]+)"
EVENT = re.compile(rf"^overrange: (track|sample|restart|trims written) t_ns={NUMBER}$")
CODE = re.compile(rf"^overrange: code n=(\d+) code=(\d+) t_sample_ns={NUMBER} t_ns={NUMBER}$")


def parse_records(text):
    """The top's 'overrange:' records; anything else under that prefix is an error. A record may start
    mid-line, after ngspice's progress output."""
    events, codes, done = [], [], False
    for raw in text.splitlines():
        if "overrange:" not in raw:
            continue
        line = raw[raw.index("overrange:"):].strip()
        if match := EVENT.match(line):
            events.append((match.group(1), float(match.group(2))))
        elif match := CODE.match(line):
            n, code, sample, at = match.groups()
            codes.append({"n": int(n), "code": int(code), "t_sample_ns": float(sample), "t_ns": float(at)})
        elif line == "overrange: done":
            done = True
        else:
            raise measure.MeasureError(f"unreadable record: {line!r}")
    if not done:
        raise measure.MeasureError("the top never finished (no 'overrange: done')")
    return {"events": events, "codes": codes}


def tracking_windows(events, codes):
    """Tracking phase of each code: from the last SMP rise or restart before its sample to the sample."""
    starts = sorted(t for kind, t in events if kind in ("track", "restart"))
    windows = []
    for code in codes:
        sample = code["t_sample_ns"]
        before = [t for t in starts if t < sample]
        if not before:
            raise measure.MeasureError(f"no tracking start before the sample of conversion {code['n']}")
        windows.append((before[-1], sample))
    return windows


# Judgement

def ideal_code(vinp, vinn, vref, zero_code):
    """Code of an ideal converter with the clean 0 V code as its offset, unclamped."""
    return zero_code + (vinp - vinn) / measure.lsb_volts(vref)


def judge(plan, codes, vref):
    """One result for each overrange case and for the trim load, from the codes of one run."""
    clean = {k: c["code"] for (kind, _, k, _), c in zip(plan, codes) if kind == "clean"}
    zero_code = clean[CLEAN_INPUTS.index(0.0)]
    results = []
    cases = [case for kind, case, _, _ in plan if kind == "over"]
    for case in cases:
        over = [(levels, c["code"]) for (kind, index, _, levels), c in zip(plan, codes)
                if kind == "over" and index == case][0]
        after = [(k, c["code"]) for (kind, index, k, _), c in zip(plan, codes) if kind == "after" and index == case]
        ideal = ideal_code(*over[0], vref, zero_code)
        clamp = 0 if ideal < 0 else (CODES - 1 if ideal > CODES - 1 else None)
        during = [(k, c["code"]) for (kind, index, k, _), c in zip(plan, codes) if kind == "during" and index == case]
        misses = [k for k, code in after if abs(code - clean[k]) > LANDING_LSB]
        misses += ["during" for k, code in during if abs(code - clean[k]) > LANDING_LSB]
        clamped = clamp is None or over[1] == clamp
        results.append({"case": case, "name": CASES[case][0], "over_code": over[1], "ideal": ideal,
                        "clamp": clamp, "after": [code for _, code in after], "clean": [clean[k] for k, _ in after],
                        "during": [(code, clean[k]) for k, code in during], "misses": misses,
                        "passed": clamped and not misses})
    trims = [(k, c["code"]) for (kind, _, k, _), c in zip(plan, codes) if kind == "trim"]
    if trims:
        misses = [k for k, code in trims if abs(code - clean[k]) > LANDING_LSB]
        results.append({"case": None, "name": TRIM_LOAD, "after": [code for _, code in trims],
                        "clean": [clean[k] for k, _ in trims], "misses": misses, "passed": not misses})
    return results


# Simulation

def calib_run(folder, corner):
    """Header, netlist, supplies, trims and VCMT's settled level from a finished calib run at the corner."""
    folder = folder.resolve()
    run = folder / "spec" / "calib" / corner
    try:
        header = (run / "header.spice").read_text()
        figures = (run / "command.log").read_text()
        records = measure.parse_records((run / "converter.log").read_text(errors="replace"))
        vcmt = measure.parse_named((run / "charge_sharing.log").read_text(errors="replace"), "vcmt_settled")
    except OSError as missing:
        raise RunError(f"no finished calib run at {corner} in {folder}: {missing}") from None
    if not re.search(r"^dc_err_lsb = ", figures, re.MULTILINE):
        raise RunError(f"the calib run in {run} printed no figures")
    values = dict(re.findall(r"^\.param (vdd|vref)=([-+0-9.eE]+)\s*$", header, re.MULTILINE))
    if set(values) != {"vdd", "vref"}:
        raise RunError(f"{run / 'header.spice'} sets no vdd or vref")
    return {"header": str(run / "header.spice"), "netlist": str(run / "cells.spice"), "vdd": float(values["vdd"]),
            "vref": float(values["vref"]), "trims": records["trims"], "vcmt_settled": vcmt,
            "spiceinit": folder / "spice", "run": run}


def packed_trims(trims):
    """One side's trims, MSB 5 in the lowest six bits, as the top's TRIM_P and TRIM_N take them."""
    return sum(trims[msb - 5] << (6 * (msb - 5)) for msb in MSBS)


def replace_line(lines, prefix, new):
    found = [n for n, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise RunError(f"calib's deck has {len(found)} lines starting with {prefix!r}, expected one")
    lines[found[0]] = new


def converter_deck(env, vvp, plan):
    """calib's converter deck with this run's inputs, length and saved waveforms."""
    lines = calib.converter_deck(env, vvp, RESTART_CYCLE).split("\n")
    replace_line(lines, "* ciel-probe calib bench",
                 "* ciel-probe overrange run, whole converter with sar_logic in d_cosim")
    replace_line(lines, "vinp vinp_source", f"vinp vinp_source 0 {pwl(plan, 0)}")
    replace_line(lines, "vinn vinn_source", f"vinn vinn_source 0 {pwl(plan, 1)}")
    replace_line(lines, "save ", "save i(vref) v(xcore.vcmt) v(xcore.topp) v(xcore.topn)")
    replace_line(lines, "tran ", f"tran 1n {stop_time(plan):.1f}n 0 {calib.MAX_STEP_NS}n")
    lines = [line for line in lines if not line.startswith(("let ", "wrdata "))]
    at = lines.index(next(line for line in lines if line.startswith("tran ")))
    lines.insert(at + 1, "wrdata waveforms.txt i(vref) v(xcore.vcmt) v(xcore.topp) v(xcore.topn)")
    return "\n".join(lines)


def simulate(env, work, plan, trim_load):
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "overrange_top.vvp"
    parameters = {
        "TRIM_P": packed_trims(env["trims"]["P"]),
        "TRIM_N": packed_trims(env["trims"]["N"]),
        "RESTART_CYCLE": RESTART_CYCLE,
        "CODES": main_codes(plan),
        "TRIM_CYCLE": trim_cycle(plan) if trim_load else 0,
        "TRIM_DELAY": TRIM_DELAY,
        "TRIM_CODES": len(plan) - main_codes(plan),
    }
    subprocess.run(["iverilog", "-g2012", *[f"-Poverrange_top.{k}={v}" for k, v in parameters.items()],
                    "-o", str(vvp), *map(str, RTL), str(ROOT / "benches" / "overrange_top.sv")], check=True)
    deck = work / "converter.spice"
    deck.write_text(converter_deck(env, vvp.name, plan))
    began = time.monotonic()
    text = calib.run_ngspice(deck, work / "converter.log", timeout_s=TIMEOUT_S)
    return text, time.monotonic() - began


def analyse(env, work, plan, text):
    """Codes checked against the schedule, the judgement, and the VREF current and VCMT at each slot."""
    records = parse_records(text)
    codes = records["codes"]
    check_schedule(plan, codes)
    rows = measure.read_columns(work / "waveforms.txt", 4)
    times = [row[0] for row in rows]
    vref_in = [row[1] for row in rows]
    vcmt = [row[3] for row in rows]
    tops = [[row[5] for row in rows], [row[7] for row in rows]]
    windows = tracking_windows(records["events"], codes)
    currents = [measure.average_current(times, vref_in, start * 1e-9, stop * 1e-9) for start, stop in windows]
    deviations = [measure.value_at(times, vcmt, c["t_sample_ns"] * 1e-9) - env["vcmt_settled"] for c in codes]
    # both top plates from each sample to its code
    plates = [span(times, tops, c["t_sample_ns"] * 1e-9, c["t_ns"] * 1e-9) for c in codes]
    results = judge(plan, codes, env["vref"])
    for result in results:
        members = [n for n, (kind, case, _, _) in enumerate(plan)
                   if (result["case"] is None and kind == "trim") or (case == result["case"] and case is not None)]
        result["vref_in_ua"] = max(currents[n] for n in members) * 1e6
        result["vcmt_mv"] = [deviations[n] * 1e3 for n in members]
        result["top_v"] = plates[next((n for n in members if plan[n][0] == "over"), members[0])]
    clean = [n for n, (kind, *_) in enumerate(plan) if kind == "clean"]
    baseline = {"vref_in_ua": max(currents[n] for n in clean) * 1e6,
                "top_v": (min(plates[n][0] for n in clean), max(plates[n][1] for n in clean)),
                "vcmt_mv": [deviations[n] * 1e3 for n in clean],
                "codes": [codes[n]["code"] for n in clean]}
    return results, baseline


def span(times, waveforms, start, stop):
    """Lowest and highest level of any of the waveforms at the simulator's points inside [start, stop]."""
    inside = [n for n, t in enumerate(times) if start <= t <= stop]
    if not inside:
        raise measure.MeasureError(f"no waveform point between {start:.4g} and {stop:.4g} s")
    levels = [values[n] for values in waveforms for n in inside]
    return min(levels), max(levels)


def describe(result):
    verdict = "pass" if result["passed"] else "FAIL"
    after = "/".join(str(c) for c in result["after"])
    clean = "/".join(str(c) for c in result["clean"])
    vcmt = " ".join(f"{v:+.1f}" for v in result["vcmt_mv"])
    if result["case"] is None:
        head = f"{result['name']}: {verdict}, codes {after} against {clean}"
    else:
        if result["clamp"] is None:
            over = f"gives {result['over_code']} (ideal {result['ideal']:.0f})"
        elif result["over_code"] == result["clamp"]:
            over = f"clamps to {result['clamp']}"
        else:
            over = f"gives {result['over_code']}, not {result['clamp']}"
        head = f"{result['name']}: {verdict}, "
        for code, reference in result.get("during", []):
            head += f"code while the input steps {code} against {reference}, "
        head += f"overrange code {over}, then {after} against {clean}"
    low, high = result["top_v"]
    return (f"{head}, VREF in {result['vref_in_ua']:+.2f} uA, VCMT mV {vcmt}, "
            f"top plates {low:+.2f} to {high:+.2f} V")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--calib", type=pathlib.Path, required=True, help="signoff run folder of calib")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    env = calib_run(args.calib, args.corner)
    out = args.out.resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(env["spiceinit"])
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"# overrange at {args.corner}, started {started:%Y-%m-%d %H:%M} UTC, trims from {env['run']}")
    print("# trims " + " ".join(f"{side}={','.join(map(str, env['trims'][side]))}" for side in SIDES)
          + f", VDD {env['vdd']} V, VREF {env['vref']} V, VCMT settled at {env['vcmt_settled']:.4f} V")

    plans = {name: slots(cases, env["vdd"], trim_load) for name, cases, trim_load in RUNS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, env, out / name, plans[name], trim_load)
                   for name, _, trim_load in RUNS}
        outputs = {name: future.result() for name, future in futures.items()}

    results, baselines = [], []
    for name, _, _ in RUNS:
        text, seconds = outputs[name]
        found, baseline = analyse(env, out / name, plans[name], text)
        results += found
        baselines.append(baseline)
        print(f"# run {name}: {seconds / 60:.1f} minutes, clean codes {baseline['codes']}, "
              f"VREF in {baseline['vref_in_ua']:+.2f} uA, VCMT mV "
              + " ".join(f"{v:+.1f}" for v in baseline["vcmt_mv"])
              + f", top plates {baseline['top_v'][0]:+.2f} to {baseline['top_v'][1]:+.2f} V")
    if len({tuple(b["codes"]) for b in baselines}) != 1:
        print("# the runs' clean codes differ")

    for result in results:
        print(describe(result))
    passed = sum(result["passed"] for result in results)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"overrange {args.corner}: {passed} of {len(results)} cases pass, {cpu:.1f} CPU minutes")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, calib.BenchError, measure.MeasureError, subprocess.SubprocessError, OSError) as failure:
        print(f"overrange failed: {failure}", file=sys.stderr)
        sys.exit(2)
