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
progress, so a word always starts from a full reset of the array (DR12). A word takes 16 clock cycles:
frame A resets for two cycles, swaps and takes six residue decisions, and frame B resets for one cycle and
does the same the other way. err counts 0.125 LSB per step (err in 0.25 LSB with one fractional bit), and
the trim rule reads TRIM = clamp(16 - round(err/2), 0, 31) in those units.

## Supply net names

The converter's supplies inside adc_core and in the benches are AVDD and AREF. ngspice rewrites a node that
has the name of a parameter (vdd, vref) on a long instance line, which left the sampler on a floating
supply in the first runs.

## Reset switch sizing

The plan quotes 0.2 kohm um for a plain NMOS at VCMT. A DC sweep at ss, 1.62 V, -40 C gave 2.6 kohm um
(W = 1 um, L = 0.15 um), and the reset switches are sized from that figure (2 um on each MSB node, 4 um on
each LSB node).
