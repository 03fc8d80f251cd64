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
the converter is simulated with both extracted. `model/` holds the real-number model that judges the
converter over records too long for transistors, `flow/` the OpenROAD flow of sar_logic, and `scripts/`
the measurement scripts (histogram, DNL, INL, spectrum) with their tests under `tests/`. `doc/` holds the
datasheet, the design notes, the trim window, the model, the flow, the crossings and the design review
table.

A tester or the host chip runs the test mode on a four-phase handshake: it raises test_en while err_valid
is low, reads err and err_flag once err_valid is high, then lowers test_en and waits for err_valid to fall.
A word that must not be used comes back with err_flag (a clipped residue, a select that names no MSB, or a
handshake broken during the word). The trim words are copied into a shadow register while the converter
tracks and at each word's start, so a pin that moves during a conversion changes no code, and a change
gives the next conversion eight cycles of tracking. rst_n is released through two flops, and CMPCLK and
the registers that load rarely are clocked through the library's clock-gate cell. The datasheet's
"Interface timing" section gives every latency, and its production program the limits that reject a part.

The analog side draws 63.5 uA at tt (the datasheet's "Supply current" section splits it by block): the
preamplifier's tail is 26.7 uA, mirrored from a 7 uA IBIAS into two diode units, and VCMT comes from a
1 uA string with a 6.2 kohm leg that is switched on only while the top-plate or LSB-node resets are
closed, about 10 uA on average. With the logic's 37.8 uA that is 101.2 uA, about half of the
specification's 200 uA. The reference drivers' PMOS sit in wells at VDD, two in series with a grounded
middle node while off, so an input tracked up to 0.3 V beyond either rail sends at most 0.012 uA into VREF.
The comparator's noise figure takes the latch's gm/Id and integration swing from its own transient and
the integration nodes' capacitance from the extracted layout, where the first landings typed them.

## Results

Figures from `signoff run signoff/ciel_probe.toml` in CI on a clean clone of 130d109 (`bash .ci/run` with
an empty HOME, 2026-12-23); the commits after it change only the documentation, comments in three bench
decks and the bias block, a docstring and the open list's own rows. The whole CI run took 64 minutes of
wall time on 8 cores, with one `make overrange` run sharing the machine for part of it. `signoff run` ended SIGNOFF OPEN on ciel_probe,
whose one failing item, overrange_forward, is on the open list, and SIGNOFF PASS on the other two
configurations. The worst case of every corner and sample that the row names is given, with where it
occurred and what was simulated. signoff labels every row "met on the schematic" because the sampler, the
reference drivers and the bias block are schematics; the array and the comparator in those runs are the
extracted layouts. The flow's rows are placed at the standard-cell library that gave them: the flow times
four libraries, slow at 1.60 V and fast at 1.95 V, each at -40 and 100 C, and takes power at the typical
one (doc/flow.md). overrange_vref_current, overrange_forward, analog_current and logic_current are the
project's own rows, and so are sampler_ronc_spread, sampler_well_forward and vcmt_droop.

| Row | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|
| function_tt | at most 2.5 LSB | 0.4 LSB | tt | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| function | at most 2.5 LSB | 0.6667 LSB | ff_hot | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| testmode_error | at most 0.75 LSB | 0.2133 LSB | ff_hot sample 2 | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| testmode_error_stretch | at most 0.5 LSB | 0.2133 LSB | ff_hot sample 2 | met (stretch) | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| dc_code_error | at most 2.5 LSB | 0.8667 LSB | tt sample 2 | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| comp_delay | at most 40 ns | 3.703 ns | ss_cold temp=-40 | met | extracted comparator |
| comp_noise | at most 0.45 mV | 0.23794 mV | ff_hot temp=125 | met | extracted comparator |
| model_dnl | at most 0.8 LSB | 0.5 LSB | tt sample 7 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_missing_codes | at most 0  | 0 | tt sample 1 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_inl | at most 1.5 LSB | 0.4322 LSB | ff_hot sample 3 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_sndr | at least 58 dB | 60.068 dB | ff_hot | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_sndr_stretch | at least 60 dB | 60.068 dB | ff_hot | met (stretch) | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| supply_analog | at most 200 uA | 63.486 uA | tt | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| supply_logic | at most 200 uA | 37.75 uA | sky130_fd_sc_hd__tt_025C_1v80 | met | routed netlist of sar_logic |
| model_agreement | at most 1 LSB | 0 LSB | tt | met | model and transistors |
| logic_bench | at most 0  | 0 | tt | met | sar_logic on the model, and a reset test, in Icarus |
| logic_reset | at most 0  | 0 | tt | met | sar_logic on the model, and a reset test, in Icarus |
| flow_violations | at most 0  | 0 | routed layout | met | routed netlist of sar_logic |
| flow_setup_slack | at least 0 ns | 3.159 ns | sky130_fd_sc_hd__ss_n40C_1v60 | met | routed netlist of sar_logic |
| flow_hold_slack | at least 0 ns | 0.158 ns | sky130_fd_sc_hd__ff_n40C_1v95 | met | routed netlist of sar_logic |
| sampler_ronc_spread | at most 0.8 ns | 0.61421 ns | ss_cold | met | schematic sampler with the extracted array |
| sampler_well_forward | at most 300 mV | 297.28 mV | ff_hot | met | schematic sampler with the extracted array |
| overrange_vref_current | at most 1 uA | 0.012171 uA | ff_hot | met | schematic sampler and drivers with the extracted array |
| overrange_forward | at most 300 mV | 551.33 mV | tt | missed | schematic sampler and drivers with the extracted array |
| analog_current | at most 65 uA | 63.486 uA | tt | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| logic_current | at most 40 uA | 37.75 uA | sky130_fd_sc_hd__tt_025C_1v80 | met | routed netlist of sar_logic |
| vcmt_droop | at most 5 mV | 4.026 mV | ss_cold sample 1 | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |

The goal supply_current_ua (supply_analog plus supply_logic) is 101.2 uA against 200 uA. analog_current
holds the analog side to the product's own budget of 65 uA at tt, and logic_current the logic to 40 uA.
overrange_forward is missed at every corner, and the sampler document's overrange section shows it out of
reach: an input at -0.3 V already puts 0.3 V on the pin's own junctions, and an input at VDD + 0.3 V takes
its side's top node to about -0.8 V by charge conservation, where the reset switch's junction clamps it.
The same CI run ends SIGNOFF PASS on signoff/cdac.toml (DRC with KLayout and Magic, LVS of 380 devices and
81 ports, capacitance extraction, its own row, and a planted layout fault that LVS catches) and on
signoff/comparator.toml (the same checks, and a planted circuit fault that comp_delay catches). On
ciel_probe the planted logic fault is caught by logic_bench (88 failures) and the planted sampler fault by
model_sndr (51.6 dB at ss_cold).

Each of the nine calib runs (ten test words with the four-phase handshake, the charge-sharing reference
and eight conversions on transistors) took 24.3 to 33.6 minutes of CPU on one thread in that CI run (24.45
at tt), about 2.5 times the earlier sampler's and drivers' 10.5, because the stacked driver PMOS and the
trim switches' pass gates add 464 devices. calib and agree are allowed 60 minutes each. A model run, block
simulations included, took 54 to 83 seconds, the agree run 22.5 minutes and the logic bench 22.6 seconds.
The production tester reads four words on each MSB and trims from their sum, then reads every MSB again.
The model's tester does the same with its noise, while calib reads one word, because a noiseless
transient repeats it to within a count (the calib_words bench, outside CI, and the trim window note).
IBIAS is drawn from VDD through the bias mirror, so supply_analog counts its 7 uA twice, once in I(VDD)
and once for the generator that supplies it.

The datasheet (doc/datasheet.md) holds the same table with the offset, trims and curves. signoff/pending
lists what is still open in the design, each with its reason. `make crossings` runs each block's
shortest bench at nine crossings of the ranges and one calib run at the worst of them, once and outside
CI; doc/crossings.md holds its tables. `make overrange` runs the converter through inputs beyond its range
and past the rails, outside CI (doc/notes_overrange.md).

## Setting up and using it

The machine needs ngspice, Icarus Verilog, Verilator, Magic, Netgen, OpenROAD with Yosys and
OpenROAD-flow-scripts (`FLOW_HOME`), Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and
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
