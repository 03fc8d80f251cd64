"""flow bench: sar_logic through the stock sky130hd OpenROAD flow, then routing, slack and current."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

from elements import logic_outputs  # noqa: E402
from gen_adc_core import WIRES  # noqa: E402

SUPPLY_V = 1.8
FLOW_THREADS = 2
FLOW_TIMEOUT_S = 20 * 60
TOOL_TIMEOUT_S = 10 * 60

LIB_DIR = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
# The libraries at which flow/config.mk repairs. At 1.60 V the slow cells are slower at -40 C than at 100 C.
TIMING_CORNERS = ["ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
TYPICAL_CORNER = "tt_025C_1v80"

# Gate capacitance of the kit's 1.8 V devices, from their tt model cards: oxide (toxe) 4.148 nm for the
# nfet and 4.23 nm for the pfet at a permittivity of 3.9, and gate-source plus gate-drain overlap
# (cgso + cgdo) in F/m of width.
EPSILON_OX = 3.9 * 8.854e-12
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"tox": 4.148e-9, "overlap": 2 * 2.449068e-10},
    "sky130_fd_pr__pfet_01v8": {"tox": 4.23e-9, "overlap": 2 * 5.248925e-11},
}
LOAD_BLOCKS = ["refdrv", "sampler", "comparator"]

# code, err and their strobes go to the chip's own logic: a cell input and its wire
RESULT_LOAD_PF = 0.010


class BenchError(Exception):
    pass


# Output loads from the converter's netlists

def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BenchError(f"{path.name}: continuation without a line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuit(path, name):
    """Ports and device or instance lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise BenchError(f"{path.name}: no subcircuit {name}")


def gate_farads(words):
    """Gate capacitance of one MOSFET instance line (X name d g s b model w= l= ...)."""
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    device = DEVICES[words[5]]
    width = float(params["w"]) * 1e-6
    length = float(params["l"]) * 1e-6
    copies = float(params.get("m", "1"))
    return copies * (EPSILON_OX / device["tox"] * width * length + device["overlap"] * width)


def converter_gates():
    """{adc_core net: (farads, devices)} for every gate that a net of adc_core drives in the blocks."""
    core_ports, core_body = subcircuit(ROOT / "spice/adc_core.spice", "adc_core")
    gates = {}
    for block in LOAD_BLOCKS:
        block_ports, block_body = subcircuit(ROOT / f"spice/{block}.spice", block)
        instances = [words for words in core_body if words[-1] == block]
        if len(instances) != 1:
            raise BenchError(f"adc_core holds {len(instances)} instances of {block}")
        nets = instances[0][1:-1]
        if len(nets) != len(block_ports):
            raise BenchError(f"adc_core's {block} has {len(nets)} nets for {len(block_ports)} ports")
        to_core = dict(zip(block_ports, nets))
        for words in block_body:
            if len(words) < 6 or words[5] not in DEVICES:
                continue
            net = to_core.get(words[2])
            if net is None:
                continue
            farads, count = gates.get(net, (0.0, 0))
            gates[net] = (farads + gate_farads(words), count + 1)
    return core_ports, gates


def logic_ports():
    """sar_logic's analog outputs in the order of elements.logic_outputs(), most significant first."""
    ports = ["tps", "tps_lsb", "cmp_clk", "smp"]
    for name, width in [("smp_trimp", 26), ("smp_trimn", 26), ("up_p", 38), ("dn_p", 38), ("up_n", 38),
                        ("dn_n", 38)]:
        ports += [f"{name}[{bit}]" for bit in reversed(range(width))]
    return ports


