"""model bench: block simulations at the corner and sample, then sar_logic on the real-number model."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402
from elements import MSBS, NAMES, SIDES, plates, trim_enables, trim_mid, trim_name, trim_max  # noqa: E402
from gen_adc_core import SAMPLER_LOADS, WIRES  # noqa: E402
from rtl_sources import SIMULATION as RTL  # noqa: E402

BOLTZMANN = 1.380649e-23
INPUT_CM = 0.6
SOURCE_OHMS = 500
IBIAS_AMPS = 7e-6
AC_HZ = 1e6

# Tracking levels of one side: denser where the transmission gates are weakest, and mirrored about the
# common mode, so that the other side, at VREF less the level, gets the same points
TRACK_LEVELS = [0.0, 0.15, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.05, 1.2]

# Comparator drive, as in the comp bench: 0.9 V of one sign, then 1.2 mV of the other
FULL_SCALE_V = 0.9
SMALL_V = 1.2e-3
OFFSET_RANGE_V = 0.024
OFFSET_STEPS = 11

# VCMT's deviation at the sampling instants is a stated step, the vcmt_droop row's limit, and is not
# simulated here. It enters the model as a common-mode step, which moves no decision.
VCMT_DEV_V = 5e-3

SAMPLE_HZ = 500e3
TONE_HZ = 248.9e3

# The ramp runs this many LSB past each end, beyond any offset that the comparator's mismatch gives
RAMP_MARGIN_LSB = 12


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is unset") from None
    except ValueError as bad:
        raise BenchError(f"unreadable signoff setting: {bad}") from None


def run_ngspice(deck_path, text, timeout_s=600):
    deck_path = deck_path.resolve()
    deck_path.write_text(text)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck_path.name} failed: exit {result.returncode}")
    measure.check_simulation_log(log_text, deck_path.name)
    return log_text


VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE)


def values(text):
    found = {}
    for name, number in VALUE.findall(text):
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(number)
        except ValueError:
            raise BenchError(f"unreadable value of {name}: {number}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not finite")
    return found


def need(found, name):
    if name not in found:
        raise BenchError(f"no value of {name} in the simulation log")
    return found[name]


def supplies(env):
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vdd AVDD 0 {env['vdd']}",
        f"vref AREF 0 {env['vref']}",
        f"ibias IBIAS 0 {IBIAS_AMPS}",
    ]


def wire_lines():
    return [f"cw_{name} {node} 0 {value}" for name, node, value in WIRES]


def tag(node):
    return node.lower()


# Array transfers

def array_deck(env):
    """Transfers from every plate to TOPP - TOPN, and the top plates' sampled noise, at the reset point.

    A differential current into the floating top plates gives every transfer at once through
    reciprocity, and the short-circuit current in each plate's source is its transfer. The input pair's
    gain makes the network slightly non-reciprocal, by a factor common to each side, so B9 of each side
    is also driven directly and sets that side's scale. The same injection gives the top plates'
    differential impedance, whose kT times omega times magnitude is the variance of the sampled noise.
    """
    lines = ["* model bench: array transfers at the reset operating point", *supplies(env),
             f"vinp VINP 0 {INPUT_CM}", f"vinn VINN 0 {INPUT_CM}",
             "vtps TPS 0 0", "vtpsl TPSL 0 0", "vsmp SMP 0 0", "vclk CMPCLK 0 0"]
    lines += [f"v{tag(name)} {name} 0 0" for name in trim_enables("P") + trim_enables("N")]
    # 1 Gohm holds the floating nodes at VCMT for the operating point and is far above 1/(omega C)
    lines += ["rdctp TOPP VCMT 1g", "rdctn TOPN VCMT 1g", "rdclp LSBP VCMT 1g", "rdcln LSBN VCMT 1g",
              "itp 0 TOPP dc 0 ac 1", "itn TOPN 0 dc 0 ac 1"]
    nodes = [f"{side}{name}" for side in SIDES for name in NAMES]
    lines += [f"v_{tag(node)} {node} 0 dc 0 ac 0" for node in nodes]
    lines += [
        "xcdac TOPP TOPN LSBP LSBN " + " ".join(plates("P") + plates("N")) + " 0 cdac",
        "xsampler VINP VINN VCMT TPS TPSL SMP " + " ".join(trim_enables("P") + trim_enables("N"))
        + " TOPP TOPN LSBP LSBN " + " ".join(plates("P", False) + plates("N", False) + SAMPLER_LOADS)
        + " AVDD 0 sampler",
        "xcomparator TOPP TOPN CMPCLK CMPP CMPN IB AVDD 0 comparator",
        "xbias IBIAS AREF VCMT IB TPS TPSL AVDD 0 bias",
        "ccmpp CMPP 0 5f",
        "ccmpn CMPN 0 5f",
        *wire_lines(),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {AC_HZ} {AC_HZ}",
        "let zd = v(topp) - v(topn)",
        "let zd_re = real(zd)",
        "let zd_im = imag(zd)",
        'echo "zd_re = $&zd_re"',
        'echo "zd_im = $&zd_im"',
    ]
    for node in nodes:
        lines += [f"let r = real(i(v_{tag(node)}))", f'echo "r_{tag(node)} = $&r"']
    lines += ["destroy all", "alter itp acmag = 0", "alter itn acmag = 0"]
    for side, previous in (("P", None), ("N", "PB9")):
        node = f"{side}B9"
        if previous:
            lines.append(f"alter v_{tag(previous)} acmag = 0")
        lines += [f"alter v_{tag(node)} acmag = 1", f"ac lin 1 {AC_HZ} {AC_HZ}",
                  "let d = real(v(topp) - v(topn))", f'echo "direct_{tag(node)} = $&d"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfers(env, text):
    found = values(text)
    result, check = {}, {}
    for side, sign in (("P", 1.0), ("N", -1.0)):
        scale = need(found, f"direct_{side.lower()}b9") / need(found, f"r_{side.lower()}b9")
        if not 0.98 < scale < 1.02:
            raise BenchError(f"reciprocal and direct transfers of {side}B9 differ by {scale:.4f}")
        result[side] = [sign * scale * need(found, f"r_{side.lower()}{name.lower()}") for name in NAMES]
        check[side] = scale
        if min(result[side]) <= 0:
            raise BenchError(f"a transfer on side {side} is not positive")
    omega = 2 * math.pi * AC_HZ
    impedance = math.hypot(need(found, "zd_re"), need(found, "zd_im"))
    kelvin = env["temp"] + 273.15
    # the model draws each side on its own, so half the differential variance falls on each
    ktc = math.sqrt(BOLTZMANN * kelvin * omega * impedance / 2)
    capacitance = 2 / (omega * impedance)
    return result, check, ktc, capacitance


# VCMT

def vcmt_deck(env):
    """Operating point of the bias block with its low-impedance VCMT leg on."""
    lines = ["* model bench: VCMT level", *supplies(env),
             "xbias IBIAS AREF VCMT IB AVDD AVDD AVDD 0 bias",
             ".control",
             "set num_threads=1",
             "op",
             "let level = v(vcmt)",
             'echo "vcmt = $&level"',
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def vcmt_level(env, work):
    level = need(values(run_ngspice(work / "vcmt.spice", vcmt_deck(env))), "vcmt")
    if not 0 < level < env["vref"]:
        raise BenchError(f"VCMT at {level:.4f} V is outside 0 to VREF")
    return level


# Comparator

COMP_BENCH = ROOT / "benches" / "comp.spice"


def comp_bench_section(label):
    """Lines of the comp bench from the comment label to the next blank line.

    The latch's noise estimate is written once, in the comp bench, and the model runs the same lines.
    """
    lines = COMP_BENCH.read_text().splitlines()
    start = [index for index, line in enumerate(lines) if line.strip() == f"* {label}"]
    if len(start) != 1:
        raise BenchError(f"the comp bench has {len(start)} sections labelled {label!r}")
    section = []
    for line in lines[start[0]:]:
        if not line.strip():
            break
        section.append(line)
    return section


def comp_bench_tran():
    steps = [line for line in COMP_BENCH.read_text().splitlines() if line.startswith("tran ")]
    if len(steps) != 1:
        raise BenchError("the comp bench does not have exactly one transient")
    return steps[0]


def comparator_lines(env, drive):
    vdd = env["vdd"]
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".options sparse",
        f"vdds VDDSRC 0 {vdd}",
        "rdds VDDSRC vsup 1",
        f"vrefs VREFSRC 0 {env['vref']}",
        "rrefs VREFSRC refv 10",
        f"ibs IBIAS 0 {IBIAS_AMPS}",
        "rbs IBIAS 0 1meg",
        "rh1 VDDSRC HALF 1meg",
        "rh2 HALF 0 1meg",
        "xbias IBIAS refv VCMT IB vsup vsup vsup 0 bias",
        "xdut INP INN CLK OUTP OUTN IB vsup 0 comparator",
        drive,
        "bp DRVP 0 v = v(VCMT) + 0.5*v(VDIFF)",
        "bn DRVN 0 v = v(VCMT) - 0.5*v(VDIFF)",
        "rsp DRVP INP 1k",
        "rsn DRVN INN 1k",
        "ctp INP 0 1.2p",
        "ctn INN 0 1.2p",
        "xckp CLK CKIN vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xckn CLK CKIN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cop OUTP 0 5f",
        "con OUTN 0 5f",
    ]


def offset_deck(env):
    """Binary search of the input at which the decision flips, one clock edge a step, from rest."""
    vdd = env["vdd"]
    lines = ["* model bench: comparator offset", *comparator_lines(env, "vd VDIFF 0 dc 0")]
    lines += [
        f"vck CKIN 0 dc {vdd} pulse({vdd} 0 5n 0.5n 0.5n 60n 125n)",
        ".control",
        "set num_threads=1",
        f"let low = {-OFFSET_RANGE_V}",
        f"let high = {OFFSET_RANGE_V}",
        "let k = 0",
        f"while k < {OFFSET_STEPS}",
        "  let middle = (low + high)/2",
        "  alter vd dc = $&middle",
        "  tran 0.1n 30n",
        "  let last = length(v(outp)) - 1",
        "  let decision = v(outp)[last] - v(outn)[last]",
        "  if decision gt 0",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy all",
        "  let k = k + 1",
        "end",
        "let threshold = (low + high)/2",
        'echo "threshold = $&threshold"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_deck(env, threshold, overdrive):
    """Decision time and preamplifier memory around the flip point, gain, and input-referred noise."""
    vdd = env["vdd"]
    high, low = threshold + overdrive, threshold - overdrive
    drive = (f"vd VDIFF 0 dc {threshold} ac 1 pwl(0 {-FULL_SCALE_V} 126n {-FULL_SCALE_V} 127n {high} 251n {high} "
             f"252n {FULL_SCALE_V} 376n {FULL_SCALE_V} 377n {low})")
    lines = ["* model bench: comparator decision, memory and noise", *comparator_lines(env, drive)]
    lines += [
        f"vck CKIN 0 dc {vdd} pulse({vdd} 0 62.5n 1n 1n 61.5n 125n)",
        "vpn POLYIN 0 dc 0 ac 1",
        "xrpa POLYIN POLYMID 0 sky130_fd_pr__res_high_po w=0.69 l=49.8",
        "xrpb POLYMID 0 0 sky130_fd_pr__res_high_po w=0.69 l=49.8",
        *comp_bench_section("Latch noise probes"),
        ".control",
        "set num_threads=1",
        comp_bench_tran(),
        "let pdiff = v(xdut.ap) - v(xdut.an)",
        "meas tran tclk1 when v(clk)=v(half) rise=2",
        "meas tran tclk2 when v(clk)=v(half) rise=4",
        "meas tran start1 find v(outp) at=180n",
        "meas tran peak1 max v(outp) from=180n to=250n",
        "meas tran start2 find v(outn) at=430n",
        "meas tran peak2 max v(outn) from=430n to=500n",
        "meas tran preamp1 find pdiff when v(clk)=v(half) rise=2",
        "meas tran preamp2 find pdiff when v(clk)=v(half) rise=4",
        "let rail = v(vddsrc)[0]",
        # a crossing is measured only where the output rises past half the rail, so that a decision
        # that never comes prints a delay of 1000 ns rather than a failed measure
        "let decided = (start1 lt 0.5*rail) and (peak1 gt 0.5*rail) and (start2 lt 0.5*rail) and (peak2 gt 0.5*rail)",
        "set decided = $&decided",
        "let delay_ns = 1000",
        "if $decided",
        "  meas tran tout1 when v(outp)=v(half) rise=1 td=180n",
        "  meas tran tout2 when v(outn)=v(half) rise=1 td=430n",
        "  let delay_ns = 1e9*max(tout1 - tclk1, tout2 - tclk2)",
        "end",
        'echo "delay_ns = $&delay_ns"',
        "set preamp1 = $&preamp1",
        "set preamp2 = $&preamp2",
        *comp_bench_section("Latch estimate"),
        "op",
        "let rest = v(xdut.ap) - v(xdut.an)",
        "set rest = $&rest",
        "ac dec 10 100k 1meg",
        "let pgain = mag(v(xdut.ap) - v(xdut.an))",
        "meas ac gain find pgain at=100k",
        "set gain = $&gain",
        # residue at the clock edge, referred to the input, towards the last decision
        f"let lag1 = {overdrive} - ($preamp1 - $rest)/gain",
        f"let lag2 = ($preamp2 - $rest)/gain + {overdrive}",
        'echo "lag1 = $&lag1"',
        'echo "lag2 = $&lag2"',
        "noise v(polymid) VPN dec 10 1k 1meg 1",
        "let poly_noise = onoise_total",
        'echo "poly_noise = $&poly_noise"',
        "noise v(xdut.ap,xdut.an) VD dec 20 1k 20g 1",
        "let preamp_noise = onoise_total/$gain",
        'echo "preamp_noise = $&preamp_noise"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator(env, work):
    found = values(run_ngspice(work / "comp_offset.spice", offset_deck(env)))
    threshold = need(found, "threshold")
    step = 2 * OFFSET_RANGE_V / 2 ** OFFSET_STEPS
    if abs(threshold) > OFFSET_RANGE_V - 2 * step:
        raise BenchError(f"comparator flips at {threshold * 1e3:.2f} mV, outside the search range")

    # The flip point after a full-scale decision can sit up to about 1 mV from the one found from rest
    # (ff_hot, some samples), so a decision that does not come at 1.2 mV is tried again with twice the
    # overdrive and reported.
    for overdrive in (SMALL_V, 2 * SMALL_V, 4 * SMALL_V):
        found = values(run_ngspice(work / "comp.spice", comparator_deck(env, threshold, overdrive)))
        delay = need(found, "delay_ns")
        if delay < 1000:
            break
    else:
        raise BenchError("the comparator missed a 4.8 mV decision after a full-scale one")
    if need(found, "poly_noise") <= 0:
        raise BenchError("poly resistors made no noise in .noise")
    if need(found, "latch_input_uv") <= 0:
        raise BenchError("the latch's integration phase gave no positive gm/Id, Vx or Cx")
    gain = need(found, "gain")
    latch = 1e-6 * need(found, "latch_input_uv") / gain
    noise = math.hypot(need(found, "preamp_noise"), latch)
    return {
        # a positive offset favours cmp = 1, which the input at the flip point cancels
        "offset": -threshold,
        "noise": noise,
        "delay": delay,
        "memory": max(need(found, "lag1"), need(found, "lag2")),
        "gain": gain,
        "overdrive": overdrive,
        "latch": latch,
        "latch_typed": 1e-6 * need(found, "latch_typed_uv") / gain,
        "latch_gm_id": need(found, "latch_gm_id"),
        "latch_vx": need(found, "latch_vx_v"),
        "latch_cx": 1e-15 * need(found, "latch_cx_ff"),
    }


# Sampler

def sampler_deck(env):
    """Lag of every sampled plate behind the 500 ohm source at each tracking level, from the AC phase."""
    vdd = env["vdd"]
    mid_trims = {trim_name(msb, trim_mid(msb).bit_length() - 1) for msb in MSBS}
    lines = ["* model bench: tracking delay against input level", *supplies(env)]
    vref = env["vref"]
    lines += [f"vips vinps 0 dc {TRACK_LEVELS[0]} ac 1", f"vins vinns 0 dc {vref - TRACK_LEVELS[0]} ac -1",
              f"rip vinps VINP {SOURCE_OHMS}", f"rin vinns VINN {SOURCE_OHMS}",
              f"vtps TPS 0 {vdd}", f"vtpsl TPSL 0 {vdd}", f"vsmp SMP 0 {vdd}", "vclk CMPCLK 0 0",
              f"vhi GHI 0 {vdd}", "vlo GLO 0 0"]
    enables = []
    for side in SIDES:
        enables += ["GHI" if trim_name(msb, bit) in mid_trims else "GLO"
                    for msb in MSBS for bit in range(trim_max(msb).bit_length())]
    # tracking: a sampled plate's driver is off, H and the disabled trims are held at ground
    up, down = [], []
    for side in SIDES:
        for name in NAMES:
            sampled = name != "H" and (not name.startswith("R") or name in mid_trims)
            up.append("GHI")
            down.append("GLO" if sampled else "GHI")
    half = len(NAMES)
    gates = up[:half] + down[:half] + up[half:] + down[half:]
    lines += [
        "xcdac TOPP TOPN LSBP LSBN " + " ".join(plates("P") + plates("N")) + " 0 cdac",
        "xsampler VINP VINN VCMT TPS TPSL SMP " + " ".join(enables)
        + " TOPP TOPN LSBP LSBN " + " ".join(plates("P", False) + plates("N", False) + SAMPLER_LOADS)
        + " AVDD 0 sampler",
        "xrefdrv AREF AVDD 0 " + " ".join(gates) + " " + " ".join(plates("P") + plates("N")) + " refdrv",
        "xcomparator TOPP TOPN CMPCLK CMPP CMPN IB AVDD 0 comparator",
        "xbias IBIAS AREF VCMT IB TPS TPSL AVDD 0 bias",
        "ccmpp CMPP 0 5f",
        "ccmpn CMPN 0 5f",
        *wire_lines(),
        ".control",
        "set num_threads=1",
        f"let omega = {2 * math.pi * AC_HZ}",
    ]
    sampled = {side: [f"{side}{name}" for name in NAMES if name != "H" and
                      (not name.startswith("R") or name in mid_trims)] for side in SIDES}
    for index, level in enumerate(TRACK_LEVELS):
        lines += [f"alter vips dc = {level}", f"alter vins dc = {vref - level:.6f}",
                  f"ac lin 1 {AC_HZ} {AC_HZ}"]
        for side, source in (("P", "vinps"), ("N", "vinns")):
            for node in sampled[side]:
                lines += [f"let lag = imag(v({source})/v({tag(node)}))/omega",
                          f'echo "lag_{index}_{tag(node)} = $&lag"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sampled


def tracking(env, text, sampled, weights):
    """Lag of each side's sampled charge at each level: the plates' lags weighted by their transfers."""
    found = values(text)
    table = {side: [] for side in SIDES}
    for index, level in enumerate(TRACK_LEVELS):
        for side in SIDES:
            total = lag = 0.0
            for node in sampled[side]:
                weight = weights[side][NAMES.index(node[1:])]
                total += weight
                lag += weight * need(found, f"lag_{index}_{tag(node)}")
            side_level = level if side == "P" else env["vref"] - level
            table[side].append((side_level, 1e9 * lag / total))
    for side in SIDES:
        table[side].sort()
        if min(tau for _, tau in table[side]) <= 0:
            raise BenchError(f"side {side} leads its input at some level")
    return table


# Model run

def write_params(path, env, weights, comp, ktc, track, vcmt):
    lines = [f"# model bench, corner {env['corner']}, seed {env['seed']}",
             f"vref {env['vref']}",
             f"vcm {vcmt:.6f}",
             f"offset {comp['offset']:.6e}",
             f"noise {comp['noise']:.6e}",
             f"ktc {ktc:.6e}",
             f"memory {comp['memory']:.6e}",
             f"delay {comp['delay']:.4f}",
             f"vcmt_dev {VCMT_DEV_V}"]
    for side in SIDES:
        key = "hp" if side == "P" else "hn"
        lines += [f"{key} {index} {weight:.9e}" for index, weight in enumerate(weights[side])]
    for side in SIDES:
        key = "roncp" if side == "P" else "roncn"
        lines += [f"{key} {level:.4f} {tau:.5f}" for level, tau in track[side]]
    path.write_text("\n".join(lines) + "\n")


WORD = re.compile(r"^word ([pn]) (\d) err = (-?\d+(?:,-?\d+)*) trim = (\d+)$", re.MULTILINE)
REREAD = re.compile(r"^reread ([pn]) (\d) err = (-?\d+(?:,-?\d+)*)$", re.MULTILINE)
OFFSET_CODE = re.compile(r"^offset_code = (\d+)$", re.MULTILINE)


def sine_cycles(points):
    """Periods of the tone nearest the plan's 248.9 kHz, odd, so that a power-of-two record is coherent."""
    cycles = round(points * TONE_HZ / SAMPLE_HZ)
    return cycles if cycles % 2 else cycles - 1


