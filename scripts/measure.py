"""Converter measurements: tester records, charge-sharing weights, code and test-mode errors."""

import math
import re

from elements import BITS, MSBS, NAMES, SIDES, trim_bits, trim_max, trim_mid, trim_name

CODES = 1024
MID_CODE = 512


class MeasureError(Exception):
    pass


def lsb_volts(vref):
    return 2.0 * vref / CODES


def round_half_away(value):
    return int(math.floor(abs(value) + 0.5)) * (1 if value >= 0 else -1)


def trim_code(err_sum, msb, words=1):
    """Trim the tester writes from the sum of its words: a word counts 0.125 LSB, a trim step 0.25 LSB."""
    return min(max(trim_mid(msb) - round_half_away(err_sum / (2.0 * words)), 0), trim_max(msb))


def trim_residual_lsb(errs, msb, trim):
    """MSB's weight error in LSB left by a written trim, from words read at mid-code with the lower trims
    in place: the words' mean at 0.125 LSB a count, and 0.25 LSB for each trim step from mid-code."""
    if not errs:
        raise MeasureError(f"no words on MSB {msb}")
    if not 0 <= trim <= trim_max(msb):
        raise MeasureError(f"trim {trim} of MSB {msb} outside 0..{trim_max(msb)}")
    return sum(errs) / len(errs) / 8.0 + (trim - trim_mid(msb)) / 4.0


# Simulator log

TIME_REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
TROUBLE = re.compile(r"(?i)error|fatal|singular|timestep too small|aborted")


def check_simulation_log(text, name):
    """Fails on any error line of ngspice, the Icarus shim or the tester, but a short time reversal."""
    for line in text.replace("\r", "\n").splitlines():
        if not TROUBLE.search(line):
            continue
        # The shim reports a rejected SPICE step after Verilog time has moved on. The logic reads the
        # comparator 62 ns after it decides, so a roll-back under 1 ns changes no decision.
        if reversal := TIME_REVERSAL.search(line):
            ahead, target = (float(x) for x in reversal.groups())
            if 0 <= ahead - target < 1e-9:
                continue
        raise MeasureError(f"{name}: {line.strip()}")


# Tester records

NUMBER = r"([-+0-9.eE]+)"
WORD = re.compile(rf"^calib: word side=([PN]) msb=(\d+) err=(-?\d+(?:,-?\d+)*) trim=(\d+) t_ns={NUMBER}$")
CODE = re.compile(rf"^calib: code n=(\d+) code=(\d+) t_sample_ns={NUMBER} t_ns={NUMBER}$")
BEFORE = re.compile(rf"^calib: before code=(\d+) t_sample_ns={NUMBER} t_ns={NUMBER}$")
SAMPLE = re.compile(rf"^calib: sample t_ns={NUMBER}$")
TRIMS = re.compile(r"^calib: trims P=(\d+(?:,\d+){4}) N=(\d+(?:,\d+){4})$")


def check_tester_words(words):
    """Every MSB of both sides in the tester's order, the same number of words on each, and every trim
    written by the tester's rule from the sum of its words."""
    order = [(w["side"], w["msb"]) for w in words]
    expected = [(side, msb) for side in SIDES for msb in MSBS]
    if order != expected:
        raise MeasureError(f"test words out of order or missing: {order}")
    if len({len(word["errs"]) for word in words}) != 1:
        raise MeasureError("the MSBs were tested with different numbers of words")
    for word in words:
        if trim_code(sum(word["errs"]), word["msb"], len(word["errs"])) != word["trim"]:
            raise MeasureError(f"tester wrote trim {word['trim']} on {word['side']}{word['msb']} "
                               f"for words {word['errs']}")


def parse_records(text):
    """Reads the tester's 'calib:' records; anything else under that prefix is an error.

    ngspice prints its progress on the same line as Icarus output, so a record may start mid-line.
    """
    words, codes, samples, trims, before, done = [], [], [], None, None, False
    for raw in text.splitlines():
        if "calib:" not in raw:
            continue
        line = raw[raw.index("calib:"):].strip()
        if match := WORD.match(line):
            side, msb, errs, trim, time = match.groups()
            errs = [int(x) for x in errs.split(",")]
            words.append({"side": side, "msb": int(msb), "err": sum(errs) / len(errs), "errs": errs,
                          "trim": int(trim), "t_ns": float(time)})
        elif match := CODE.match(line):
            index, code, sample, time = match.groups()
            codes.append({"n": int(index), "code": int(code), "t_sample_ns": float(sample), "t_ns": float(time)})
        elif match := BEFORE.match(line):
            if before is not None:
                raise MeasureError("two conversions before trim")
            code, sample, time = match.groups()
            before = {"code": int(code), "t_sample_ns": float(sample), "t_ns": float(time)}
        elif match := SAMPLE.match(line):
            samples.append(float(match.group(1)))
        elif match := TRIMS.match(line):
            trims = {side: [int(x) for x in group.split(",")] for side, group in zip(SIDES, match.groups())}
        elif line == "calib: done":
            done = True
        else:
            raise MeasureError(f"unreadable tester record: {line!r}")
    if not done:
        raise MeasureError("the tester never finished (no 'calib: done')")
    if trims is None:
        raise MeasureError("no trim record")
    if before is None:
        raise MeasureError("no conversion before trim")
    if not samples:
        raise MeasureError("no sampling instants")
    if samples != sorted(samples):
        raise MeasureError("sampling instants out of order")
    check_tester_words(words)
    for word in words:
        if trims[word["side"]][word["msb"] - 5] != word["trim"]:
            raise MeasureError(f"trim record disagrees with word {word}")
    return {"words": words, "codes": codes, "trims": trims, "before": before, "samples": samples}


