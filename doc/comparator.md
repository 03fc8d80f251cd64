# Comparator and bias

The comparator is a PMOS-input preamplifier with poly loads to ground, followed by a PMOS-input
StrongARM latch and a NOR output latch. A three-inverter clock buffer inside the cell turns CLK from the
logic into CLKB for the latch. The bias cell mirrors the IBIAS current into the preamplifier tail gate
(IB) and makes VCMT from VREF.

## Ports

| Cell | Port | Direction | Meaning |
|---|---|---|---|
| comparator | INP, INN | in | top plates TOPP and TOPN, common mode VCMT = 0.5 V |
| comparator | CLK | in | high for 62.5 ns per decision; the latch resets while CLK is low |
| comparator | OUTP, OUTN | out | OUTP high when INP > INN; both hold the last decision while CLK is low |
| comparator | IB | in | tail gate voltage from bias |
| bias | IBIAS | in | 10 uA drawn out of the pin by the bench |
| bias | VREF | in | 1.2 V reference |
| bias | VCMT | out | 5/12 VREF (0.5 V), decoupled with 10 pF |
| bias | IB | out | mirror gate, filtered and held to VDD |

## Preamplifier

VCMT is only 0.5 V, so the PMOS pair has to fit its source-gate voltage under VDD - 0.5 V with room left
for the tail. The kit's pfet_01v8 threshold rises steeply with length. At ss, 1.62 V and -40 C a 20 uA
device needs 1.15 V of source-gate voltage at L = 0.5 um but 0.88 V at L = 0.18 um. We use L = 0.18 um
rather than the minimum because L = 0.15 um has 2.5 times the output conductance and held the gain to 3.3.
Each side is 192 um wide (four 48 um quarters for a common-centroid layout), which puts the pair in weak
inversion and gives 1.0 mV of threshold sigma per device. The n-wells are tied to the pair's common source
to avoid body effect.

