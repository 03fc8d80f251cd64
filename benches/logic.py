"""logic bench: sar_logic against the real-number model with planted parameters, and its reset test."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rtl_sources import SIMULATION as RTL  # noqa: E402

MODEL = ROOT / "model" / "ciel_probe_model.sv"
TOP = ROOT / "benches" / "logic_top.sv"
TESTER = ROOT / "benches" / "tester.sv"
RESET = ROOT / "benches" / "logic_reset.sv"
CASES = ROOT / "tests" / "cases"

# parameter file, case script
RUNS = [
    ("ideal", "levels"),
    ("bias", "tester"),
    ("signs", "tester"),
    ("range_ends", "tester"),
    ("off_grid", "tester"),
    ("clamp", "tester"),
    ("trim_zero", "fixed"),
    ("trim_top", "fixed"),
    ("trim_mixed", "fixed"),
    ("trim_mixed", "sequence"),
    ("signs", "handshake"),
    ("bias", "trims"),
    ("saturate", "saturate"),
]

# Safety net only: a whole case takes about a second
TIMEOUT_S = 300

CASE_RESULT = re.compile(r"^logic_top: case (\S+) checks (\d+) failures (\d+) codes (\d+) words (\d+)$", re.M)
RESET_RESULT = re.compile(r"^logic_reset: checks (\d+) unknown_outputs (\d+) codes (\d+) words (\d+)$", re.M)
FAIL_LINE = re.compile(r"^FAIL \S+: .*$", re.M)
LATENCY_LINE = re.compile(r"^latency (.+): count (\d+) low (\S+) high (\S+)$", re.M)
PERIOD_NS = 125.0


class BenchError(Exception):
    pass


def compile_image(image, sources, log):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {image.name}:\n{result.stdout}{result.stderr}")


def simulate(image, arguments, log, work):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=work, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp {' '.join(arguments)} failed with exit {result.returncode}:\n{text[-2000:]}")
    # the model and Icarus report their own errors and warnings this way
    for line in text.splitlines():
        if line.startswith(("ERROR", "WARNING", "FATAL")) or "ciel_probe_model:" in line:
            raise BenchError(f"vvp {' '.join(arguments)}: {line}")
    return text


def run_case(image, name, script, work):
    params = CASES / f"logic_{name}.params"
    if not params.is_file():
        raise BenchError(f"missing parameter file {params}")
    label = f"{name}.{script}"
    text = simulate(image, [f"+model_params={params}", f"+case={script}", f"+label={label}"],
                    work / f"logic_{label}.log", work)
    results = CASE_RESULT.findall(text)
    if len(results) != 1 or results[0][0] != label:
        raise BenchError(f"{label}: result line missing or garbled")
    checks, failures = int(results[0][1]), int(results[0][2])
    fails = FAIL_LINE.findall(text)
    if len(fails) != failures:
        raise BenchError(f"{label}: {failures} failures counted but {len(fails)} FAIL lines printed")
    latencies = [(name, int(count), float(low), float(high))
                 for name, count, low, high in LATENCY_LINE.findall(text)]
    return checks, fails, latencies


def merge_latencies(merged, latencies):
    for name, count, low, high in latencies:
        if name in merged:
            old_count, old_low, old_high = merged[name]
            merged[name] = (old_count + count, min(old_low, low), max(old_high, high))
        else:
            merged[name] = (count, low, high)


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        work = pathlib.Path(tempfile.mkdtemp(prefix="logic_"))
        print(f"# run folder {work}")

    top_image = work / "logic_top.vvp"
    reset_image = work / "logic_reset.vvp"
    compile_image(top_image, [TESTER, *RTL, MODEL, TOP], work / "iverilog_top.log")
    compile_image(reset_image, [*RTL, RESET], work / "iverilog_reset.log")

    checks = 0
    failures = []
    latencies = {}
    for name, script in RUNS:
        case_checks, case_failures, case_latencies = run_case(top_image, name, script, work)
        checks += case_checks
        failures += case_failures
        merge_latencies(latencies, case_latencies)

    text = simulate(reset_image, [], work / "logic_reset.log", work)
    results = RESET_RESULT.findall(text)
    if len(results) != 1:
        raise BenchError("reset test: result line missing or garbled")
    reset_checks, unknown_outputs, codes, words = map(int, results[0])
    if reset_checks == 0 or codes == 0 or words == 0 or "FAIL" in text:
        raise BenchError(f"reset test ran {reset_checks} checks over {codes} codes and {words} words")
    if checks == 0:
        raise BenchError("the self-checking bench ran no checks")

    for line in failures:
        print(line)
    for name, (count, low, high) in latencies.items():
        print(f"latency {name}: {low / PERIOD_NS:g} to {high / PERIOD_NS:g} cycles "
              f"({low:g} to {high:g} ns, {count} seen)")
    for line in re.findall(r"^UNKNOWN .*$", text, re.M):
        print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    print(f"reset_checks = {reset_checks}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as failure:
        print(f"logic failed: {failure}", file=sys.stderr)
        sys.exit(1)
