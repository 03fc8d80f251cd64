# ciel-probe

ciel-probe is a 10-bit, 500 kS/s fully differential SAR ADC for the rail and temperature monitor of a
power-management chip, on SKY130, for supplies of 1.62 to 1.98 V and -40 to 125 C. The input range is
±VREF differential (VREF = 1.2 V from outside, 1 LSB = 2.344 mV) at a common mode of 0.6 V. A segmented
array of 5 MSBs behind a bridge of 5 unit capacitors and 5 LSBs carries a binary trim unit on each MSB, on
each side, and a test mode in the SAR controller measures each MSB's weight error against the sum of all
lower capacitors, so that a tester can write the trim.

```
 VINP ─┬─ sampler (bottom-plate TGs) ─┐        ┌──────────── cdac (P and N) ─────────────┐
 VINN ─┘                              ├─ plates┤ MSB 16 8 4 2 1 ─┬─ TOPP/TOPN ─ comparator ├─ CMPP ─┐
                 VCMT ─ NMOS reset of TOP and  │                 Cb = 5 Cu                 │         │
                        LSB nodes (TPS)        │ LSB 16 8 4 2 1 T H + trims on LSBP/LSBN   │    sar_logic (SV)
 VREF, IBIAS ─ bias (VCMT = 5/12 VREF, IB)     └──────────────────────────────────────────┘    test_en test_side
               refdrv: split-gate inverter from VREF and ground on every plate ◄── UP/DN, SMP,  test_sel, TRIMP*,
                                                                                  TPS, CMPCLK     TRIMN*
```

The blocks are hand-written SPICE under `spice/` (one block a file), the SAR controller is SystemVerilog
under `rtl/`, and the benches are under `benches/`. The capacitor array and the comparator are drawn by
the Magic scripts under `layout/` (`make layout` writes build/layout/cdac.gds and comparator.gds), and
the converter is simulated with both extracted. `doc/` holds the datasheet, the design notes, the trim
window, the sampler and comparator figures, the layouts, the crossings and the design review table.

## Results

Figures from `signoff run signoff/ciel_probe.toml` in CI on a clean clone of this revision (`bash .ci/run`
with an empty HOME, 2026-12-22, 16.5 minutes of wall time on 8 cores for the whole CI run). The array
and the comparator are the extracted layouts; the sampler, the reference drivers and the bias block are
schematics, which is why signoff labels every row "met on the schematic". The worst case of every
corner and sample that the row names is given, with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: DC code error after trim, typical, no mismatch | 2.5 LSB | 0.40 LSB | tt | met, extracted array and comparator |
| function: the same at every corner | 2.5 LSB | 0.87 LSB | ff_hot | met, extracted array and comparator |
| testmode_error: error word against charge sharing, 2 samples a corner | 0.75 LSB | 0.148 LSB | ff_hot sample 1 | met, extracted array and comparator |
| testmode_error_stretch | 0.5 LSB | 0.148 LSB | ff_hot sample 1 | met (stretch) |
| dc_code_error: six DC inputs after trim, 2 samples a corner | 2.5 LSB | 0.87 LSB | tt sample 1 | met, extracted array and comparator |
| comp_delay: 1.2 mV after a 0.9 V decision of the other sign, -40 and 125 C | 40 ns | 2.22 ns | ss_cold, -40 C | met, extracted comparator |
| comp_noise: input-referred, estimate from .noise | 0.45 mV | 0.232 mV | ff_hot, 125 C | met, extracted comparator |
| supply_analog: I(VDD) + I(VREF) + I(IBIAS), 1.8 V, 500 kS/s | 200 uA | 110.7 uA | tt | met, extracted array and comparator |
| sampler_ronc_spread (project's row): Ron C spread over 0 to 1.2 V | 0.8 ns | 0.601 ns | ss_cold | met, schematic sampler with the extracted array |
| sampler_well_forward (project's row): junction forward bias at any edge | 300 mV | 265.0 mV | ff_hot | met, schematic sampler with the extracted array |
| vcmt_droop (project's row): VCMT deviation at any sampling instant | 5 mV | 2.63 mV | ss_cold | met, extracted array and comparator |
| model_dnl, model_missing_codes, model_inl, model_sndr | | | | open: no model yet |
| model_agreement | 1 LSB | | | open: no model yet |
| logic_bench, logic_reset | 0 | | | open: not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack, supply_logic | | | | open: no flow yet |

The run ends SIGNOFF OPEN: every failing item is on the open list `signoff/pending`, with its reason.
The same CI run ends SIGNOFF PASS on signoff/cdac.toml (DRC with KLayout and Magic, LVS of 380 devices,
capacitance extraction, its own row, and a planted layout fault that LVS catches) and on
signoff/comparator.toml (the same checks, and a planted circuit fault that comp_delay catches).

Each of the nine calib runs (ten test words, the charge-sharing reference and eight conversions on
transistors, with the extracted array and comparator) took 7.3 to 8.7 minutes of CPU on one thread in
that CI run; the run at tt took 8.14 minutes. calib prints its own CPU time as cpu_minutes. IBIAS is drawn
from VDD through the bias mirror, so supply_analog counts its 10 uA twice, once in I(VDD) and once for
the generator that supplies it. The mismatch samples of calib read VCMT deviations up to 4.52 mV
(ss_cold sample 1), where the row holds the corners without mismatch.

At tt without mismatch the test mode writes the trims 2, 4, 8, 16 and 32 on the P side and 2, 4, 8, 17
and 33 on the N side, the offset is 8 LSB before trim and -1 LSB after, and the DC codes at 0, ±0.22,
±0.66 and ±1.1 V come out within 0.4 LSB of their ideal values once the offset is removed.

`make crossings` runs each block's shortest bench at nine crossings of the ranges and one calib run at the
worst of them, once and outside CI; doc/crossings.md holds its tables.

## Setting up and using it

The machine needs ngspice, Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `PDK_ROOT`, and
`signoff`, the sign-off command that this project is judged by (it is installed with the machine image and
is not part of the project). `bash .ci/run` installs the rest.

Convert a few DC inputs at typical on transistors and print the codes, the test-mode error words and
the trims:

    make demo

Run the tests (the unit tests, then `signoff run` on signoff/ciel_probe.toml, signoff/cdac.toml and
signoff/comparator.toml, then the list of open items):

    make check

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the open list `signoff/pending`, which `make check` prints.
