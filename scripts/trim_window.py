"""Trim window of the MSB capacitors: prints the margin table of the trim window note.

Run as `python3 scripts/trim_window.py`. The inputs below are typed in from the runs that the note names.
"""

import math

# Needed trim of each MSB in u once the lower MSBs are trimmed exactly, from calib's charge-sharing
# weights of the converter with the extracted array: P and N at tt, then ss_cold, then ff_hot
BIAS_U = {
    5: (0.84, 0.93, 0.87, 0.94, 0.83, 0.94),
    6: (1.83, 1.87, 1.87, 1.89, 1.85, 1.88),
    7: (3.81, 3.85, 3.85, 3.89, 3.85, 3.91),
    8: (7.71, 7.88, 7.78, 7.92, 7.82, 8.04),
    9: (15.35, 15.35, 15.41, 15.40, 15.63, 15.64),
}

# Crossed cap corners (area high with edge low, and the reverse) move e by this much beyond the
# measured corners, from a hand model of the LSB node
CROSSED_E = 0.0015

# Largest test error of a word against its charge-sharing truth, in LSB, over the sign-off run
TEST_ERROR_LSB = 0.1483

# Comparator noise in one word, in LSB rms: 0.09 LSB at 0.25 mV, scaled to the extracted comparator's
# largest .noise estimate of 0.232 mV (ff_hot, 125 C)
WORD_NOISE_LSB = 0.09 * 0.232 / 0.25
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
    word_noise_u = 2 * WORD_NOISE_LSB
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


if __name__ == "__main__":
    print(table())
