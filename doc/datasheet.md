# ciel-probe datasheet

ciel-probe converts a differential input of ±VREF (VREF = 1.2 V) at a common mode of 0.6 V into a 10-bit
offset-binary code at 500 kS/s, from one 8 MHz clock. It runs from 1.62 to 1.98 V over -40 to 125 C. The
capacitor array is trimmed once at production test. The trim words are static pins, so the chip that
carries ciel-probe keeps them in its own one-time memory and drives them for ever after.

Offset is reported before trim and is not corrected. The performance table below is that of the latest sign-off run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Differential input, sampled on the falling clock edge of cycle 2 of a conversion |
| AREF (VREF) | analog in | 1.2 V reference, also the top of the VCMT divider |
| IBIAS | analog | 10 µA drawn out of the pin by the chip's bias generator. The pin sits near 0.4 V at ss, 1.62 V, -40 C, so the sink must stay saturated there |
| AVDD, VSS | supply | 1.62 to 1.98 V |
| clk | in | 8 MHz, 16 cycles a conversion |
| rst_n | in | Reset, active low. It takes effect at once, but its release is not synchronised inside, so it must come within 40 ns after a falling clock edge (the flow times it there) |
| test_en | in | Rising edge starts one test word |
| test_side | in | 0 tests the P side of the array, 1 the N side |
| test_sel[2:0] | in | MSB under test is 5 + test_sel (0 to 4; 5 to 7 are reserved) |
| trimp5..trimp8, trimn5..trimn8 [4:0] | in | Static trim words of MSBs 5 to 8, one for each MSB and side |
| trimp9, trimn9 [5:0] | in | Static trim words of MSB 9, which has a sixth bit |
| code[9:0], code_valid | out | Code, valid for one cycle in cycle 13 of each conversion |
| err[7:0], err_valid | out | Test-mode error word, valid for one cycle after each word |

## Conversion

Cycles 0 to 2 track the input on every capacitor's bottom plate. The top plates open on the falling edge
of cycle 2, which is the sampling instant. Bits 9 to 0 are decided in cycles 3 to 12, and the code is
registered in cycle 13. The code rises with VINP - VINN, and one LSB is 2 VREF / 1024 = 2.344 mV. Zero
input sits in the middle of code 511, because the termination is at ground on both sides after sampling,
so the schematic's offset is -1 LSB.

The first conversion after a reset or a test word tracks for five more cycles (eight in all), so that
VCMT settles from the charge that the trims and the word leave on it. Its code is valid like any other.

## Test mode and trim

Each of the MSBs 5 to 8 carries, on each side, a trim of 0 to 15.5 units in steps of half a unit, which
is 0.25 LSB, and MSB 9 a trim of 0 to 31.5 units. The array is built with every MSB lighter than the sum
of the capacitors below it, so the trim only adds weight. The mid-code (16, or 32 for MSB 9) carries 8
units (16 for MSB 9). The trims written differ from part to part. Each MSB is trimmed against the trims
already written below it, so a word that rounds one count differently on MSB 5 moves every trim above it,
doubling at each MSB. At tt without mismatch, the transistor-level converter wrote 2, 4, 8, 16 and 32 on
the P side, where the model wrote 1, 3, 6, 12 and 24, and both then convert the same DC inputs to the
same codes (the agree bench).

A rising edge of test_en runs one test word on the MSB and side that test_sel and test_side name. The
word abandons any conversion in progress. It compares the MSB, with its own trim at mid-code, against the
sum of every lower capacitor with the trims already written, swapping the two groups in both directions
while the other side of the array converts the residue. The comparator's offset cancels between the two
directions. err_valid then strobes with err, a two's complement word in steps of 0.125 LSB that is
positive when the MSB is heavy (err = +8 means 1 LSB heavy), and conversions restart.

test_sel, test_side and the trim words are taken when a word starts. They must change only while
test_en is low, and a new word needs a new rising edge of test_en. One edge that arrives during a word is
held and served right after that word. Further edges during the same word merge into the held one, so a
tester waits for err_valid before it raises test_en again.

### Tester procedure

Trims are measured and written from the smallest MSB upward, one side after the other, because each MSB
is compared with the trims below it already in place.

1. Reset the converter with every trim word at its mid-code (16, and 32 for MSB 9), and convert 0 V
   once. That code less 512 is the offset before trim, which is reported and not corrected.
2. For the P side, then the N side, and for k = 5, 6, 7, 8, 9:
   1. With test_en low, set test_side and test_sel = k - 5.
   2. Four times: raise test_en, wait for err_valid, lower test_en and add err to a sum S.
   3. Write TRIM = clamp(mid - round(S / 8), 0, top) into that MSB's trim word, with mid = 16 and
      top = 31 for MSBs 5 to 8 and mid = 32 and top = 63 for MSB 9, rounding halves away from zero.
      For example, S = +32 (four words of +8, 1 LSB heavy) gives 12 on MSB 5, and S = -12 gives 34 on
      MSB 9.
3. Keep the ten trim words on the pins.

The four words of one MSB differ mainly by the comparator's noise, about 0.08 LSB rms a word, and their
sum halves that noise in the trim. The trims of the upper MSBs inherit it from every trim below them, and
the trim window of MSBs 7 to 9 is closed only with the sum of four (trim window note).

A word takes 24 clock cycles (3 µs): eight cycles of reset, seven residue decisions, half a cycle of
reset of the top plates alone and seven more decisions. The forty words take about 135 µs with the
handshake. The residue is converted on the other side's LSB node over ±32 units, with the top step made
of that side's own trim capacitors R9_5, R9_4 and R8_4. The offset after trim is the code at zero input
less 512.