def build_model(work, simulator):
    """Compiles sar_logic, the model and the bench's top, and returns the command that runs them."""
    sources = [str(ROOT / "benches" / "tester.sv"), *map(str, RTL),
               str(ROOT / "model" / "ciel_probe_model.sv"),
               str(ROOT / "benches" / "model_top.sv")]
    if simulator == "icarus":
        image = work / "model_top.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
        return ["vvp", "-n", str(image)]
    build = work / "verilator"
    with open(work / "verilator.log", "w") as log:
        subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                        "--top-module", "model_top", "-j", "1", "--Mdir", str(build), "-o", "model_top",
                        *sources], cwd=work, stdout=log, stderr=subprocess.STDOUT, check=True)
    return [str(build / "model_top")]


def run_model(env, work, params, ramp_hits, sine_points, simulator):
    command = build_model(work, simulator)
    log_path = work / "model_top.log"
    with open(log_path, "w") as log:
        result = subprocess.run([*command, f"+model_params={params.name}",
                                 f"+model_seed={env['seed']}", f"+vref={env['vref']}",
                                 f"+ramp_hits={ramp_hits}", f"+ramp_margin={RAMP_MARGIN_LSB}", f"+sine_points={sine_points}",
                                 f"+sine_cycles={sine_cycles(sine_points)}", "+ramp_file=ramp.codes",
                                 "+sine_file=sine.codes"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "model_top: done" not in text:
        raise BenchError(f"the model run failed (exit {result.returncode}), see {log_path.name}")
    for line in text.splitlines():
        if re.search(r"(?i)error|fatal|warning", line):
            raise BenchError(f"model run: {line.strip()}")
    words = [(side.upper(), int(msb), [int(e) for e in errs.split(",")], int(trim))
             for side, msb, errs, trim in WORD.findall(text)]
    measure.check_tester_words([{"side": side, "msb": msb, "errs": errs, "trim": trim}
                                for side, msb, errs, trim in words])
    rereads = [(side.upper(), int(msb), [int(e) for e in errs.split(",")])
               for side, msb, errs in REREAD.findall(text)]
    if [(side, msb, len(errs)) for side, msb, errs in rereads] != [(side, msb, len(errs))
                                                                  for side, msb, errs, _ in words]:
        raise BenchError("the words read again after trim do not match the words that trimmed")
    offset = OFFSET_CODE.findall(text)
    if len(offset) != 1:
        raise BenchError("no offset before trim in the model run")
    return words, rereads, int(offset[0]) - measure.MID_CODE


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def block_parameters(env, work):
    """Block simulations at this corner and sample, and the model's parameter file written from them."""
    array_text = run_ngspice(work / "array.spice", array_deck(env))
    weights, scales, ktc, top_capacitance = transfers(env, array_text)
    comp = comparator(env, work)
    deck, sampled = sampler_deck(env)
    track = tracking(env, run_ngspice(work / "sampler.spice", deck), sampled, weights)
    vcmt = vcmt_level(env, work)
    params = work / "model.params"
    write_params(params, env, weights, comp, ktc, track, vcmt)
    return params, weights, scales, ktc, top_capacitance, comp, track, vcmt


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-hits", type=int, default=20, help="conversions a code on the ramp")
    parser.add_argument("--sine-points", type=int, default=4096)
    parser.add_argument("--simulator", choices=["icarus", "verilator"], default="icarus",
                        help="Verilator gives the same codes in a small part of the time")
    args = parser.parse_args(argv)
    if args.ramp_hits < 1 or args.sine_points < 64 or args.sine_points & (args.sine_points - 1):
        raise BenchError("--ramp-hits must be positive and --sine-points a power of two of at least 64")

    env = environment()
    work = env["dir"]

    params, weights, scales, ktc, top_capacitance, comp, track, vcmt = block_parameters(env, work)
    blocks_cpu = cpu_seconds()
    words, rereads, offset_before = run_model(env, work, params, args.ramp_hits, args.sine_points,
                                              args.simulator)

    ramp, _ = linearity.read_codes(work / "ramp.codes")
    lin = linearity.summary(linearity.histogram_linearity(ramp))
    sine, keys = linearity.read_codes(work / "sine.codes")
    spec = spectrum.sine_figures(sine, int(keys["cycles"]))
    cpu = cpu_seconds()

    print(f"dnl_lsb = {lin['dnl_lsb']:.4f}")
    print(f"inl_lsb = {lin['inl_lsb']:.4f}")
    print(f"missing_codes = {lin['missing_codes']}")
    print(f"sndr_db = {spec['sndr_db']:.3f}")
    print(f"sfdr_db = {spec['sfdr_db']:.3f}")
    print(f"thd_db = {spec['thd_db']:.3f}")
    print(f"offset_before_trim_lsb = {offset_before}")
    for side, msb, errs, trim in words:
        print(f"err_{side.lower()}{msb}_lsb = {sum(errs) / len(errs) / 8:.4f}")
        print(f"trim_{side.lower()}{msb} = {trim}")
    trims = {side: [trim for s, _, _, trim in words if s == side] for side in SIDES}
    named = {side: dict(zip(NAMES, weights[side])) for side in SIDES}
    # one LSB of input moves TOPP - TOPN by the mean of the two sides' sampled transfers
    step = measure.lsb_volts(env["vref"]) * (measure.full_weight(named, trims, "P")
                                              + measure.full_weight(named, trims, "N")) / 2
    print(f"offset_mv = {comp['offset'] * 1e3:.4f}")
    print(f"noise_mv = {comp['noise'] * 1e3:.4f}")
    print(f"latch_noise_mv = {comp['latch'] * 1e3:.4f}")
    print(f"latch_typed_mv = {comp['latch_typed'] * 1e3:.4f}")
    print(f"ktc_mv = {ktc * 1e3:.4f}")
    print(f"memory_mv = {comp['memory'] * 1e3:.5f}")
    print(f"delay_ns = {comp['delay']:.4f}")
    print(f"noise_lsb = {comp['noise'] / step:.4f}")
    print(f"offset_lsb = {comp['offset'] / step:.4f}")
    for side in SIDES:
        for msb in MSBS:
            print(f"weight_err_{side.lower()}{msb}_lsb = {measure.weight_error_lsb(named, trims, side, msb):.4f}")
    for side in SIDES:
        taus = [tau for _, tau in track[side]]
        print(f"ronc_{side.lower()}_spread_ns = {max(taus) - min(taus):.4f}")
    residuals = [measure.trim_residual_lsb(errs, msb, trim)
                 for (_, msb, errs), (_, _, _, trim) in zip(rereads, words)]
    print(f"reread_residual_lsb = {max(abs(r) for r in residuals):.4f}")
    print(f"cpu_seconds = {cpu:.1f}")

    print(f"# the tester read {len(words[0][2])} words on each MSB")
    for (side, msb, errs), residual in zip(rereads, residuals):
        print(f"# read again after trim {side}{msb}: {', '.join(map(str, errs))}, residual {residual:+.3f} LSB")
    for side, msb, _, trim in words:
        if trim in (0, trim_max(msb)):
            print(f"# trim at an end code: {side}{msb} = {trim}")
    print(f"# worst DNL at code {lin['dnl_code']}, worst INL at the transition into code {lin['inl_code']}, "
          f"{lin['hits_per_code']:.1f} hits a code")
    print(f"# latch estimate from the comparator's transient: gm/Id {comp['latch_gm_id']:.2f}, Vx "
          f"{comp['latch_vx']:.3f} V, Cx {comp['latch_cx'] * 1e15:.1f} fF, against gm/Id 5, Vx 0.5 V and Cx 20 fF typed")
    print(f"# VCMT {vcmt:.4f} V from the bias block's operating point; vcmt_dev is a stated {VCMT_DEV_V * 1e3:.0f} mV "
          f"step, not simulated")
    print(f"# top plates {top_capacitance * 1e12:.3f} pF a side from the AC impedance; reciprocity scale "
          f"P {scales['P']:.5f}, N {scales['N']:.5f}; preamplifier gain {comp['gain']:.2f}")
    if comp["overdrive"] > SMALL_V:
        print(f"# comparator decisions and memory taken at {comp['overdrive'] * 1e3:.1f} mV around the flip "
              f"point, because 1.2 mV did not decide")
    print(f"# cpu {blocks_cpu:.1f} s in the block simulations, {cpu - blocks_cpu:.1f} s in the model run "
          f"({args.simulator})")
    print(f"# tone at {spec['amplitude_dbfs']:.2f} dBFS, {keys['cycles']} cycles in {len(sine)} points")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, linearity.RecordError, subprocess.SubprocessError,
            OSError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
