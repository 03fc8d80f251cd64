"""Switched elements of one side of the capacitor array, in the logic's bit order."""

BITS = [f"B{i}" for i in range(10)]
MSBS = range(5, 10)
SIDES = ("P", "N")

# MSB 9 has a sixth trim bit, because it inherits fifteen times the lower MSBs' residuals
TRIM_WIDTH = {5: 5, 6: 5, 7: 5, 8: 5, 9: 6}


def trim_mid(msb):
    return 1 << (TRIM_WIDTH[msb] - 1)


def trim_max(msb):
    return (1 << TRIM_WIDTH[msb]) - 1


NAMES = BITS + ["T", "H"] + [f"R{k}_{j}" for k in MSBS for j in range(TRIM_WIDTH[k])]


def trim_name(msb, bit):
    return f"R{msb}_{bit}"


def nominal_units(name):
    """Nominal capacitance in Cu (bits 5..9 sit on the MSB node, the rest on the LSB node)."""
    if name.startswith("B"):
        return float(1 << (int(name[1:]) % 5))
    if name == "T":
        return 1.0
    if name == "H":
        return 0.5
    bit = int(name.split("_")[1])
    return 0.5 * (1 << bit)


def sampled(name):
    """True for elements with a bottom-plate switch to the input (every one but H)."""
    return name != "H"


def trim_bits(msb, code):
    if not 0 <= code <= trim_max(msb):
        raise ValueError(f"trim code {code} of MSB {msb} outside 0..{trim_max(msb)}")
    return [(code >> j) & 1 for j in range(TRIM_WIDTH[msb])]


# Net names of the analog blocks

def plates(side, with_half=True):
    return [f"{side}{name}" for name in NAMES if with_half or sampled(name)]


def gates(kind, side):
    """kind U: PMOS gate (low puts the plate at VREF); kind D: NMOS gate (high puts it at ground)."""
    return [f"{kind}{side}{name}" for name in NAMES]


def trim_enables(side):
    return [f"S{side}{trim_name(k, j)}" for k in MSBS for j in range(TRIM_WIDTH[k])]


def logic_outputs():
    """The analog-facing outputs of sar_logic, most significant first as in the d_cosim vector."""
    return (["TPS", "TPSL", "CMPCLK", "SMP"] + list(reversed(trim_enables("P"))) + list(reversed(trim_enables("N")))
            + list(reversed(gates("U", "P"))) + list(reversed(gates("D", "P")))
            + list(reversed(gates("U", "N"))) + list(reversed(gates("D", "N"))))