The tail is eight 4/0.5 um units against the two-unit diode in bias, a 4:1 mirror for 40 uA. At ss_cold
the tail has 0.23 V of drain-source voltage against a saturation voltage of 0.12 V, which is the tightest
headroom in the cell. The diode and the tail sit at different drain-source voltages, so the tail delivers
37 to 47 uA across corners for 10.4 to 11.1 uA in (the bench's 1 Mohm adds to the 10 uA).

The loads are 24 kohm res_high_po resistors (w = 0.69 um, l = 49.8 um, one of the widths that the
PDK draws; 23.98 kohm at tt against 23.96 kohm for the earlier 1 um by 72.6 um). The output common mode is about
0.48 V, low enough to give the latch pair a wide overdrive at 1.62 V. The gain is 4.0 to 7.0 and the
bandwidth 46 to 74 MHz over the corners, so the preamplifier settles fully from a full-scale decision
of the other sign within the 62.5 ns before CLK rises. The residue it carries into the next decision
(memory_mv, referred to the input) is about 1 uV.

## Latch and output

The StrongARM latch has a clocked 8/0.15 um PMOS tail, a 32/0.15 um input pair, cross-coupled 2/0.15 um
PMOS and 1/0.15 um NMOS devices, and four 0.5/0.15 um reset switches that pull the latch nodes to ground
while CLK is low. The input pair is wide for offset, because its 3.8 mV of differential sigma is divided by
the preamplifier gain. The side driven by AN (the drain of the INP device, which falls when INP rises) is
DP, so DP rises when INP > INN.

Both latch outputs rest low, so the output latch is a pair of NOR gates (OUTP = NOR(DN, OUTN)). It holds
the decision while CLK is low, which is when the SAR logic reads OUTP. The clock buffer is three inverters
(1/0.5, 2/1 and 4/2 um, P/N) so that CLK loads the logic with one small inverter.

## Bias cell

The IBIAS diode is two 4/0.5 um units from VDD. At ss_cold and -40 C it sits 1.2 V below VDD, so the
IBIAS pin is at 0.42 V and the current sink must stay saturated there. A 20 kohm res_high_po and a 1 pF
MIM to VDD filter IB at about 8 MHz, which keeps latch kicks and the diode's noise off the tail gate.

VCMT comes from a string of twelve 25 kohm res_high_po units (w = 0.69 um, l = 52 um), seven above VCMT
and five below, which draws 3.4 to 4.7 uA from VREF. Matched units keep the ratio at 5/12 across the
resistor corners. VCMT is decoupled by four 2.5 pF MIM capacitors (10 pF). The top-plate and LSB-node
reset switches of the two sides draw mostly differential charge, which cancels at VCMT. The 10 pF takes
the common-mode remainder, and the 73 kohm source resistance recovers it in about 0.7 us. The VCMT
droop during tracking has not been simulated with the array; the sampler bench covers it.

## Layout

The layout is drawn by `layout/comparator.tcl` from the PDK's Magic device generators, with straight
wires only, and `make layout` writes `build/layout/comparator.gds`. The cell is 58.9 by 38.9 um
(comparator.area_um2 = 2289.8) and carries 371 fF of wiring capacitance (comparator.wiring_fF), both
from the sign-off run below. `doc/comparator_layout.png` is a plot of it, made with
`scripts/plot_layout.py`.

![comparator layout](comparator_layout.png)

The two 24 kohm loads lie side by side along the bottom edge, in one guard ring tied to VSS, with their
VSS ends at the left and AP and AN at the right. Above them, the latch and clock rows sit on the left
and the input pair on the right:

| Region | Contents |
|---|---|
| Bottom channel and VSS rail | NMOS sources and drains, substrate tap strip |
| NMOS row | latch reset switches, cross-coupled NMOS, output latch NMOS, clock buffer NMOS |
| Gate channel | gates of both rows, IB and CLK |
| PMOS row (n-well at VDD) | clocked tail, latch input pair, cross-coupled PMOS, output latch PMOS, clock buffer PMOS, preamplifier tail (eight 4/0.5 um fingers) |
| Top channel and VDD rail | PMOS sources and drains, n-well tap strip, PS to the pair |
| Above the VDD rail | the wires that cross the latch (DP, DN, OUTP, OUTN, CLKB) and AN and AP |

The input pair is a common-centroid quad of eight 4-finger quarters (12 um fingers), rows ABBA over
BAAB, where A is the INP side (drain AN) and B the INN side (drain AP). All eight share one n-well,
tied to PS by tap strips above and below the quad and kept apart from the VDD well. Six m2 straps per
row carry AN, AP and PS across the quarters, and m3 verticals at both ends join the rows, take AN and
AP down to the loads and over to the latch.

The StrongARM latch and the output latch are a mirror image about the clocked tail, device for device
and wire for wire. Every net is routed on its own side in the channels, and the nets that must cross
(DP and DN to the opposite gates, OUTP and OUTN to the opposite NOR, CLKB from the clock buffer) go
over the VDD rail. The CLKB wire there runs as far to the right of the tail as to its left, so that it
crosses the AN and AP risers alike. This matters more than it looks. The first drawn version routed
the channels for density only, and 1.5 fF more coupling from CLKB to DN than to DP (and 1.2 fF from
CLKB to AN) gave an offset above the 7.4 mV that a 1.2 mV input makes at the latch, so the second
small decision came out wrong. In the mirrored layout the coupling from CLKB to DP and DN differs by
2 aF.

Device sizes are the schematic's, with the nf of the pair (4 per quarter) and of the latch input pair
(8). The tail's eight units are drawn as one 8-finger device. LVS matches all 43 devices and 8 ports.

## Testbench

The comp bench drives INP and INN from VCMT plus and minus half of a differential step, through 1 kohm
into 1.2 pF per side (the array's top-plate capacitance). CLK comes from a kit inverter fed by a pulse
with 1 ns edges, and OUTP and OUTN are each loaded with 5 fF. The sequence at 8 MHz timing is -0.9 V,
+1.2 mV, +0.9 V and -1.2 mV, with the input changing just after CLK falls. The full-scale steps match
the 0.9 V by which the converter's first trial moves the top plates. delay_ns is the larger of the
two small-signal decision times, from the 50% crossing of CLK to the 50% crossing of OUTP (or OUTN).
A wrong decision, a decision that never comes, or an output that does not hold until the next CLK
rise prints 1000. The crossing is measured only where the output starts below half the rail and
passes it, so a missing decision never leaves a failed measure. The supply and reference nodes are
called vsup and refv, because ngspice renames a node that shares a .param's name on a subcircuit
line.

noise_mv is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The preamplifier's output noise with CLK low is integrated from 1 kHz to 20 GHz and referred
to the input by its DC gain. The latch integrates for well under 1 ns, so its noise window (over 1 GHz) is
far wider than the preamplifier's pole and the pole sets the bandwidth. With CLK high the latch settles
at DC with its input pair in triode, so it has no operating point for .noise. Its own input noise is the
integration-phase estimate 4kT gamma / ((gm/Id) Cx Vx) with gamma = 1.5, gm/Id = 5, Cx = 20 fF and
Vx = 0.5 V (all taken on the pessimistic side), referred through the same gain. The extracted netlist
renames the loads, so the bench checks that the poly model makes noise on a pair of its own
res_high_po resistors, and withholds noise_mv if they are silent.

## Results

All figures below come from the extracted layout (Magic, C only), in `signoff run
signoff/comparator.toml` on 2026-12-22, which ends SIGNOFF PASS. The bias cell is not drawn yet and
is simulated from its schematic as it stood in the tree at that run. The tt corner is at 1.8 V,
ss_cold at ss and 1.62 V, and ff_hot at ff and 1.98 V, each run at -40 C and 125 C.

| Corner | Temp (C) | delay_ns | noise_mv | Gain | Bandwidth (MHz) | Preamp (uA) | Latch and clock (uA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 0.123 | 6.19 | 43.8 | 39.7 | 1.64 |
| tt | 125 | 1.12 | 0.194 | 4.93 | 38.1 | 44.2 | 1.78 |
| ss_cold | -40 | 2.22 | 0.110 | 7.02 | 37.1 | 37.3 | 1.04 |
| ss_cold | 125 | 1.63 | 0.172 | 5.66 | 32.8 | 42.2 | 1.24 |
| ff_hot | -40 | 0.82 | 0.147 | 5.03 | 53.8 | 41.8 | 2.15 |
| ff_hot | 125 | 0.88 | 0.232 | 4.04 | 46.1 | 47.3 | 2.40 |

The comp_delay row (at most 40 ns) is met with 2.22 ns at ss_cold and -40 C. Against the schematic
(0.42 to 1.16 ns in the earlier run with 0.5 V steps) the wiring roughly doubles the decision time, and
it lowers the preamplifier bandwidth by about a quarter, which lowers the integrated noise a little.
The latch and clock current is the charge of one decision times 5 million decisions a second (ten bits
at 500 kS/s), and it includes the bench's own clock inverter. The latch estimate is the larger noise
term at every corner.

The planted fault `tests/faults/comparator_latch_feedback.patch` (the output NOR of OUTN fed from its
own output in place of OUTP, in schematic and layout alike) is caught by comp_delay in the same run:
1000 ns at all six points.

## Offset

The offset sigma is 1.6 mV from 20 mismatch samples at tt and 27 C (schematic, 2026-12-22; it has not
been rerun on the extracted layout). Each sample
ran a staircase from -8 mV to +8 mV in 0.25 mV steps with the comparator clocked as in the comp bench,
and the offset is the step at which OUTP first goes high, less half a step. The samples spread from -2.4
to +3.6 mV. A Pelgrom estimate from the kit's threshold constants agrees: 1.4 mV from the preamplifier
pair and about 0.7 mV from the latch pair through the gain. The 3 sigma of about 5 mV fits inside the
test mode's residue span of +-18.75 mV. The staircase run is a scratch deck and is not part of the comp
bench.