def output_loads():
    """[(port, net, gate farads, wire farads, devices)] for every analog output of sar_logic."""
    core_ports, gates = converter_gates()
    nets = logic_outputs()
    ports = logic_ports()
    if len(nets) != len(ports):
        raise BenchError(f"{len(nets)} analog nets for {len(ports)} logic outputs")
    wires = {net: float(value.rstrip("f")) * 1e-15 for _, net, value in WIRES}
    loads = []
    for port, net in zip(ports, nets):
        if net not in core_ports:
            raise BenchError(f"{net} is no port of adc_core")
        farads, count = gates.get(net, (0.0, 0))
        if count == 0:
            raise BenchError(f"{net} drives no gate in {', '.join(LOAD_BLOCKS)}")
        loads.append((port, net, farads, wires.get(net, 0.0), count))
    return loads


def write_loads(path, loads):
    lines = ["# Written by benches/flow.py from the converter's netlists: gate and wire load, pF"]
    for port, net, gate, wire, _ in loads:
        lines.append(f"set_load {(gate + wire) * 1e12:.5f} [get_ports {{{port}}}] ;# {net}")
    results = "code[*] code_valid err[*] err_valid err_flag busy"
    lines.append(f"set_load {RESULT_LOAD_PF} [get_ports {{{results}}}]")
    path.write_text("\n".join(lines) + "\n")


# Running the tools

def run(command, log_path, cwd, env, timeout_s):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{pathlib.Path(log_path).name}: timed out after {timeout_s} s") from None
    if result.returncode != 0:
        tail = pathlib.Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{' '.join(map(str, command[:3]))} failed (exit {result.returncode}), "
                         f"see {log_path}:\n" + "\n".join(tail))
    return pathlib.Path(log_path).read_text(errors="replace")


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def tool_environment(work, loads_path):
    env = dict(os.environ)
    env["CIEL_LOADS"] = str(loads_path)
    env["CIEL_SDC"] = str(FLOW / "sar_logic.sdc")
    env["CIEL_LIB_DIR"] = str(LIB_DIR / "lib")
    env["CIEL_TYPICAL_LIB"] = str(liberty(TYPICAL_CORNER))
    results = work / "results/sky130hd/sar_logic/base"
    env["CIEL_ODB"] = str(results / "6_final.odb")
    env["CIEL_SPEF"] = str(results / "6_final.spef")
    env["CIEL_VCD"] = str(work / "activity/activity.vcd")
    return env


def liberty(corner):
    return LIB_DIR / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def run_flow(work, env):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_THREADS}", "finish"]
    run(command, work / "flow.log", work, env, FLOW_TIMEOUT_S)


def required(path, may_be_empty=False):
    if not path.is_file() or (path.stat().st_size == 0 and not may_be_empty):
        raise BenchError(f"no {path}")
    return path


# Routing

def metrics(work, step):
    path = required(work / f"logs/sky130hd/sar_logic/base/{step}.json")
    return json.loads(path.read_text())


def metric(values, key, step):
    if key not in values:
        raise BenchError(f"{step}.json has no {key}")
    return int(values[key])


def route_violations(work):
    """DRC markers left by the detailed router, antenna violations after its repair, placement faults."""
    report_path = work / "reports/sky130hd/sar_logic/base/5_route_drc.rpt"
    report = required(report_path, may_be_empty=True).read_text()
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    route = metrics(work, "5_2_route")
    drc = metric(route, "detailedroute__route__drc_errors", "5_2_route")
    if drc != markers:
        raise BenchError(f"the router counts {drc} DRC violations and its report lists {markers}")
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route")
    antenna_pins = metric(route, "detailedroute__antenna__violating__pins", "5_2_route")
    placement = metric(metrics(work, "5_3_fillcell"), "design__violations", "5_3_fillcell")
    return {"drc": drc, "antenna_nets": antenna, "antenna_pins": antenna_pins, "placement": placement}


# Timing

