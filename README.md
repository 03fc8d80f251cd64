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

Figures from `signoff run signoff/ciel_probe.toml`, run on 2026-12-22 on the circuits of this revision
(18.7 minutes of wall time on 8 cores). Every figure comes from the schematic: no block is drawn yet. The
worst case of every corner and sample that the row names is given, with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: DC code error after trim, typical, no mismatch | 2.5 LSB | 0.40 LSB | tt | met, schematic |
| function: the same at every corner | 2.5 LSB | 0.67 LSB | ff_hot | met, schematic |
| testmode_error: error word against charge sharing, 2 samples a corner | 0.75 LSB | 0.125 LSB | ss_cold sample 1 | met, schematic |
| testmode_error_stretch | 0.5 LSB | 0.125 LSB | ss_cold sample 1 | met, schematic (stretch) |
| dc_code_error: six DC inputs after trim, 2 samples a corner | 2.5 LSB | 0.87 LSB | tt sample 1 | met, schematic |
| comp_delay: 1.2 mV after a full-scale decision, -40 and 125 C | 40 ns | 1.16 ns | ss_cold, -40 C | met, schematic |
| comp_noise: input-referred, estimate from .noise | 0.45 mV | 0.248 mV | ff_hot, 125 C | met, schematic |
| supply_analog: I(VDD) + I(VREF) + I(IBIAS), 1.8 V, 500 kS/s | 200 uA | 71.4 uA | tt | met, schematic |
| model_dnl, model_missing_codes, model_inl, model_sndr | | | | open: no model yet |
| model_agreement | 1 LSB | | | open: no model yet |
| logic_bench, logic_reset | 0 | | | open: not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack, supply_logic | | | | open: no flow yet |

The run ends SIGNOFF OPEN: every failing item is on the open list `signoff/pending`, with its reason.
CI on a clean clone (`bash .ci/run` with an empty HOME, 2026-12-22) gave the same figures and took
32.6 minutes of wall time, of which the sign-off run took 32.5. Nine calib runs share the 8 cores, so the
ninth runs alone after the others.

One calib run at tt (trim of ten MSBs, charge-sharing reference and eight DC conversions, about 44 us of
transient) took 9.4 and 14.0 minutes of wall time on one thread in two runs of `make demo` on
2026-12-22 (the first used 9 min 18 s of CPU). IBIAS is drawn from VDD
through the bias mirror, so supply_analog counts its 10 uA twice, once in I(VDD) and once for the
generator that supplies it.

The test mode trims every MSB as designed at tt (codes 1, 2, 4, 8 and 16 on both sides, in 0.25 LSB steps),
and the DC codes at 0, ±0.22, ±0.66 and ±1.1 V are 511, 605, 417, 793, 229, 980 and 42.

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
