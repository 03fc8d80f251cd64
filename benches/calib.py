"""calib bench: test-mode trim and DC conversions of the whole converter on transistors."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from elements import NAMES, SIDES, gates, logic_outputs, plates, trim_enables  # noqa: E402
from gen_adc_core import SAMPLER_LOADS, WIRES  # noqa: E402
from rtl_sources import SIMULATION as RTL  # noqa: E402

CYCLE_NS = 125.0
MEAS_CYCLE = 330   # the conversion before trim and the ten words end near cycle 324
WORD_CYCLES = 30   # a test word with the tester's four-phase handshake takes 30 cycles
TESTED_MSBS = 10
CONVERSIONS = 7
INPUTS = [0.0, 0.22, -0.22, 0.66, -0.66, 1.1, -1.1]
INPUT_CM = 0.6
SOURCE_OHMS = 500
IBIAS_AMPS = 7e-6
# B9's step leaves a settling tail on the top plates that T, the next element, read as 4% of its own weight
# with 40 ns slots; at 80 ns T agrees with B0 to 0.2%
STEP_SLOT_NS = 80.0
# A small step keeps the top plates near VCMT, where the test mode and every decision take place; a full
# VREF step moves TOPP by 0.47 V and reads the comparator's input capacitance far from its working point.
STEP_VOLTS = 0.1
SLOT_CYCLES = 16
# The restart's release passes two flops and the first load of the trims restarts tracking once, so the
# conversions' slots start 8 cycles after the restart, and the inputs follow them
FIRST_SLOT_CYCLES = 8
# The converter's own time step may grow to 5 ns between clock edges. A 1 ns cap took 1.4 times as long,
# and flipped only a test word that sat on a tie between two counts.
MAX_STEP_NS = 5


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is unset") from None


def run_ngspice(deck_path, log_path, timeout_s):
    with open(log_path, "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    text = pathlib.Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck_path.name} failed: exit {result.returncode}")
    measure.check_simulation_log(text, deck_path.name)
    return text


def wire_lines():
    return "\n".join(f"cw_{name} {node} 0 {value}" for name, node, value in WIRES)


# Charge-sharing reference

def charge_sharing_deck(env):
    """The array with its top-plate loads; each bottom plate is stepped from a source in turn."""
    vref, vdd = env["vref"], env["vdd"]
    lines = [
        "* ciel-probe calib bench, element weights from DC charge sharing",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".options reltol=1e-6 vntol=1e-9",
        f"vdd AVDD 0 {vdd}",
        f"vref AREF 0 {vref}",
        f"ibias IBIAS 0 {IBIAS_AMPS}",
        f"vinp VINP 0 {INPUT_CM}",
        f"vinn VINN 0 {INPUT_CM}",
        f"vtps TPS 0 PWL(0 {vdd} 200n {vdd} 201n 0)",
        f"vtpsl TPSL 0 PWL(0 {vdd} 200n {vdd} 201n 0)",
        "vsmp SMP 0 0",
        "vclk CMPCLK 0 0",
    ]
    lines += [f"v{name.lower()} {name} 0 0" for name in trim_enables("P") + trim_enables("N")]
    order = [(side, name) for side in SIDES for name in NAMES]
    measures = []
    for index, (side, name) in enumerate(order):
        start = 400.0 + index * STEP_SLOT_NS
        node = f"{side}{name}"
        # centred on the reset level, so that the top plate's nonlinear load cancels to first order
        low, high = -STEP_VOLTS / 2, STEP_VOLTS / 2
        lines.append(f"v_{node.lower()} {node} 0 PWL(0 0 {start - 15}n 0 {start - 14}n {low} {start}n {low} "
                     f"{start + 1}n {high} {start + 20}n {high} {start + 21}n 0)")
        tag = f"{side.lower()}_{name.lower()}"
        measures.append(f"meas tran before_{tag} find vdiff at={start - 1}n")
        measures.append(f"meas tran after_{tag} find vdiff at={start + 18}n")
    stop = 400.0 + len(order) * STEP_SLOT_NS
    lines += [
        "xcdac TOPP TOPN LSBP LSBN " + " ".join(plates("P") + plates("N")) + " 0 cdac",
        "xsampler VINP VINN VCMT TPS TPSL SMP " + " ".join(trim_enables("P") + trim_enables("N"))
        + " TOPP TOPN LSBP LSBN " + " ".join(plates("P", False) + plates("N", False) + SAMPLER_LOADS)
        + " AVDD 0 sampler",
        "xcomparator TOPP TOPN CMPCLK CMPP CMPN IB AVDD 0 comparator",
        "xbias IBIAS AREF VCMT IB TPS TPSL AVDD 0 bias",
        "ccmpp CMPP 0 5f",
        "ccmpn CMPN 0 5f",
        wire_lines(),
        ".control",
        "set num_threads=1",
        f"tran 0.5n {stop}n",
        "let vdiff = v(TOPP) - v(TOPN)",
        "meas tran vcmt_settled find v(VCMT) at=199n",
        "meas tran vdd_rest find i(vdd) at=150n",
        "meas tran vref_rest find i(vref) at=150n",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Whole converter

def measurement_cycle(words):
    """Cycle at which the conversions restart, after the words that the tester reads."""
    return MEAS_CYCLE + (words - 1) * TESTED_MSBS * WORD_CYCLES


def input_pwl(polarity, meas_cycle):
    """Differential DC inputs, changed halfway through the conversion before the one that samples them."""
    points = [(0.0, INPUT_CM)]
    start = (meas_cycle + FIRST_SLOT_CYCLES) * CYCLE_NS
    for n, volts in enumerate(INPUTS):
        change = start + (n - 0.5) * SLOT_CYCLES * CYCLE_NS
        level = INPUT_CM + polarity * volts / 2
        points.append((change, points[-1][1]))
        points.append((change + 5.0, level))
    return "PWL(" + " ".join(f"{t:.1f}n {v:.6f}" for t, v in points) + ")"


def bridges(digital, analog, width=50):
    """dac_bridge instances of at most 50 bits, because ngspice cannot parse a much longer line."""
    lines = []
    for first in range(0, len(digital), width):
        ins = " ".join(digital[first:first + width])
        outs = " ".join(analog[first:first + width])
        lines.append(f"aout{first} [{ins}] [{outs}] dac_out")
    return lines


def converter_deck(env, vvp, meas_cycle):
    vdd, vref = env["vdd"], env["vref"]
    outputs = logic_outputs()
    digital = [f"d_{name.lower()}" for name in outputs]
    stop = (meas_cycle + FIRST_SLOT_CYCLES + (CONVERSIONS + 0.5) * SLOT_CYCLES) * CYCLE_NS
    lines = [
        "* ciel-probe calib bench, whole converter with sar_logic in d_cosim",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'adc_core.spice'}",
        ".options reltol=1e-4",
        "",
        "* supplies, reference, bias and input through real source impedances",
        f"vdd vdd_source 0 {vdd}",
        "rdd vdd_source AVDD 0.5",
        f"vref vref_source 0 {vref}",
        "rref vref_source AREF 2",
        f"ibias IBIAS 0 {IBIAS_AMPS}",
        "rbias IBIAS 0 1meg",
        f"vinp vinp_source 0 {input_pwl(+1, meas_cycle)}",
        f"rinp vinp_source VINP {SOURCE_OHMS}",
        f"vinn vinn_source 0 {input_pwl(-1, meas_cycle)}",
        f"rinn vinn_source VINN {SOURCE_OHMS}",
        "",
        "* 8 MHz clock with 1 ns edges",
        f"vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n {CYCLE_NS / 2 - 1}n {CYCLE_NS}n)",
        "rclk clk_source CLK 100",
        "cclk CLK 0 5f",
        "",
        "* logic input load on the comparator outputs",
        "ccmpp CMPP 0 5f",
        "ccmpn CMPN 0 5f",
        "",
        "* sar_logic and its tester in Icarus",
        f".model adc_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})",
        f".model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=0)",
        "aclk [CLK CMPP] [d_clk d_cmp] adc_in",
        "alogic [d_clk d_cmp] [" + " ".join(digital) + "] logic",
        *bridges(digital, outputs),
        "",
        "xcore VINP VINN AREF IBIAS AVDD 0 TPS TPSL CMPCLK SMP "
        + " ".join(trim_enables("P") + trim_enables("N"))
        + " " + " ".join(gates("U", "P") + gates("D", "P") + gates("U", "N") + gates("D", "N"))
        + " CMPP CMPN adc_core",
        "",
        "* start from the reset state, as long after power-up",
        ".ic v(xcore.topp)=0.5 v(xcore.topn)=0.5 v(xcore.lsbp)=0.5 v(xcore.lsbn)=0.5 v(xcore.vcmt)=0.5",
        "",
        ".control",
        "set num_threads=1",
        # ngspice cuts trtol from 7 to 1 when XSPICE devices are present; the default keeps every word and
        # code of the 1 ns-step run and takes 0.55 of its time
        "set xtrtol=7",
        "save i(vdd) i(vref) v(xcore.vcmt)",
        f"tran 1n {stop:.1f}n 0 {MAX_STEP_NS}n",
        "let supply = -i(vdd) - i(vref)",
        "let supply_vref = -i(vref)",
        "wrdata waveforms.txt supply v(xcore.vcmt) supply_vref",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_schedule(codes, before, meas_cycle):
    """Every code must come from a sample taken after its input settled and before the next change."""
    if [c["n"] for c in codes] != list(range(CONVERSIONS)):
        raise BenchError(f"expected {CONVERSIONS} codes, got {[c['n'] for c in codes]}")
    start = (meas_cycle + FIRST_SLOT_CYCLES) * CYCLE_NS
    if before["t_sample_ns"] >= start - 0.5 * SLOT_CYCLES * CYCLE_NS:
        raise BenchError("the conversion before trim sampled after the input left 0 V")
    for code in codes:
        sample = code["t_sample_ns"]
        settled = start + (code["n"] - 0.5) * SLOT_CYCLES * CYCLE_NS + 300.0
        next_change = start + (code["n"] + 0.5) * SLOT_CYCLES * CYCLE_NS
        if not settled <= sample < next_change:
            raise BenchError(f"conversion {code['n']} sampled at {sample:.0f} ns, outside its input")


def run_converter(env, work, words=1):
    """The tester's trim and the DC conversions on transistors, with the records checked."""
    vvp = work / "calib_top.vvp"
    meas_cycle = measurement_cycle(words)
    sources = [ROOT / "benches" / "tester.sv", *RTL,
               ROOT / "benches" / "calib_top.sv"]
    subprocess.run(["iverilog", "-g2012", f"-Pcalib_top.MEAS_CYCLE={meas_cycle}",
                    f"-Pcalib_top.CODES={CONVERSIONS}", f"-Pcalib_top.WORDS={words}", "-o", str(vvp)]
                   + [str(s) for s in sources], check=True)
    deck = work / "converter.spice"
    deck.write_text(converter_deck(env, vvp.name, meas_cycle))
    text = run_ngspice(deck, work / "converter.log", timeout_s=3600 * words)
    records = measure.parse_records(text)
    check_schedule(records["codes"], records["before"], meas_cycle)
    if any(len(word["errs"]) != words for word in records["words"]):
        raise BenchError(f"the tester did not read {words} words on every MSB")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--words", type=int, default=1,
                        help="test words read on each MSB; the production tester reads four")
    args = parser.parse_args(argv)
    if args.words < 1:
        raise BenchError("--words must be positive")

    env = environment()
    work = env["dir"]

    cs_deck = work / "charge_sharing.spice"
    cs_deck.write_text(charge_sharing_deck(env))
    cs_text = run_ngspice(cs_deck, work / "charge_sharing.log", timeout_s=1200)
    weights = measure.parse_steps(cs_text, vstep=STEP_VOLTS)
    vdd_rest = -measure.parse_named(cs_text, "vdd_rest")
    vref_rest = -measure.parse_named(cs_text, "vref_rest")

    records = run_converter(env, work, args.words)
    trims = records["trims"]
    cpu_minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60

    test_error, worst_word = measure.testmode_error(records["words"], weights, trims)
    pairs = [(volts, code["code"]) for volts, code in zip(INPUTS, records["codes"])]
    dc_error, offset, errors = measure.dc_code_error(pairs, env["vref"])

    # supply over seven whole slots from the first sampling instant after the restart
    rows = measure.read_columns(work / "waveforms.txt", 3)
    times = [row[0] for row in rows]
    window_start = records["codes"][0]["t_sample_ns"] * 1e-9
    window_stop = window_start + CONVERSIONS * SLOT_CYCLES * CYCLE_NS * 1e-9
    supply = measure.average_current(times, [row[1] for row in rows], window_start, window_stop)
    supply_vref = measure.average_current(times, [row[5] for row in rows], window_start, window_stop)

    # VCMT at every sampling instant after boot, test frames and conversions both
    # The settled level is taken from this deck, at the end of the boot's tracking with the leg on. The
    # charge-sharing deck holds other blocks in another order, so under mismatch its devices draw other
    # values and its VCMT belongs to another part. VCMT is still 0.1 to 0.6 mV from the leg's level at
    # that instant, so the level is extrapolated from three points half a cycle apart.
    instants = [t_ns * 1e-9 for t_ns in records["samples"]]
    vcmt = [row[3] for row in rows]
    vcmt_settled = measure.settled_level(times, vcmt, instants[0], 0.5 * CYCLE_NS * 1e-9)
    vcmt_dev, vcmt_where = measure.largest_deviation(times, vcmt, instants[1:], vcmt_settled)

    print(f"dc_err_lsb = {dc_error:.4f}")
    print(f"testmode_err_lsb = {test_error:.4f}")
    print(f"analog_ua = {(supply + IBIAS_AMPS) * 1e6:.3f}")
    print(f"offset_lsb = {offset}")
    print(f"offset_before_trim_lsb = {records['before']['code'] - measure.MID_CODE}")
    print(f"vcmt_dev_mv = {vcmt_dev * 1e3:.3f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    for word in records["words"]:
        tag = f"{word['side'].lower()}{word['msb']}"
        truth = measure.weight_error_lsb(weights, trims, word["side"], word["msb"])
        print(f"err_{tag}_lsb = {word['err'] / 8:.4f}")
        print(f"weight_err_{tag}_lsb = {truth:.4f}")
        print(f"trim_{tag} = {word['trim']}")
    if args.words > 1:
        spread = max(max(word["errs"]) - min(word["errs"]) for word in records["words"])
        print(f"word_spread_counts = {spread}")
        for word in records["words"]:
            print(f"# words {word['side']}{word['msb']}: {', '.join(str(e) for e in word['errs'])}")
    for volts, code, error in zip(INPUTS[1:], [c["code"] for c in records["codes"][1:]], errors):
        print(f"# input {volts:+.2f} V: code {code}, error {error:+.3f} LSB")
    print(f"# worst test word: side {worst_word[0]}, MSB {worst_word[1]}")
    print(f"# supply over the conversions: {(supply - supply_vref) * 1e6:.3f} uA from VDD, "
          f"{supply_vref * 1e6:.3f} uA from VREF, {IBIAS_AMPS * 1e6:.0f} uA of IBIAS")
    print(f"# at rest in a reset: {vdd_rest * 1e6:.3f} uA from VDD (the bias diode's IBIAS and the "
          f"preamplifier's tail), {vref_rest * 1e6:.3f} uA from VREF (VCMT leg and string)")
    print(f"# VCMT settled at {vcmt_settled:.5f} V (at the end of the boot's tracking), worst at "
          f"{vcmt_where * 1e9:.0f} ns of the {len(instants) - 1} sampling instants after it")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, subprocess.SubprocessError, OSError) as failure:
        print(f"calib failed: {failure}", file=sys.stderr)
        sys.exit(1)