SLACK_LINE = re.compile(r"^(\S+)\s.*\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
GATE_LINE = re.compile(r"^ciel: gate (\S+) (\S+) clocks \{([^}]*)\} registers (\d+) buffers (\d+)$")
GATE_CHECK_LINE = re.compile(r"^ciel: gate check (\S+) (\S+) (setup|hold) (-?\d+\.\d+)$")


def library(corner):
    return f"sky130_fd_sc_hd__{corner}"


def rtl_clock_gates():
    """Instances of clock_gate in the controller, each of which must reach the layout as one library cell."""
    text = (ROOT / "rtl/sar_logic.sv").read_text()
    return len(re.findall(r"^\s*clock_gate\s+\w+\s*\(", text, re.M))


def clock_gates(text):
    """{instance: cell, clocks, registers and buffers behind it, {(kind, corner): enable slack}}."""
    gates = {}
    for line in text.splitlines():
        found = GATE_LINE.match(line)
        if found:
            name, cell, clocks, registers, buffers = found.groups()
            gates[name] = {"cell": cell, "clocks": clocks.split(), "registers": int(registers),
                           "buffers": int(buffers), "checks": {}}
    for line in text.splitlines():
        found = GATE_CHECK_LINE.match(line)
        if found:
            name, corner, kind, value = found.groups()
            if name not in gates:
                raise BenchError(f"the timing logs check the enable of {name}, which they list as no clock gate")
            checks = gates[name]["checks"]
            checks[(kind, corner)] = min(float(value), checks.get((kind, corner), math.inf))

    expected = rtl_clock_gates()
    if not gates:
        raise BenchError("the timing logs list no clock gate, so no enable was checked")
    if len(gates) != expected:
        raise BenchError(f"the routed netlist holds {len(gates)} clock-gate cells for the {expected} "
                         f"clock_gate instances of the RTL")
    for name, gate in gates.items():
        if "clk" not in gate["clocks"]:
            raise BenchError(f"STA carries no clock through {name}, so it is timed as logic")
        missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in TIMING_CORNERS
                   if (kind, corner) not in gate["checks"]]
        if missing:
            raise BenchError(f"no enable check of {name} for {', '.join(missing)}")
    return gates


# The SDC's false paths from the asynchronous inputs hold only while these registers are all they reach
SYNCHRONISERS = {"rst_n": ("reset_meta", "reset_n"), "test_en": ("test_meta",)}


def asynchronous_loads(text):
    """Fail unless each asynchronous input reaches its synchroniser's first registers and nothing else."""
    loads = {port: [] for port in SYNCHRONISERS}
    for port, pin in re.findall(r"^ciel: load (\S+) (\S+)$", text, re.M):
        loads.setdefault(port, []).append(pin)
    for port, registers in SYNCHRONISERS.items():
        if not loads[port]:
            raise BenchError(f"the timing logs list no load of {port}")
        for pin in loads[port]:
            if re.match(r"[^$/]+", pin).group(0) not in registers:
                raise BenchError(f"{port} reaches {pin}, outside its synchroniser ({', '.join(registers)})")
    return loads


