# ciel-probe datasheet

ciel-probe converts a differential input of ±VREF (VREF = 1.2 V) at a common mode of 0.6 V into a 10-bit
offset-binary code at 500 kS/s, from one 8 MHz clock. It runs from 1.62 to 1.98 V over -40 to 125 C. The
capacitor array is trimmed once at production test. The trim words are static pins, so the chip that
carries ciel-probe keeps them in its own one-time memory and drives them for ever after.

Offset is reported before trim and is not corrected. The performance table below is that of the latest
sign-off run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Differential input, sampled on the falling clock edge of cycle 2 of a conversion |
| AREF (VREF) | analog in | 1.2 V reference, also the top of the VCMT string and its switched leg |
| IBIAS | analog | 7 µA drawn out of the pin by the chip's bias generator. The pin sits near 0.44 V at ss, 1.62 V, -40 C, so the sink must stay saturated there |
| AVDD, VSS | supply | 1.62 to 1.98 V |
| clk | in | 8 MHz, 16 cycles a conversion |
| rst_n | in | Reset, active low. It takes effect at once and is released inside through two flops, so it has no timing rule |
| test_en | in | Starts one test word on a four-phase handshake with err_valid (below) |
| test_side | in | 0 tests the P side of the array, 1 the N side |
| test_sel[2:0] | in | MSB under test is 5 + test_sel (0 to 4). 5 to 7 run no word and return a flagged -128 |
| trimp5..trimp8, trimn5..trimn8 [4:0] | in | Trim words of MSBs 5 to 8, one for each MSB and side, taken at each conversion's tracking and each word's start |
| trimp9, trimn9 [5:0] | in | Trim words of MSB 9, which has a sixth bit |
| code[9:0], code_valid | out | Code, valid for one cycle in cycle 13 of each conversion |
| err[7:0], err_valid | out | Test-mode error word. err_valid is high from the end of a word until test_en is seen low |
| err_flag | out | With err_valid: the word must not be used (residue clipped, select out of range, or handshake broken) |
| busy | out | High from the start of a word until err_valid rises. Advisory only |
| VPWR, VGND | supply | Supply of the logic (sky130_fd_sc_hd cells), 1.62 to 1.98 V like AVDD. The cells' libraries stop at 1.95 V and 100 C, which is where the logic's timing is checked (flow note) |

## Conversion

Cycles 0 to 2 track the input on every capacitor's bottom plate. The top plates open on the falling edge
of cycle 2, which is the sampling instant. Bits 9 to 0 are decided in cycles 3 to 12, and the code is
registered in cycle 13. The code rises with VINP - VINN, and one LSB is 2 VREF / 1024 = 2.344 mV. Zero
input sits in the middle of code 511, because the termination is at ground on both sides after sampling,
so the schematic's offset is -1 LSB.

The first conversion after a reset, a test word or a change of the trim words tracks for five more
cycles (eight in all), so that VCMT settles from the charge that the trims and the word leave on it. Its
code is valid like any other.

## Input range

Each input must stay between -0.3 V and VDD + 0.3 V, driven through a source of 500 ohm or less, which is
the impedance every bench here uses. A differential input beyond ±VREF converts to 0 or 1023, with one
exception found so far and still open: at ff_hot, VINP alone at VDD + 0.3 V converted to 886 (make
overrange on cf6c3b5, the overrange note), while VINN there and every single input at ss_cold and tt
clamped. The reference drivers' PMOS sit in wells at VDD, two in series with their middle node
grounded while off, so an input tracked at either limit sends no current into VREF: at most 0.012 uA averaged over the
tracking phase (overrange bench, schematic sampler and drivers, every corner). While such an input is
converted, the sampling switches on that side conduct below threshold, and up to 126 uA flows into VREF
(69 uA out of it) at ff_hot, so the reference must be able to sink it for the length of a conversion.
An input above VDD also takes its side's top node below ground during the conversion, by up to 0.55 V, and
an input at -0.3 V forward-biases the pin's own junctions by 0.3 V and its side's plates by up to 0.5 V
at the end of tracking. The largest junction forward bias at the limits is 551 mV (the project's
overrange_forward row, which asks for 300 mV, is open and out of reach by the sampler document's
arithmetic). The converter's behaviour at and after these inputs is in the overrange note (make overrange).

