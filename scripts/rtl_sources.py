"""SystemVerilog sources of sar_logic for the simulators, in compile order."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The flow reads rtl/clock_gate_sky130hd.sv, the library cell, in place of the behavioural twin
SIMULATION = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "sar_logic.sv"]
