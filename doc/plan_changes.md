# Where the converter departs from the plan

The converter follows the architecture's blocks, budgets and test mode. The changes below were made while
building it, each for the reason given.

## Reference drivers without a common DRV

The plan had one DRV signal that turned every driver off during tracking. Disabled trims and the test
half unit have no sampling switch, so they floated while DRV was low and came back with a charge that
depended on the previous code (DR11 in the design review). sar_logic now drives the two gates of every
element's split-gate inverter directly, and turns an element's driver off only while that element's own
sample enable is high. refdrv therefore has no DRV or VDD port and no local logic: it is one PMOS from VREF
and one NMOS to ground on each bottom plate. This also keeps the whole converter at 449 transistors,
which the calib bench's run time needs.

## Output latch of the comparator

The PMOS-input StrongARM latch resets its outputs low, so the latch that holds the decision while CMPCLK is
low is a NOR pair rather than a NAND pair.

## Test word timing

One test word runs for each synchronised rising edge of test_en, and it abandons any conversion in
progress, so a word always starts from a full reset of the array (DR12). A word takes 24 clock cycles:
frame A resets for eight cycles, swaps and takes seven residue decisions, and frame B resets the top plates
alone for half a cycle and does the same the other way. The long first reset lets VCMT recover from the
abandoned conversion. In frame B the LSB nodes keep their charge (TPSL, the LSB-node switches' own gate,
stays low), because resetting them dumped the swap's common-mode charge into VCMT and moved it by 30 to
40 mV between the frames. err counts 0.125 LSB per step, and the trim rule reads
TRIM = clamp(mid - round(S/8), 0, top) for the sum S of four words, with mid 16 and top 31 for MSBs 5 to 8,
and mid 32 and top 63 for MSB 9.

## Four words on each MSB

The plan's tester reads one word on each MSB. Its comparator noise, about 0.08 LSB rms, is inherited by
every trim above it, and with one word the trim window of MSBs 7 to 9 stayed open at the bottom even
with MSB 9's sixth bit (trim window note). The plan's remedies were a sixth bit on the MSBs that need it
or a smaller test error. The tester instead sums four words and writes the trim from their mean, which
halves the noise and closes the window without a change to the array, the layout or sar_logic. On
transistors, whose transients are noiseless, the four words of an MSB agree to within a count, so calib
reads one (the calib_words bench reads four at tt). The model's tester reads four noisy words.

## Residue range and the sixth trim bit of MSB 9

The plan's six-bit residue spans +-16 units. The review of the first cut counted the comparator's offset
under mismatch (about 5 units at 3 sigma), MSB 5's own bias at mid-code (about 7 units) and the residuals
that MSB 9 inherits from the trims below it, and found that span too short. The residue now has a seventh
bit worth 32 whole units, made of the converting side's own trim capacitors R9_5, R9_4 and R8_4, which sit
on its LSB node; the other side's MSB would be untrimmed when the first side is tested (DR21). MSB 9 has a
sixth trim bit of 16 units, since its bias with the drawn array's parasitics and 4 sigma of mismatch
reaches about 16.4 units (see the trim window note).

## Tracking after a reset, a word or a trim change

The first conversion after a reset, a test word or a change of the trim words tracks for eight cycles
instead of three. The trims'
sampling switches close at the first edge after reset and the word leaves the top plates away from VCMT,
and both pull charge from VCMT's decoupling. Five more cycles of tracking let it settle within 5 mV before
that conversion samples.

## VCMT source

The plan's VCMT divider of 73 kohm with 10 pF took about 0.7 us to recover from a word's reset. The divider
became 7.6 kohm from VREF (res_high_po, 38 uA), with the same 10 pF, which cost about 33 uA of the
converter's supply. It is now a 1 uA string with a 6.2 kohm leg that is on only while TPS or TPSL is high,
about 10 uA on average.

## Sampler wells and the drivers of small elements

The bit and termination gates of each side sit in their own n-well and isolated p-well, which follow that
side's input while it tracks (DR13), and the trim NMOS stay in the grounded p-well (DR19). The drivers of
elements of a unit or less are 0.84 um each way instead of the minimum, and R9_5's NMOS is 2 um, so that a
plate at ground is not pulled more than 0.3 V below ground by its neighbours on the drawn array (see the
sampler note).

## Transient settings of calib

calib's converter transient lets ngspice's step grow to 5 ns between edges, with xtrtol = 7 on the XSPICE
bridges. Every word and code matched those of a 1 ns run of the first cut but one word that sat on a tie,
and the run fits CI's time.

## Supply net names

The converter's supplies inside adc_core and in the benches are AVDD and AREF. ngspice rewrites a node that
has the name of a parameter (vdd, vref) on a long instance line, which left the sampler on a floating
supply in the first runs.

## Reset switch sizing

The plan quotes 0.2 kohm um for a plain NMOS at VCMT. A DC sweep at ss, 1.62 V, -40 C gave 2.6 kohm um
(W = 1 um, L = 0.15 um), and the reset switches are sized from that figure (2 um on each MSB node, 4 um on
each LSB node).

## The model runs in Verilator

The plan runs the real-number model in Icarus. One model bench run, 25 000 conversions with the tester's
words, took about 5.3 minutes of CPU there, most of it in sar_logic's event traffic, against the
minute that 63 runs in CI allow. Built with Verilator (`--binary --timing`), the same sources gave the
same codes bit for bit at tt, ss_cold and ff_hot in 27 to 46 seconds, so the model bench uses
Verilator. The logic bench and the agree bench, which convert far fewer samples, stay in Icarus.

## The tester interface

The product core's interface table is built as drawn, with these choices where it leaves room:

- err_valid is a level from the end of a word until test_en is seen low, and busy is a register that
  falls as err_valid rises. A rising edge of test_en during a word starts nothing and is not kept, where
  the first landings queued one. The fall before such an edge has already flagged the word.
- err_flag also flags a word whose handshake broke (test_en low, or test_sel or test_side moved, before
  err_valid), and a refused select (test_sel 5 to 7) reads -128, which no word can, and abandons the
  conversion in flight, since its drivers were held.
- The trims are copied into the shadow on every tracking edge whose next cycle tracks too, whenever they
  differ, not only at the first edge of a conversion. The edge into cycle 0 moves every MSB's gates, and a
  trim's mask must not change there (logic notes).
- Every word start holds the drivers off for a cycle, not only a start during tracking, so that the
  masks of the tested MSB can change under the hold.
- The production program reads every MSB again after the trims are written and rejects a part on what
  the trims leave (datasheet).
