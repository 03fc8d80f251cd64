"""Trim window of the MSB capacitors: prints the margin table of the trim window note.

Run as `python3 scripts/trim_window.py`. The inputs below are typed in from the runs that the note names.
`python3 scripts/trim_window.py --biases RUN_DIR` prints BIAS_U from the charge-sharing logs of the calib
runs at tt, ss_cold and ff_hot in a `signoff run` folder (build/signoff/ciel_probe).
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from elements import trim_name  # noqa: E402

# Needed trim of each MSB in u once the lower MSBs are trimmed exactly, from calib's charge-sharing
# weights of the converter with the extracted array: P and N at tt, then ss_cold, then ff_hot
BIAS_U = {
    5: (0.80, 0.89, 0.78, 0.87, 0.82, 0.92),
    6: (1.76, 1.79, 1.70, 1.74, 1.82, 1.86),
    7: (3.66, 3.70, 3.53, 3.57, 3.80, 3.85),
    8: (7.41, 7.59, 7.13, 7.29, 7.72, 7.93),
    9: (14.75, 14.75, 14.12, 14.12, 15.41, 15.41),
}

# Crossed cap corners (area high with edge low, and the reverse) move e by this much beyond the
# measured corners, from a hand model of the LSB node
CROSSED_E = 0.0015

# Largest test error of a word against its charge-sharing truth, in LSB, over the sign-off run
TEST_ERROR_LSB = 0.153

# Comparator noise in one word, in LSB rms: 0.09 LSB at 0.25 mV, scaled to the extracted comparator's
# largest .noise estimate of 0.232 mV (ff_hot, 125 C). The tester sums four words on each MSB.
WORD_NOISE_LSB = 0.09 * 0.232 / 0.25
TESTER_WORDS = 4
NOISE_SIGMAS = 3

# Mismatch of the kit's MIM: sigma in percent times the square root of the area in um^2
MIM_SIGMA_PCT_UM = 0.47
UNIT_AREA_UM2 = 4.15 * 4.15
BRIDGE_UNITS = 5
LSB_NODE_UNITS = 150
LSB_ARRAY_UNITS = 32
MISMATCH_SIGMAS = 4

TRIM_STEP_U = 0.5
TRIM_RANGE_U = {5: 15.5, 6: 15.5, 7: 15.5, 8: 15.5, 9: 31.5}


def unit_sigma():
    return MIM_SIGMA_PCT_UM / 100 / math.sqrt(UNIT_AREA_UM2)


def mismatch_sigma_u(msb):
    """Sigma of MSB k's needed trim: its own units, the bridge and the LSB node it is scaled against."""
    units = 2 ** (msb - 5)
    weight_u = 32 * units
    own = weight_u * unit_sigma() / math.sqrt(units)
    bridge = weight_u * unit_sigma() / math.sqrt(BRIDGE_UNITS)
    node = weight_u * unit_sigma() / math.sqrt(LSB_NODE_UNITS)
    # only MSB 5 is compared with the bare LSB sub-array; the others see it through trimmed MSBs
    lsb_array = 32 * unit_sigma() / math.sqrt(LSB_ARRAY_UNITS) if msb == 5 else 0.0
    return math.sqrt(own ** 2 + bridge ** 2 + node ** 2 + lsb_array ** 2)


def window():
    rows = []
    residual_u = TRIM_STEP_U / 2 + 2 * TEST_ERROR_LSB
    word_noise_u = 2 * WORD_NOISE_LSB / math.sqrt(TESTER_WORDS)
    for msb in range(5, 10):
        tt = sum(BIAS_U[msb][:2]) / 2
        crossed = 32 * 2 ** (msb - 5) * CROSSED_E
        low = min(BIAS_U[msb]) - crossed
        high = max(BIAS_U[msb]) + crossed
        mismatch = MISMATCH_SIGMAS * mismatch_sigma_u(msb)
        inherited = (2 ** (msb - 5) - 1) * residual_u
        noise = NOISE_SIGMAS * word_noise_u * math.sqrt((4 ** (msb - 5) - 1) / 3 + 1)
        own = 2 * TEST_ERROR_LSB
        spread = mismatch + inherited + noise + own
        # the written code rounds to the nearest step, so it clamps only half a step past either end
        below = low - spread + TRIM_STEP_U / 2
        above = TRIM_RANGE_U[msb] - high - spread + TRIM_STEP_U / 2
        rows.append((msb, tt, low, high, mismatch, inherited, noise, own, below, above))
    return rows


def table():
    lines = [
        "| MSB | Bias at tt | Lowest bias | Highest bias | 4 sigma mismatch | Inherited residuals "
        "| 3 sigma noise | Own test error | Margin below | Margin above |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for msb, tt, low, high, mismatch, inherited, noise, own, below, above in window():
        lines.append(f"| {msb} | {tt:.2f} | {low:.2f} | {high:.2f} | {mismatch:.2f} | {inherited:.2f} "
                     f"| {noise:.2f} | {own:.2f} | {below:.2f} | {above:.2f} |")
    return "\n".join(lines)


def needed_trims(log):
    """Trim each MSB needs, in u, with every lower MSB trimmed exactly: 2^(k-5) times the LSB array less
    the bare MSB, over the mean unit of that MSB's trim bits 1 and up."""
    # only ratios of weights enter, so the size of calib's step cancels
    weights = measure.parse_steps(pathlib.Path(log).read_text(errors="replace"), vstep=1.0)
    needed = {}
    for side in ("P", "N"):
        side_weights = weights[side]
        lsb_array = sum(side_weights[f"B{i}"] for i in range(5)) + side_weights["T"]
        for msb in range(5, 10):
            bits = range(1, 6 if msb == 9 else 5)
            unit = sum(side_weights[trim_name(msb, j)] for j in bits) / sum(2 ** (j - 1) for j in bits)
            needed[(side, msb)] = (2 ** (msb - 5) * lsb_array - side_weights[f"B{msb}"]) / unit
    return needed


def print_biases(run_dir):
    runs = [pathlib.Path(run_dir) / "spec" / "calib" / corner / "charge_sharing.log"
            for corner in ("tt", "ss_cold", "ff_hot")]
    found = [needed_trims(log) for log in runs]
    print("BIAS_U = {")
    for msb in range(5, 10):
        values = ", ".join(f"{needed[(side, msb)]:.2f}" for needed in found for side in ("P", "N"))
        print(f"    {msb}: ({values}),")
    print("}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--biases":
        print_biases(sys.argv[2])
    elif len(sys.argv) == 1:
        print(table())
    else:
        sys.exit(__doc__)