## Performance

Every row of the specification, with the project's own rows on the sampler and VCMT at the end, from
`signoff run signoff/ciel_probe.toml` in CI on a clean clone (`bash .ci/run`, 2026-12-22), which ended
SIGNOFF PASS. The worst figure over every corner and mismatch sample that the row names is given, with
where it occurred. Rows on calib take 2 mismatch samples a corner, the model's linearity rows 20.

| Row | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|
| function_tt | at most 2.5 LSB | 0.4 LSB | tt | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| function | at most 2.5 LSB | 0.8667 LSB | ff_hot | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| testmode_error | at most 0.75 LSB | 0.153 LSB | tt sample 1 | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| testmode_error_stretch | at most 0.5 LSB | 0.153 LSB | tt sample 1 | met (stretch) | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| dc_code_error | at most 2.5 LSB | 0.8667 LSB | tt sample 1 | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| comp_delay | at most 40 ns | 2.2181 ns | ss_cold temp=-40 | met | extracted comparator |
| comp_noise | at most 0.45 mV | 0.23227 mV | ff_hot temp=125 | met | extracted comparator |
| model_dnl | at most 0.8 LSB | 0.55 LSB | ff_hot sample 1 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_missing_codes | at most 0  | 0 | tt sample 1 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_inl | at most 1.5 LSB | 0.4443 LSB | ss_cold sample 11 | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_sndr | at least 58 dB | 60.313 dB | ff_hot | met | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| model_sndr_stretch | at least 60 dB | 60.313 dB | ff_hot | met (stretch) | model, from block simulations of the extracted array and comparator and the schematic sampler, drivers and bias |
| supply_analog | at most 200 uA | 110.69 uA | tt | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |
| supply_logic | at most 200 uA | 85.5 uA | tt | met | routed netlist of sar_logic |
| model_agreement | at most 1 LSB | 0 LSB | tt | met | model and transistors |
| logic_bench | at most 0  | 0 | tt | met | sar_logic on the model, and a reset test, in Icarus |
| logic_reset | at most 0  | 0 | tt | met | sar_logic on the model, and a reset test, in Icarus |
| flow_violations | at most 0  | 0 | tt | met | routed netlist of sar_logic |
| flow_setup_slack | at least 0 ns | 4.296 ns | tt | met | routed netlist of sar_logic |
| flow_hold_slack | at least 0 ns | 0.25 ns | tt | met | routed netlist of sar_logic |
| sampler_ronc_spread | at most 0.8 ns | 0.60062 ns | ss_cold | met | schematic sampler with the extracted array |
| sampler_well_forward | at most 300 mV | 264.99 mV | ff_hot | met | schematic sampler with the extracted array |
| vcmt_droop | at most 5 mV | 2.628 mV | ss_cold | met | transistors: extracted array and comparator, schematic sampler, drivers and bias |

Where a row is judged on transistors, the capacitor array and the comparator are their extracted
layouts (capacitance only) and the sampler, the reference drivers and the bias block are schematics.
The model takes its parameters from block simulations of the same netlists at the same corner and
sample. supply_analog counts the 10 uA of IBIAS twice, once in I(VDD) and once for the generator that
supplies it. The goal supply_current_ua, supply_analog plus supply_logic, is 196.2 uA against 200 uA.

Other figures of the same run:

| Figure | Value | From |
|---|---|---|
| Offset before trim | 7 to 9 LSB over the nine calib runs (8 at tt), 3 to 10 LSB over the 63 model runs | calib, model |
| Offset after trim | -2 to 0 LSB over the nine calib runs (-1 at tt) | calib |
| Trims written, model, 63 runs | MSB 5: 1 to 2, MSB 6: 2 to 5, MSB 7: 5 to 9, MSB 8: 10 to 18, MSB 9: 20 to 36; none at an end code | model |
| SNDR over the 60 mismatch samples | 59.95 dB at worst (ff_hot sample 1) | model |
| VCMT deviation with mismatch | 4.52 mV at worst (ss_cold sample 1) | calib |
| Comparator delay, 1.2 mV after 0.9 V of the other sign | 0.82 to 2.22 ns | comp, extracted comparator |

## Curves

The curves are drawn by `python3 scripts/plot_datasheet.py all doc RUN SWEEP...` from the run named
under each.

DNL and INL after trim, of the model run with the largest |DNL| (ff_hot sample 1, 0.55 LSB, model bench of the same sign-off run):

![DNL and INL](model_linearity.png)

Output spectrum of a -0.5 dBFS sine near Nyquist, 4096 points, of the model run with the lowest SNDR
(ff_hot without mismatch, 60.31 dB, model bench of the same sign-off run):

![Spectrum](model_spectrum.png)

Comparator decision time against input, each decision after a 0.9 V decision of the other sign, at each
corner's own temperature (extracted comparator, `signoff sim signoff/ciel_probe.toml comp_sweep --corner
CORNER`, 2026-12-22):

![Decision time](comp_decision.png)

Ron C of the sampling switches against input level, for the B9 and B0 plates (schematic sampler with the
extracted array, the sampler bench of the same sign-off run):

![Ron C](sampler_ronc.png)

## Layout

The capacitor array and the comparator are drawn by `make layout` (layout/cdac.tcl and
layout/comparator.tcl) and drawn here by scripts/plot_layout.py.

| Block | Area | Wiring capacitance extracted |
|---|---|---|
| cdac, both sides (LVS: 380 devices, 81 ports) | 35 165 um2 | 4057 fF |
| comparator (LVS: 43 devices, 8 ports) | 2290 um2 | 371 fF |

![Capacitor array](cdac_layout.png)

![Comparator](comparator_layout.png)