## Supply current

At tt and 1.8 V the analog side draws 63.5 uA, counted as the supply_analog row counts it (I(VDD) and
I(VREF) over whole conversions, plus IBIAS once more for the generator that supplies it). The figures
are from calib at tt in the CI run of 130d109 (extracted array and comparator, schematic sampler,
drivers and bias).

| Part | Current | How it was found |
|---|---|---|
| Preamplifier tail, eight mirror units against the bias block's two | 26.7 uA | calib at rest in a reset, I(VDD) less IBIAS |
| IBIAS through the bias diode | 7 uA | the bench's source |
| IBIAS again, for the generator that supplies it | 7 uA | the supply_analog row's rule |
| Latch, clock, sampler buffers and wells, leg enable | 9.3 uA | calib, I(VDD) over the conversions less the at-rest figure |
| VCMT: 1 uA string, and the 46.1 uA leg while TPS or TPSL is high (3 of 16 cycles) | about 9.6 uA | calib at rest, scaled by the leg's duty |
| Reference drivers, the plates' charge | about 3.8 uA | calib, I(VREF) over the conversions less the VCMT share |
| supply_analog | 63.5 uA | calib at tt |

The logic adds 37.8 uA at 8 MHz (the routed netlist at the typical library), for 101.2 uA in all.

## Test mode and trim

Each of the MSBs 5 to 8 carries, on each side, a trim of 0 to 15.5 units in steps of half a unit, which
is 0.25 LSB, and MSB 9 a trim of 0 to 31.5 units. The array is built with every MSB lighter than the sum
of the capacitors below it, so the trim only adds weight. The mid-code (16, or 32 for MSB 9) carries 8
units (16 for MSB 9). The trims written differ from part to part. Each MSB is trimmed against the trims
already written below it, so a word that rounds one count differently on MSB 5 moves every trim above it,
doubling at each MSB. At tt without mismatch, the transistor-level converter wrote 2, 4, 8, 16 and 32 on
the P side, where the model wrote 1, 3, 6, 12 and 24, and both then convert the same DC inputs to the
same codes (the agree bench).

A test word runs on the MSB and side that test_sel and test_side name, started by a rising edge of
test_en on the handshake of the "Interface timing" section. The word abandons any conversion in progress.
It compares the MSB, with its own trim at mid-code, against the sum of every lower capacitor with the
trims already written, swapping the two groups in both directions while the other side of the array
converts the residue. The comparator's offset cancels between the two directions. err_valid then rises
with err, a two's complement word in steps of 0.125 LSB that is positive when the MSB is heavy (err = +8
means 1 LSB heavy), and conversions restart.

Because the tested MSB always sits at mid-code, a word read again after its trim is written gives the
same value as before. What the trim leaves is computed from the words and the trim, as the re-read step
below does.

### Tester procedure

Trims are measured and written from the smallest MSB upward, one side after the other, because each MSB
is compared with the trims below it already in place. Every word follows the four-phase handshake: with
err_valid low set test_side and test_sel and raise test_en, wait for err_valid high, read err and
err_flag, lower test_en, and wait for err_valid low.

1. Reset the converter with every trim word at its mid-code (16, and 32 for MSB 9), and convert 0 V
   once. That code less 512 is the offset before trim, which is reported and not corrected.
2. For the P side, then the N side, and for k = 5, 6, 7, 8, 9:
   1. Read four words on MSB k (test_sel = k - 5) and add their err into a sum S.
   2. Write TRIM = clamp(mid - round(S / 8), 0, top) into that MSB's trim word, with mid = 16 and
      top = 31 for MSBs 5 to 8 and mid = 32 and top = 63 for MSB 9, rounding halves away from zero.
      For example, S = +32 (four words of +8, 1 LSB heavy) gives 12 on MSB 5, and S = -12 gives 34 on
      MSB 9.
3. With every trim written, read four words on each MSB and side again, with sum S', and compute what
   the trim leaves, r = S' / 32 + (TRIM - mid) / 4 in LSB.
4. Convert 0 V once more. That code less 512 is the offset after trim.
5. Keep the ten trim words on the pins.

The four words of one MSB differ mainly by the comparator's noise, about 0.08 LSB rms a word, and their
sum halves that noise in the trim. The trims of the upper MSBs inherit it from every trim below them, and
the trim window of MSBs 7 to 9 is closed only with the sum of four (trim window note).