def timing(work, env):
    """One OpenSTA session a library, each log checked against its own worst slacks."""
    slacks = {}
    electrical = {"max_slew": 0, "max_capacitance": 0}
    texts = []
    for corner in TIMING_CORNERS:
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                   work / f"timing_{corner}.log", work, dict(env, CIEL_TIMING_CORNER=corner), TOOL_TIMEOUT_S)
        texts.append(text)
        section = None
        for line in text.splitlines():
            header = re.match(r"^ciel: checks (setup|hold) (\S+)$", line)
            if header:
                section = header.groups()
                if section[1] != corner:
                    raise BenchError(f"timing_{corner}.log checks {section[1]}")
                continue
            if line.startswith("ciel: end"):
                section = None
                continue
            found = SLACK_LINE.match(line)
            if section and found:
                value = float(found.group(2))
                if section not in slacks or value < slacks[section][0]:
                    slacks[section] = (value, found.group(1))

        for kind, flag in (("setup", "max"), ("hold", "min")):
            if (kind, corner) not in slacks:
                raise BenchError(f"timing_{corner}.log has no {kind} paths")
            found = re.search(rf"^worst slack {flag} (-?\d+\.\d+)$", text, re.M)
            if not found:
                raise BenchError(f"timing_{corner}.log has no worst {kind} slack")
            if abs(slacks[(kind, corner)][0] - float(found.group(1))) > 0.002:
                raise BenchError(f"worst {kind} slack {found.group(1)} ns at {corner} disagrees with its "
                                 f"groups' {slacks[(kind, corner)][0]} ns")

        for check in electrical:
            found = re.search(rf"^ciel: {check} violations (\d+)$", text, re.M)
            if not found:
                raise BenchError(f"timing_{corner}.log has no {check} count")
            electrical[check] += int(found.group(1))

    worst = {kind: min(((slacks[(kind, corner)][0], corner) for corner in TIMING_CORNERS)) for kind in
             ("setup", "hold")}

    # A gate's enable check is a path of its own clock group, so it can never beat that group's worst
    text = "\n".join(texts)
    gates = clock_gates(text)
    for name, gate in gates.items():
        for (kind, corner), value in gate["checks"].items():
            if value < slacks[(kind, corner)][0] - 0.002:
                raise BenchError(f"the {kind} check of {name} at {corner} ({value} ns) lies below the worst "
                                 f"path there ({slacks[(kind, corner)][0]} ns)")

    asynchronous_loads(text)

    counts = set(re.findall(r"^ciel: registers (\d+)$", text, re.M))
    if len(counts) != 1:
        raise BenchError(f"the timing logs count registers as {', '.join(sorted(counts)) or 'nothing'}")
    return worst, slacks, gates, electrical, int(counts.pop())


# Current

def activity(work):
    """Icarus run of the routed netlist converting a sine; its VCD feeds the power estimate."""
    folder = work / "activity"
    folder.mkdir()
    models = LIB_DIR / "verilog"
    netlist = required(work / "results/sky130hd/sar_logic/base/6_final.v")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity.vvp",
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist),
         str(FLOW / "activity_tb.sv")], folder / "compile.log", folder, None, TOOL_TIMEOUT_S)
    text = run(["vvp", "-n", "activity.vvp"], folder / "sim.log", folder, None, TOOL_TIMEOUT_S)
    found = re.search(r"activity: conversions=(\d+) codes=(\d+) wrong=(\d+) word_cycles=(\d+)", text)
    if not found:
        raise BenchError("the activity run printed no summary")
    conversions, codes, wrong, word_cycles = map(int, found.groups())
    if codes != conversions or wrong != 0:
        raise BenchError(f"the routed netlist gave {codes} codes for {conversions} conversions, "
                         f"{wrong} of them wrong")
    if word_cycles != 0:
        raise BenchError(f"the activity record holds {word_cycles} cycles of a test word")
    required(folder / "activity.vcd")
    return conversions


POWER_ROW = re.compile(r"^\s*(\d\.\d+e[-+]\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def instance_power(text, title):
    """{instance: [internal, switching, leakage, total] in W} from one titled section of power.log."""
    found = re.search(rf"^ciel: {title}\n(.*?)^ciel: end$", text, re.M | re.S)
    if not found:
        raise BenchError(f"power.log has no {title} section")
    rows = {}
    for line in found.group(1).splitlines():
        row = POWER_ROW.match(line)
        if row:
            values = row.groups()
            rows[values[4]] = [float(value) for value in values[:4]]
    if not rows:
        raise BenchError(f"power.log lists no instance under {title}")
    return rows


def power(work, env):
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")],
               work / "power.log", work, env, TOOL_TIMEOUT_S)
    found = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    if not found or int(found.group(1)) == 0:
        raise BenchError("the VCD annotated no pin activity")
    unannotated = re.search(r"^unannotated\s+(\d+)", text, re.M)
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        row = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        if not row:
            raise BenchError(f"power.log has no {name} row")
        groups[name] = [float(value) for value in row.groups()]

    # The clock gates come out of OpenSTA's clock group, which holds every cell whose outputs carry a clock
    network = instance_power(text, "clock network")
    gates = instance_power(text, "clock gates")
    outside = sorted(set(gates) - set(network))
    if outside:
        raise BenchError(f"clock gates outside the clock network: {', '.join(outside)}")
    network_total = sum(values[3] for values in network.values())
    if abs(network_total - groups["Clock"][3]) > 1e-3 * groups["Clock"][3]:
        raise BenchError(f"the clock network's instances add up to {network_total * 1e6:.3f} uW and "
                         f"OpenSTA's clock group to {groups['Clock'][3] * 1e6:.3f} uW")
    gate_sum = [sum(values[i] for values in gates.values()) for i in range(4)]
    parts = {
        "registers": groups["Sequential"],
        "logic and buffers": groups["Combinational"],
        "clock tree with register clock pins": [a - b for a, b in zip(groups["Clock"], gate_sum)],
        "clock gates": gate_sum,
        "all": groups["Total"],
    }
    return parts, int(found.group(1)), int(unannotated.group(1)) if unannotated else None


