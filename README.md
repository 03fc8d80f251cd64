# ciel-probe

ciel-probe is a 10-bit, 500 kS/s fully differential SAR ADC for the rail and temperature monitor of a
power-management chip, on SKY130, for supplies of 1.62 to 1.98 V and -40 to 125 C. The input range is
±VREF differential (VREF = 1.2 V from outside, 1 LSB = 2.344 mV) at a common mode of 0.6 V. A segmented
array of 5 MSBs behind a bridge of 4 unit capacitors and 5 LSBs carries a binary trim unit on each MSB, on
each side, and a test mode in the SAR controller measures each MSB's weight error against the sum of all
lower capacitors, so that a tester can write the trim.

```
 VINP ─┬─ sampler (bottom-plate TGs) ─┐        ┌──────────── cdac (P and N) ─────────────┐
 VINN ─┘                              ├─ plates┤ MSB 16 8 4 2 1 ─┬─ TOPP/TOPN ─ comparator ├─ CMPP ─┐
                 VCMT ─ NMOS reset of TOP and  │                 Cb = 4 Cu                 │         │
                        LSB nodes (TPS)        │ LSB 16 8 4 2 1 T H + trims on LSBP/LSBN   │    sar_logic (SV)
 VREF, IBIAS ─ bias (VCMT = 5/12 VREF, IB)     └──────────────────────────────────────────┘    test_en test_side
               refdrv: split-gate inverter from VREF and ground on every plate ◄── UP/DN, SMP,  test_sel, TRIMP*,
                                                                                  TPS, CMPCLK     TRIMN*
```

The blocks are hand-written SPICE under `spice/` (one block a file), the SAR controller is SystemVerilog
under `rtl/`, and the benches are under `benches/`. `doc/` holds the design notes, the trim window, the
sampler figures and the design review table.

## Results

RESULTS_TABLE

## Setting up and using it

The machine needs ngspice, Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the sign-off command that this project is judged by (it is installed with the machine image and
is not part of the project). `bash .ci/run` installs the rest.

Convert a few DC inputs at typical on transistors and print the codes, the test-mode error words and
the trims:

    make demo

Run the tests (the unit tests, then `signoff run` on every configuration in `signoff/`, then the list of
open items):

    make check

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the open list `signoff/pending`, which `make check` prints.