### Limits of the production program

| Step | Figure | Limit | On a miss |
|---|---|---|---|
| 1 | offset before trim | reported, no limit (see below) | |
| 2, 3 | err_flag of every word | 0 | reject the part |
| 2 | each TRIM | 1 to top - 1 (an end code means the MSB may lie outside the trim range, whether or not the rule clamped) | reject the part |
| 3 | each MSB's r | within ±0.375 LSB | reject the part |
| 4 | offset after trim | reported, no limit | |

A word is never used for a trim when err_flag is set, and a flagged word is not read again to replace it:
the handshake of a working tester never breaks, and a clipped residue means the MSB lies outside the range
that the test mode measures.

A trim leaves at most half a step, 0.125 LSB, and each sum of four words carries the comparator's noise,
about 0.05 LSB rms at tt and 0.07 LSB at ff_hot, so r stays inside ±0.375 LSB on a good part. The model
bench prints the largest |r| of each run (reread_residual_lsb), and its 63 runs in the sign-off run read
at most 0.22 LSB at tt, 0.25 LSB at ss_cold and 0.31 LSB at ff_hot, where the noise is largest. The
re-read catches trims on the pins that differ from those the words asked for, as when they come back
from the one-time memory: a wrong bit worth one unit or more on MSB k moves MSB k + 1's r by 0.5 LSB or
more. It cannot see MSB 9's own trim, because a word holds the tested MSB at mid-code. The offset after
trim and the final test's DC codes cover that.

The offset before trim is set by the trims at mid-code, not by the comparator. At mid-code every MSB
carries the weight of its trim's mid-code, which the written trims then mostly take away. At tt the
tester writes 2, 4, 8, 16 and 32 on the P side and 2, 4, 8, 17 and 33 on the N side, so the mid-code
trims carry 66 half-unit steps more than the written ones over both sides, and 66 / 8 = 8.25 LSB. calib
read +8 LSB before trim at tt, and -1 LSB after, while the comparator's offset there is -0.035 mV, or
0.02 LSB (model bench at tt, its block simulation of the extracted comparator). With mismatch the
comparator's offset adds to it. Over the 20 mismatch samples at tt the model bench of the sign-off run
read a comparator offset of -1.9 to +2.1 LSB and an offset before trim of 5 to 9 LSB, and over all 63
runs 3 to 10 LSB.

## Interface timing

Every pin of the converter's logic is timed against the rising edge of clk (8 MHz, 125 ns). The diagrams
and latencies below come from the timing bench, in which the RTL of sar_logic drives the real-number model
in Icarus, and were read from its waveforms by `python3 scripts/timing_diagram.py --draw doc`. They are
not from the routed netlist. The bench's tester moves its pins 10 ns after a falling edge and answers each
edge of err_valid at the next falling edge.

![Conversion timing](timing_conversion.png)

In a conversion the array tracks in cycles 0 to 2 with TPS and SMP high. TPS opens on the falling edge in
cycle 2, which is the sampling instant. CMPCLK clocks the comparator once for each bit in cycles 3 to 12,
and the code is registered on the rising edge that ends cycle 12, so code_valid is high for cycle 13 and
code holds until the next code replaces it.

![Test word timing](timing_word.png)

In a test word the ticks count rising edges after test_en rises. test_en passes a two-flop synchroniser,
so the word starts on the third rising edge, where busy rises and test_sel and test_side are taken. Any
conversion in progress is abandoned. err and err_flag are registered 23 edges after the start, where
err_valid rises and busy falls. Note that err still shows the previous word's value until then. The word
ends one cycle later, and conversions restart with eight cycles of tracking. err_valid falls on the third
rising edge after test_en falls.

### Latencies

Rising edges are counted after the first event, up to and including the second. test_en and the release
of rst_n are asynchronous, so the time between the two events depends on their phase against clk. The
range for any phase is given with the value of this run in brackets. The reset row is for non-zero trim
words, as in production. With every trim word at 0 it would be one edge shorter, which this run did not
include.