def main():
    try:
        work = work_folder()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        loads = output_loads()
        loads_path = work / "loads.tcl"
        write_loads(loads_path, loads)
        env = tool_environment(work, loads_path)
        for corner in TIMING_CORNERS + [TYPICAL_CORNER]:
            required(liberty(corner))

        run_flow(work, env)
        for name in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"):
            required(work / "results/sky130hd/sar_logic/base" / name)

        violations = route_violations(work)
        worst, slacks, gates, electrical, registers = timing(work, env)
        conversions = activity(work)
        parts, annotated, unannotated = power(work, env)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    total_gate = sum(gate + wire for _, _, gate, wire, _ in loads)
    heaviest = max(loads, key=lambda load: load[2] + load[3])
    print(f"# work folder {work}")
    print(f"# output loads: {len(loads)} analog outputs, {total_gate * 1e12:.3f} pF in all, largest "
          f"{(heaviest[2] + heaviest[3]) * 1e15:.1f} fF on {heaviest[0]} ({heaviest[1]})")
    print("# routing: " + ", ".join(f"{key} {value}" for key, value in violations.items()))
    print("# The kit's libraries stop at 1.95 V and 100 C, so the converter's 1.98 V and 125 C ends are not "
          "timed")
    for kind in ("setup", "hold"):
        value, corner = worst[kind]
        print(f"# worst {kind} slack {value:.3f} ns at {library(corner)}, "
              f"{slacks[(kind, corner)][1]}")
        for corner in TIMING_CORNERS:
            value, endpoint = slacks[(kind, corner)]
            print(f"#   {kind} slack at {library(corner)}: {value:.3f} ns, {endpoint}")
    for name, gate in gates.items():
        setup = min(TIMING_CORNERS, key=lambda corner: gate["checks"][("setup", corner)])
        hold = min(TIMING_CORNERS, key=lambda corner: gate["checks"][("hold", corner)])
        print(f"# clock gate {name} ({gate['cell']}): {gate['registers']} registers behind {gate['buffers']} "
              f"clock buffers, enable setup {gate['checks'][('setup', setup)]:.3f} ns at {library(setup)}, "
              f"hold {gate['checks'][('hold', hold)]:.3f} ns at {library(hold)}")
    print("# electrical violations: " + ", ".join(f"{key} {value}" for key, value in electrical.items()))
    print(f"# registers: {registers}")
    print(f"# activity: {conversions} conversions of a sine, no test word, {annotated} pins annotated"
          + (f", {unannotated} not" if unannotated is not None else ""))
    for name, values in parts.items():
        print(f"# power {name} at {library(TYPICAL_CORNER)}: internal {values[0] * 1e6:.2f} uW, switching "
              f"{values[1] * 1e6:.2f} uW, leakage {values[2] * 1e6:.4f} uW, total {values[3] * 1e6:.2f} uW")

    print(f"route_violations = {violations['drc'] + violations['antenna_nets'] + violations['placement']}")
    print(f"setup_slack_ns = {worst['setup'][0]:.3f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.3f}")
    print(f"logic_ua = {parts['all'][3] / SUPPLY_V * 1e6:.2f}")


if __name__ == "__main__":
    main()
