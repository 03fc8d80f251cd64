"""agree bench: calib's DC inputs on the transistors and on the real-number model, codes compared."""

import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import calib  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from elements import MSBS, SIDES  # noqa: E402


def transistor_codes(env, work):
    """calib's converter run alone: the tester trims the array, then the DC inputs are converted."""
    records = calib.run_converter(env, work)
    codes = [code["code"] for code in records["codes"]]
    trims = {(word["side"], word["msb"]): word["trim"] for word in records["words"]}
    return codes, trims


def model_codes(env, work):
    """The model with parameters from this run's block simulations, trimmed by its own test words."""
    params = model.block_parameters(env, work)[0]

    inputs = work / "dc.inputs"
    inputs.write_text("".join(f"{volts:.6f}\n" for volts in calib.INPUTS))
    command = model.build_model(work, "icarus")
    log_path = work / "model_top.log"
    with open(log_path, "w") as log:
        result = subprocess.run([*command, f"+model_params={params.name}", f"+model_seed={env['seed']}",
                                 f"+vref={env['vref']}", "+stage=dc", f"+dc_file={inputs.name}",
                                 "+dc_codes=dc.codes"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "model_top: done" not in text:
        raise model.BenchError(f"the model run failed (exit {result.returncode}), see {log_path.name}")
    codes = [int(line) for line in (work / "dc.codes").read_text().split()]
    if len(codes) != len(calib.INPUTS):
        raise model.BenchError(f"the model gave {len(codes)} DC codes for {len(calib.INPUTS)} inputs")
    trims = {}
    for side in SIDES:
        for msb in MSBS:
            key = f"trim_{side.lower()}{msb} = "
            found = [line[len(key):] for line in text.splitlines() if line.startswith(key)]
            if len(found) != 1:
                raise model.BenchError(f"the model run printed no single {key.strip(' =')}")
            trims[(side, msb)] = int(found[0])
    return codes, trims


def main():
    env = calib.environment()
    env.update(model.environment())
    work = env["dir"]

    transistor, transistor_trims = transistor_codes(env, work)
    modelled, model_trims = model_codes(env, work)

    difference = max(abs(a - b) for a, b in zip(transistor, modelled))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"code_diff_lsb = {difference}")
    print(f"cpu_minutes = {cpu:.2f}")
    for volts, a, b in zip(calib.INPUTS, transistor, modelled):
        print(f"# input {volts:+.2f} V: transistors {a}, model {b}")
    for side in SIDES:
        for msb in MSBS:
            print(f"# trim {side}{msb}: transistors {transistor_trims[(side, msb)]}, "
                  f"model {model_trims[(side, msb)]}")


if __name__ == "__main__":
    try:
        main()
    except (calib.BenchError, model.BenchError, measure.MeasureError, subprocess.SubprocessError,
            OSError, ValueError) as failure:
        print(f"agree failed: {failure}", file=sys.stderr)
        sys.exit(1)