| From | To | Rising edges | Clocks |
|---|---|---|---|
| test_en rises | busy rises, the word starts | 3 | 2 to 3 (2.42) |
| test_en rises | err_valid rises after a word | 26 | 25 to 26 (25.42) |
| test_en rises | err_valid rises after a refused select | 3 | 2 to 3 (2.42) |
| err_valid rises | test_en falls | the tester's choice | 0.58 |
| test_en falls | err_valid falls | 3 | 2 to 3 (2.42) |
| test_en falls | test_en rises for the next word | the tester's choice once err_valid is low | 3.00 |
| test_en rises | test_en rises for the next word | 29 | 29.00 |
| rst_n rises | first sampling instant | 10 | 9.5 to 10.5 (9.92) |
| sampling instant | code_valid rises | 11 | 10.5 |
| code_valid rises | code_valid falls | 1 | 1 |
| sampling instant | next sampling instant | 16 | 16 |
| sampling instant | next sampling instant, with a trim moved during the conversion | 22 | 22 |
| err_valid rises after a word | next sampling instant | 8 | 8.5 |
| err_valid rises after a word | next sampling instant, with a trim written as test_en falls | 9 | 9.5 |
| err_valid rises after a refused select | next sampling instant | 7 | 7.5 |

### Handshake

The tester runs each word on a four-phase handshake with err_valid:

1. With test_en and err_valid low, set test_side and test_sel.
2. Raise test_en.
3. Wait for err_valid high, then read err and err_flag.
4. Lower test_en. test_sel, test_side and the trim words may change from here on.
5. Wait for err_valid low before the next word.

No step counts clocks. A tester that has waited far longer than the latencies above (64 clocks, for example)
has met a fault and resets the converter. err_valid is a level that stays high while test_en is high. If
test_en is already low when a word ends, the word is flagged and err_valid is high for one cycle only. err
and err_flag hold until the next word or refused select loads them, and are not cleared when err_valid
falls.

A rising edge of test_en during a word starts nothing and is not kept, because the low before it has
already flagged that word. A new word needs test_en seen low, then high.

busy is high from the start of a word until err_valid rises, and is advisory only. busy and err_valid both
follow test_en through its synchroniser, so when test_en falls and rises again at once, the previous word's
err_valid can still be high while busy has not risen yet. A tester that polls busy alone would then take the
previous word's err for the new one. Waiting on err_valid in both directions avoids this. A refused select
never raises busy.

### Setup and hold

test_sel, test_side and the trim words must change only within 40 ns after a falling edge of clk, which
is how the flow constrains them. That leaves at least 22.5 ns of setup before the next rising edge and
62.5 ns of hold after the one before. test_sel and test_side must be in place before test_en rises and
held until err_valid rises, since the word compares them with their starting values on every edge and
flags it if they moved. test_en has no setup or hold, because it meets its own synchroniser. rst_n
asserts the reset at once and is released through two flops, so its release has no timing rule either.

code, code_valid, err, err_valid, err_flag and busy change just after a rising edge and are constrained
to settle within half a cycle, so the chip's logic takes them on the next rising edge.

### When a trim change takes effect

The trim pins are copied into a shadow register at the start of each word and on every rising edge at
which the converter tracks and will track in the next cycle too. A copy that changes the shadow restarts
the tracking, which then lasts eight cycles before the next sampling instant, because newly enabled trims
disturb VCMT. Every conversion therefore uses the trims of the last tracking edge before its sampling
instant.

- A conversion in flight keeps its trims. A trim moved after its sampling instant is taken at the end of
  the next conversion's cycle 0, and that conversion tracks for eight cycles (22 cycles from sampling
  instant to sampling instant, not 16).
- A word takes the trims at its start. A trim written during a word or as test_en falls is taken on the
  first tracking edge after the word, which costs one cycle before the next sampling instant, and nothing
  when the next word follows at once.
- After a reset the shadow is 0, so with non-zero trim words the first tracking edge restarts the
  tracking once.

### err_flag

err_flag is valid with err_valid and held with err. It is set when:

- The residue reached an end code (0 or 127) in either frame, so err is clipped.
- test_sel named no MSB (5 to 7). No word runs then, and err reads -128.
- The handshake was broken during the word. test_en was low, or test_sel or test_side had moved, at a
  rising edge of the word up to the one that raises err_valid.

A flagged word is never used for a trim. A refused select abandons the conversion in progress as a
word does, and the conversions restart with eight cycles of tracking.