# Charge-sharing weights

def parse_named(text, name):
    """The value of one 'name = number' line of a simulator log; exactly one must be there."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one value of {name}, found {len(found)}")
    return float(found[0])


STEP = re.compile(r"^\s*(before|after)_([pn])_([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)")


def parse_steps(text, vstep):
    """Element weights (per volt of bottom-plate step) from the charge-sharing deck's measures."""
    seen = {}
    for line in text.splitlines():
        if match := STEP.match(line):
            when, side, name, value = match.groups()
            seen[(when, side.upper(), name.upper())] = float(value)
    weights = {side: {} for side in SIDES}
    for side in SIDES:
        for name in NAMES:
            try:
                before = seen[("before", side, name)]
                after = seen[("after", side, name)]
            except KeyError:
                raise MeasureError(f"no charge-sharing step for {side}{name}") from None
            sign = 1.0 if side == "P" else -1.0
            weights[side][name] = sign * (after - before) / vstep
            if weights[side][name] <= 0:
                raise MeasureError(f"weight of {side}{name} is not positive")
    return weights


def full_weight(weights, trims, side):
    """Weight of every element that samples and switches on one side: bits, T and enabled trims."""
    total = sum(weights[side][b] for b in BITS) + weights[side]["T"]
    for msb in MSBS:
        for bit, on in enumerate(trim_bits(msb, trims[side][msb - 5])):
            total += on * weights[side][trim_name(msb, bit)]
    return total


def weight_error_lsb(weights, trims, side, msb):
    """MSB with its trim at mid-code against every lower element with the trims written, in LSB."""
    heavy = weights[side][f"B{msb}"]
    for bit, on in enumerate(trim_bits(msb, trim_mid(msb))):
        heavy += on * weights[side][trim_name(msb, bit)]
    lower = sum(weights[side][f"B{i}"] for i in range(msb)) + weights[side]["T"]
    for below in range(5, msb):
        for bit, on in enumerate(trim_bits(below, trims[side][below - 5])):
            lower += on * weights[side][trim_name(below, bit)]
    scale = full_weight(weights, trims, "P") + full_weight(weights, trims, "N")
    return CODES * (heavy - lower) / scale


def testmode_error(words, weights, trims):
    """Largest |err - weight error| in LSB over the words, with the worst word."""
    if not words:
        raise MeasureError("no test words")
    worst, where = -1.0, None
    for word in words:
        miss = abs(word["err"] / 8.0 - weight_error_lsb(weights, trims, word["side"], word["msb"]))
        if miss > worst:
            worst, where = miss, (word["side"], word["msb"])
    return worst, where


# DC codes

def dc_code_error(pairs, vref):
    """pairs: (input volts, code), the first 0 V one giving the offset. Largest |error| in LSB."""
    zero = [code for volts, code in pairs if volts == 0.0]
    if not zero:
        raise MeasureError("no 0 V conversion for the offset")
    offset = zero[0] - MID_CODE
    others = [(volts, code) for volts, code in pairs if volts != 0.0]
    if not others:
        raise MeasureError("no nonzero DC input")
    lsb = lsb_volts(vref)
    errors = [code - (MID_CODE + volts / lsb) - offset for volts, code in others]
    return max(abs(e) for e in errors), offset, errors


# Waveforms

def read_columns(path, columns):
    """Time and value columns of an ngspice wrdata file (time repeats before every vector)."""
    rows = []
    for line in open(path):
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"unreadable waveform record: {line.strip()!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"waveform record with {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    return rows


def value_at(times, values, instant):
    """Linear interpolation of a waveform at one instant inside its span."""
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (instant - t0) / (t1 - t0)


def largest_deviation(times, values, instants, settled):
    """Largest |v(t) - settled| over the given instants, with the instant where it occurs."""
    if not instants:
        raise MeasureError("no instants to read")
    worst, where = -1.0, None
    for instant in instants:
        deviation = abs(value_at(times, values, instant) - settled)
        if deviation > worst:
            worst, where = deviation, instant
    return worst, where


def settled_level(times, values, instant, step):
    """Final value of an exponential approach, from three points a step apart ending at the instant.

    Aitken's extrapolation: with v0, v1 and v2 at instant - 2 step, instant - step and instant, the
    level is v2 - (v2 - v1)**2 / ((v2 - v1) - (v1 - v0)). It is exact for a single exponential.
    """
    v0, v1, v2 = (value_at(times, values, instant - k * step) for k in (2, 1, 0))
    late, early = v2 - v1, v1 - v0
    if late == 0.0:
        return v2
    if early == 0.0 or late / early <= 0.0 or abs(late) >= abs(early):
        raise MeasureError(f"the waveform is not settling exponentially at {instant:.4g} s "
                           f"(steps {early:.3g} then {late:.3g})")
    return v2 - late * late / (late - early)


def average_current(times, currents, start, stop):
    """Mean of a current over [start, stop] by trapezoids on the simulator's own time points."""
    if not times or times[0] > start or times[-1] < stop or stop <= start:
        raise MeasureError("the current record does not cover the averaging window")
    area = 0.0
    for (t0, i0), (t1, i1) in zip(zip(times, currents), zip(times[1:], currents[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (i1 - i0) / (t1 - t0)
        area += 0.5 * ((i0 + slope * (low - t0)) + (i0 + slope * (high - t0))) * (high - low)
    return area / (stop - start)
