"""SNDR of a coherently sampled sine from a code record (see linearity.py for the record format).

The record names its tone by a '# cycles M' line, or --cycles gives it. No window is applied, so the
record must hold a whole number of periods with M and N coprime.
"""

import argparse
import math
import sys

import numpy as np

from linearity import BITS, RecordError, read_codes


def sine_figures(codes, cycles, bits=BITS, harmonics=5):
    """SNDR, SFDR and THD in dB, and ENOB, with the tone in bin `cycles` of an N-point record."""
    samples = np.asarray(codes, dtype=float)
    points = len(samples)
    if points < 16:
        raise RecordError(f"{points} points are too few for a spectrum")
    if not 0 < cycles < points / 2:
        raise RecordError(f"the tone at {cycles} cycles lies outside the first Nyquist zone of {points} points")
    if math.gcd(cycles, points) != 1:
        raise RecordError(f"{cycles} cycles in {points} points repeat codes: cycles and points must be coprime")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0.0:
        raise RecordError("the record holds no noise or distortion at all")

    bins = []
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % points
        bins.append(min(folded, points - folded))
    distortion = sum(power[b] for b in bins)
    spur = np.delete(power, [0, cycles]).max()

    sndr = 10.0 * math.log10(signal / rest)
    full_scale = (1 << bits) / 2.0
    amplitude = 2.0 * math.sqrt(signal) / points
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10.0 * math.log10(signal / spur),
        "thd_db": 10.0 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "amplitude_dbfs": 20.0 * math.log10(amplitude / full_scale),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a coherent sine record")
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, help="periods of the tone in the record")
    args = parser.parse_args(argv)
    try:
        codes, keys = read_codes(args.record)
        cycles = args.cycles
        if cycles is None:
            if "cycles" not in keys or not keys["cycles"].isdigit():
                raise RecordError(f"{args.record}: no '# cycles M' line and no --cycles")
            cycles = int(keys["cycles"])
        figures = sine_figures(codes, cycles)
    except RecordError as failure:
        print(f"spectrum: {failure}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"thd_db = {figures['thd_db']:.3f}")
    print(f"# tone at {figures['amplitude_dbfs']:.2f} dBFS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
