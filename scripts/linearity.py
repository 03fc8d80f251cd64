"""Code histogram of a slow ramp: DNL, INL and missing codes of a 10-bit converter.

A record starts with '# codes N', may carry '# key value' lines, and holds one code a line.
"""

import argparse
import re
import sys

import numpy as np

BITS = 10

HEADER = re.compile(r"^#\s*codes\s+(\d+)\s*$")
KEY = re.compile(r"^#\s*(\w+)\s+(\S+)\s*$")


class RecordError(Exception):
    pass


def read_codes(path, bits=BITS):
    """Returns (codes, keys). Fails on a missing, empty, garbled or wrong-length record."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise RecordError(f"{path}: cannot read: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    if not lines:
        raise RecordError(f"{path}: empty record")

    match = HEADER.match(lines[0])
    if not match:
        raise RecordError(f"{path}: the first line must be '# codes N', found {lines[0][:40]!r}")
    expected = int(match.group(1))
    if expected == 0:
        raise RecordError(f"{path}: empty record (0 codes)")

    keys, codes = {}, []
    top = (1 << bits) - 1
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if not codes and (pair := KEY.match(text)):
                keys[pair.group(1)] = pair.group(2)
            continue
        if not re.fullmatch(r"\d+", text):
            raise RecordError(f"{path} line {number}: not a code: {text[:40]!r}")
        code = int(text)
        if code > top:
            raise RecordError(f"{path} line {number}: code {code} above {top}")
        codes.append(code)

    if len(codes) != expected:
        raise RecordError(f"{path}: {len(codes)} codes where the header says {expected}")
    return np.array(codes, dtype=int), keys


def write_codes(path, codes, **keys):
    with open(path, "w") as handle:
        handle.write(f"# codes {len(codes)}\n")
        for key, value in keys.items():
            handle.write(f"# {key} {value}\n")
        handle.write("".join(f"{int(code)}\n" for code in codes))


def histogram_linearity(codes, bits=BITS):
    """DNL and end-point INL in LSB from the histogram of a uniform ramp that overdrives both ends.

    The end codes collect the overdrive and are left out. dnl[k] belongs to code k (NaN at the ends), and
    inl[k] to the transition from code k - 1 into code k, so inl[1] and inl[top] are zero.
    """
    top = (1 << bits) - 1
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise RecordError("the ramp does not reach both end codes, so the end widths are unknown")
    inner = hits[1:top].astype(float)
    mean = inner.mean()
    if mean < 1.0:
        raise RecordError(f"too few conversions: {mean:.2f} a code")

    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = inner / mean - 1.0
    inl = np.full(top + 1, np.nan)
    inl[1:top + 1] = np.concatenate(([0.0], np.cumsum(dnl[1:top])))
    missing = np.flatnonzero(hits[1:top] == 0) + 1
    return {"hits": hits, "mean_hits": mean, "dnl": dnl, "inl": inl, "missing": missing}


def summary(result):
    dnl, inl = result["dnl"], result["inl"]
    worst_dnl = int(np.nanargmax(np.abs(dnl)))
    worst_inl = int(np.nanargmax(np.abs(inl)))
    return {
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "inl_lsb": float(abs(inl[worst_inl])),
        "missing_codes": int(len(result["missing"])),
        "dnl_code": worst_dnl,
        "inl_code": worst_inl,
        "hits_per_code": float(result["mean_hits"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, INL and missing codes from a ramp record")
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        codes, _ = read_codes(args.record)
        figures = summary(histogram_linearity(codes))
    except RecordError as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"# worst DNL at code {figures['dnl_code']}, worst INL at the transition into code "
          f"{figures['inl_code']}, {figures['hits_per_code']:.1f} hits a code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