### Reset during a word

A reset ends a word at once. err_valid does not rise, and err, err_flag and err_valid read 0 from the
reset on. The test_en synchroniser leaves reset high, so a test_en held high through a reset is no edge
and starts no word. The tester must lower test_en and raise it again, and that word then runs normally.
The timing bench runs both cases.

### Test time

A word of the handshake lasts from one rise of test_en to the next. That is at most 26 clocks to
err_valid and 3 clocks for err_valid to fall after test_en, which makes 29 clocks (3.625 µs), plus the
tester's two answers. The trim is one offset conversion after reset (about 20.4 clocks, 2.6 µs, from
rst_n to code_valid) and 40 words, four for each MSB and side. The whole production program adds the 40
words that read every MSB again and one more conversion at 0 V, which ends about 19 clocks (2.4 µs) after
the last word's err_valid. Trims and selects are written while the tester answers, so they add no time.

| Tester's answer to each edge of err_valid | One word | Trim | Whole program |
|---|---|---|---|
| at the next falling edge (0.58 clock, as in the timing bench) | 3.63 µs (29.0 clocks measured) | 148 µs | 295 µs |
| within 1 µs | at most 5.63 µs | at most 228 µs | at most 456 µs |

## Performance

Every row of the specification, with the project's own rows on the sampler, the overrange, the analog and
logic currents and VCMT, from `signoff run signoff/ciel_probe.toml` in CI on a clean clone of 130d109
(`bash .ci/run`, 2026-12-23), which ended SIGNOFF OPEN with overrange_forward, the one failing item, on
the open list. The worst figure over every corner and mismatch sample that the row names is given, with
where it occurred, and the flow's rows name the standard-cell library that gave them. Rows on calib take
2 mismatch samples a corner, the model's linearity rows 20.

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

Where a row is judged on transistors, the capacitor array and the comparator are their extracted
layouts (capacitance only) and the sampler, the reference drivers and the bias block are schematics.
The model takes its parameters from block simulations of the same netlists at the same corner and
sample. supply_analog counts the 7 uA of IBIAS twice, once in I(VDD) and once for the generator that
supplies it. The goal supply_current_ua, supply_analog plus supply_logic, is 101.2 uA against 200 uA.

Other figures of the same run:

| Figure | Value | From |
|---|---|---|
| Offset before trim | 6 to 9 LSB over the nine calib runs (8 at tt), 5 to 11 LSB over the 63 model runs | calib, model |
| Offset after trim | -2 to +1 LSB over the nine calib runs (-1 at tt) | calib |
| Trims written, model, 63 runs | MSB 5: 1 to 2, MSB 6: 2 to 4, MSB 7: 5 to 9, MSB 8: 10 to 18, MSB 9: 20 to 35; none at an end code | model |
| What the trims leave, from the words read again, 63 runs | 0.34 LSB at worst (tt sample 14), 0.16 LSB at tt | model |
| SNDR over the 60 mismatch samples | 59.94 dB at worst (ff_hot sample 2) | model |
| VCMT's settled level, nine calib runs | 0.4989 to 0.5046 V (0.4997 V at tt) | calib |
| Comparator delay, 1.2 mV after 0.9 V of the other sign | 0.81 to 3.70 ns | comp, extracted comparator |

## Curves

The curves are drawn by `python3 scripts/plot_datasheet.py all doc RUN SWEEP...` from the run named
under each.

DNL and INL after trim, of the model run with the largest |DNL| (ff_hot sample 3, 0.50 LSB, model bench
of the same sign-off run):

![DNL and INL](model_linearity.png)

Output spectrum of a -0.5 dBFS sine near Nyquist, 4096 points, of the model run with the lowest SNDR
(ff_hot without mismatch, 60.07 dB, model bench of the same sign-off run):

![Spectrum](model_spectrum.png)

Comparator decision time against input, each decision after a 0.9 V decision of the other sign, at each
corner's own temperature (extracted comparator, `signoff sim signoff/ciel_probe.toml comp_sweep --corner
CORNER`, 2026-12-23, on the comparator with 42 kohm loads and a 7 uA IBIAS):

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
| comparator (LVS: 43 devices, 8 ports) | 2248 um2 | 372 fF |

![Capacitor array](cdac_layout.png)

![Comparator](comparator_layout.png)
