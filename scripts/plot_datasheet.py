"""Draw the datasheet's curves as small PNGs from the logs of named signoff runs.

Usage:
  python3 scripts/plot_datasheet.py comp OUT.png RUN_LOG...      comp_sweep logs, one a corner
  python3 scripts/plot_datasheet.py ronc OUT.png RUN_LOG...      sampler logs, one a corner
  python3 scripts/plot_datasheet.py linearity OUT.png RAMP_CODES  ramp.codes of a model bench run
  python3 scripts/plot_datasheet.py spectrum OUT.png SINE_CODES   sine.codes of a model bench run
  python3 scripts/plot_datasheet.py all OUT_DIR RUN_DIR SWEEP_DIR...
      every curve of the datasheet: the model runs and sampler logs of a `signoff run` folder
      (build/signoff/ciel_probe), the worst DNL among its model runs and the worst SNDR among those
      without mismatch, and the
      comp_sweep logs under the `signoff sim` folders given
A log without its table, or a record that cannot be read, stops the script with a message.
"""

import pathlib
import re
import sys

import matplotlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import linearity as linearity_record  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def corner_of(log):
    """The corner is the run folder's name: .../spec/BENCH/CORNER/run.log"""
    return pathlib.Path(log).parent.name


def printed_table(log, columns):
    """Rows of an ngspice `print` table whose header holds exactly these columns, after Index."""
    text = pathlib.Path(log).read_text(errors="replace")
    header = re.compile(r"^Index\s+" + r"\s+".join(columns) + r"\s*$", re.MULTILINE)
    match = header.search(text)
    if match is None:
        raise PlotError(f"{log}: no table of {' '.join(columns)}")
    rows = []
    for line in text[match.end():].splitlines():
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            if rows:
                break
            continue
        if not fields[0].isdigit():
            break
        if len(fields) != len(columns) + 1:
            raise PlotError(f"{log}: garbled row '{line}'")
        rows.append([float(value) for value in fields[1:]])
    if not rows:
        raise PlotError(f"{log}: empty table of {' '.join(columns)}")
    return np.array(rows)


def comp(out, logs):
    figure, axes = plt.subplots(figsize=SIZE)
    for log in logs:
        table = printed_table(log, ["input_mv", "decision_ns"])
        axes.semilogx(table[:, 0], table[:, 1], marker="o", markersize=3, label=corner_of(log))
    axes.set_xlabel("input after a 0.9 V decision of the other sign (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out)


def ronc(out, logs):
    figure, axes = plt.subplots(figsize=SIZE)
    for log in logs:
        table = printed_table(log, ["levels", "ronc9_ns", "ronc0_ns", "settle9_ns"])
        line, = axes.plot(table[:, 0], table[:, 1], label=f"{corner_of(log)}, B9")
        axes.plot(table[:, 0], table[:, 2], linestyle="--", color=line.get_color(),
                  label=f"{corner_of(log)}, B0")
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("Ron C of the sampling switch (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def codes(path):
    try:
        return linearity_record.read_codes(path)
    except (OSError, linearity_record.RecordError) as error:
        raise PlotError(f"{path}: {error}") from None


def linearity(out, record):
    ramp, _ = codes(record)
    result = linearity_record.histogram_linearity(ramp)
    code = np.arange(len(result["dnl"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(code, result["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(code, result["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, out)


def spectrum(out, record):
    sine, keys = codes(record)
    samples = np.asarray(sine, dtype=float)
    points = len(samples)
    window = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    full_scale = (points * 512.0 / 2.0) ** 2
    window[0] = np.nan
    frequency = np.arange(len(window)) * 500e3 / points
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, 10.0 * np.log10(window / full_scale), linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.grid(True, alpha=0.3)
    save(figure, out)


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def figure_of(log, name):
    found = dict(FIGURE.findall(pathlib.Path(log).read_text(errors="replace")))
    if name not in found:
        raise PlotError(f"{log}: no {name}")
    return float(found[name])


def every_curve(out_dir, run_dir, sweep_dirs):
    out_dir, run_dir = pathlib.Path(out_dir), pathlib.Path(run_dir)
    model_logs = sorted((run_dir / "spec" / "model").glob("*/command.log"))
    if not model_logs:
        raise PlotError(f"{run_dir}: no model runs")
    worst_dnl = max(model_logs, key=lambda log: figure_of(log, "dnl_lsb"))
    # model_sndr is judged without mismatch, at the corners alone
    corner_logs = [log for log in model_logs if "_sample_" not in log.parent.name]
    if not corner_logs:
        raise PlotError(f"{run_dir}: no model run without mismatch")
    worst_sndr = min(corner_logs, key=lambda log: figure_of(log, "sndr_db"))
    linearity(out_dir / "model_linearity.png", worst_dnl.parent / "ramp.codes")
    spectrum(out_dir / "model_spectrum.png", worst_sndr.parent / "sine.codes")
    sampler_logs = [run_dir / "spec" / "sampler" / corner / "run.log" for corner in ("tt", "ss_cold", "ff_hot")]
    ronc(out_dir / "sampler_ronc.png", sampler_logs)
    sweep_logs = [log for folder in sweep_dirs for log in sorted(pathlib.Path(folder).glob("spec/comp_sweep/*/run.log"))]
    if not sweep_logs:
        raise PlotError("no comp_sweep logs")
    comp(out_dir / "comp_decision.png", sweep_logs)
    print(f"DNL and INL from {worst_dnl.parent.name} (dnl_lsb {figure_of(worst_dnl, 'dnl_lsb')})")
    print(f"spectrum from {worst_sndr.parent.name} (sndr_db {figure_of(worst_sndr, 'sndr_db')})")


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        raise PlotError(__doc__)
    kind, out, inputs = argv[0], argv[1], argv[2:]
    if kind == "comp":
        comp(out, inputs)
    elif kind == "ronc":
        ronc(out, inputs)
    elif kind == "all" and len(inputs) >= 2:
        every_curve(out, inputs[0], inputs[1:])
    elif kind == "linearity" and len(inputs) == 1:
        linearity(out, inputs[0])
    elif kind == "spectrum" and len(inputs) == 1:
        spectrum(out, inputs[0])
    else:
        raise PlotError(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(str(error))
