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
| bias | IBIAS | in | 7 uA drawn out of the pin by the bench |
| bias | VREF | in | 1.2 V reference |
| bias | VCMT | out | 5/12 VREF (0.5 V), decoupled with 10 pF |
| bias | IB | out | mirror gate, filtered and held to VDD |
| bias | TPS, TPSL | in | the reset switches' enables; either one high turns the low-impedance VCMT leg on |

## Preamplifier

VCMT is only 0.5 V, so the PMOS pair has to fit its source-gate voltage under VDD - 0.5 V with room left
for the tail. The kit's pfet_01v8 threshold rises steeply with length. At ss, 1.62 V and -40 C a 20 uA
device needs 1.15 V of source-gate voltage at L = 0.5 um but 0.88 V at L = 0.18 um. We use L = 0.18 um
rather than the minimum because L = 0.15 um has 2.5 times the output conductance and held the gain to 3.3.
Each side is 192 um wide (four 48 um quarters for a common-centroid layout), which puts the pair in weak
inversion and gives 1.0 mV of threshold sigma per device. The n-wells are tied to the pair's common source
to avoid body effect.

The tail is eight 4/0.5 um units against the two-unit diode in bias, a 4:1 mirror of a 7 uA IBIAS for
28 uA. The diode and the tail sit at different drain-source voltages, so the tail delivers 27 to 35 uA
across the six corner and temperature points, and 26.7 uA at tt and 27 C in the converter (calib at
rest). We cut the current by the ratio and by IBIAS rather than by drawing fewer tail units, so the
drawn tail is unchanged and each unit runs at 3.5 uA. A third diode unit at 10 uA would give the same
tail, but IBIAS and the diode's current both count in the supply, so the smaller IBIAS saves 6 uA. The pair then needs less source-gate voltage, so
the tail has 0.25 V of drain-source voltage at ss_cold and -40 C, against 0.23 V at 5 uA a unit.

In weak inversion the gain is set by the drop across the loads rather than by the current, so the loads
grow as the current falls. They are 42 kohm res_high_po resistors (w = 0.35 um, l = 41.25 um, the
narrowest width that the PDK draws, which keeps them short and light). The output common mode is about
0.56 V at tt, which still gives the latch pair a wide overdrive at 1.62 V. A first cut with 36 kohm kept
the earlier common mode of 0.48 V and the earlier gain, but with the latch estimate below noise_mv came
to about 0.25 mV at ff_hot and 125 C, where the model's SNDR had met the 60 dB stretch row by 0.26 dB
with 0.232 mV. The loads went up to 42 kohm for 6 to 11% more gain. The gain is 4.5 to 7.7 and the
bandwidth 21 to 37 MHz over the six points. The bandwidth falls with the current, and its lowest value
(ss_cold at 125 C) still leaves the preamplifier 8 time constants in the 62.5 ns before CLK rises. The
residue it carries into the next decision (memory_mv, referred to the input) is at most 18 uV, at
ss_cold and -40 C, against a budget of 0.1 LSB (234 uV).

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

The IBIAS diode is two 4/0.5 um units from VDD, the tail's own unit. IBIAS and the diode's current
both count in the supply, 7 uA each. A 20 kohm res_high_po and a 1 pF
MIM to VDD filter IB at about 8 MHz, which keeps latch kicks and the diode's noise off the tail gate.

VCMT is 5/12 of VREF, from matched res_high_po units that keep the ratio across the resistor corners,
decoupled by four 2.5 pF MIM capacitors (10 pF). A high-value string of twelve units holds the level
between resets on about 1 uA. A low-impedance leg of twelve 2.13 kohm units (25.5 kohm, 6.2 kohm at VCMT)
is switched on while TPS or TPSL is high, so it carries the common-mode charge of every reset and tracking
phase and draws its 47 uA from VREF only then. The comp bench ties TPS and TPSL to the supply, so its
VCMT comes from the leg.

## Layout

The layout is drawn by `layout/comparator.tcl` from the PDK's Magic device generators, with straight
wires only, and `make layout` writes `build/layout/comparator.gds`. The cell is 58.3 by 38.6 um (2248.6
um2, the GDS bounding box in Magic) and carries 371.9 fF of wiring capacitance, the sum of the
capacitors in the extracted netlist of the tt run below. `doc/comparator_layout.png` is drawn from it by
`$PYTHON_EXE scripts/plot_layout.py build/layout/comparator.gds doc/comparator_layout.png --width 1400`.

![comparator layout](comparator_layout.png)

The two 42 kohm loads lie side by side along the bottom edge, in one guard ring tied to VSS, with their
VSS ends at the left and AP and AN at the right. m2 takes AP and AN from their right ends to the m3
verticals at the quad. Above them, the latch and clock rows sit on the left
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
(8). The schematic gives those devices the junction areas of their fingers as drawn: a quarter of the
input pair has its drain (AN or AP) on the two outer and the middle diffusions and PS on the two between
(ad = 10.68, as = 7.2 um2), and a latch input device has LT on the five outer and alternate diffusions
and XP or XN on the four between (ad = 5.28, as = 6.44 um2). The tail's eight units are drawn as one
8-finger device. LVS matches all 43 devices and 8 ports.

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
transient. It has two terms, added in power.

The preamplifier's output noise with CLK low is integrated from 1 kHz to 20 GHz and referred to the input
by its DC gain. The latch integrates for 60 to 190 ps, so its noise window (over 1 GHz) is far wider than
the preamplifier's pole and the pole sets the bandwidth. This term is simulated.

The latch has no operating point worth reading. With CLK high its pair is in triode, with CLK low its tail
is off, and an operating point reads a gm/Id near 25. Its noise is the integration-phase estimate

    v^2 = 4kT gamma / ((gm/Id) Cx Vx)

at the latch input, referred through the same gain. gamma stays 1.5, a typed value. The other three come
from the run itself, at its corner and temperature:

| Term | Taken from |
|---|---|
| Vx | rise of the common mode of XP and XN from its low point after the clock edge to the end of integration |
| gm/Id | rise of XP - XN at the end of integration, over Vx and over the latch input (AP - AN) at the clock edge |
| Cx | capacitance of XP and of XN with CLK low, from a 10 MHz current injected into each, averaged |

Integration ends when the cross-coupled pair starts to conduct, which the bench takes as the common mode
of DP and DN rising 2% of the rail above its low point after CLKB has fallen through half the rail. Both
small decisions are used and subtracted, which cancels any offset, and the latch input is taken at the
clock edge, so the kickback that lowers it during integration counts against gm/Id. Only the product
(gm/Id) Vx, the gain of the integration, enters the estimate, and where the end is put is a choice that
the estimate keeps. With 1% and 5% of the rail in place of 2%, the latch term at ff_hot and 125 C read
0.273 and 0.176 mV against 0.226 mV. At tt and -40 C the 1% level fell inside the clock edge's kick
(gm/Id 0.97), which is why the level is 2% and the search starts after CLKB falls. A narrower latch tail
does not help: at ff_hot and 125 C (36 kohm loads, 50 ps step) a 1 um tail in place of 8 um raised gm/Id
but lowered Vx by about as much, and the latch term rose by 6%.

On the extracted run Cx is the extracted capacitance of the latch nodes with their devices, 19 to 21.5
fF. On a schematic run (`--schematic`) it is the schematic's, without wiring, about 10 fF at tt. The
transient's step is held to 10 ps, because the integration lasts 60 to 190 ps from CLKB's fall to its
end. With 50 ps the latch term came out 7% low at ff_hot and 125 C, and 5 ps and 2 ps moved it by 2% and
2.5% from the 10 ps value, both downwards.

The bench prints the latch's gm/Id, Vx and Cx (latch_gm_id, latch_vx_v, latch_cx_ff), the simulated term
(latch_noise_mv) and, beside it, the term with the typed gm/Id = 5, Cx = 20 fF and Vx = 0.5 V of the
first estimate (latch_typed_mv). noise_mv uses the simulated term. The model bench reads the comp bench's
"Latch noise probes" and "Latch estimate" sections and its transient line and runs them on its own
comparator deck, so the estimate is written once. A run that finds no positive gm/Id, Vx or Cx withholds
noise_mv. The extracted netlist renames the loads, so the bench checks that the poly model makes noise on
a pair of its own res_high_po resistors, and withholds noise_mv if they are silent.

So the preamplifier's term, the gain that refers both terms to the input, and the latch's gm/Id, Vx and
Cx are simulated at each point. What stays an estimate is the latch formula itself, which counts only the
input pair's white noise during integration and none from the cross-coupled pair or the regeneration,
its gamma of 1.5, and the 2% level that ends integration.

## Results

All figures below come from the extracted comparator (Magic, C only) with the bias cell from its
schematic as it stood in the working tree at each run. tt is at 1.8 V, ss_cold at ss and 1.62 V, and
ff_hot at ff and 1.98 V, each run at -40 C and 125 C.

At tt and 27 C (`signoff sim signoff/comparator.toml comp --corner tt --at temp=27`, 2026-12-23) the
tail reads 30.4 uA and the diode 7.74 uA, because the bench's 1 Mohm at IBIAS adds 0.74 uA to the 7 uA
source, as the converter's benches do. The latch and clock draw 1.65 uA. The delay is 1.16 ns, noise_mv
0.162 mV, the gain 6.27 and the bandwidth 27.4 MHz. The earlier design drew 41.6 uA in its tail.

### With 28 uA and 42 kohm loads

Each corner is one `signoff sim signoff/comparator.toml comp --corner CORNER` run of 2026-12-23, with
the latch estimate from the transient.

| Corner | Temp (C) | delay_ns | noise_mv | Gain | Bandwidth (MHz) | memory_mv | Preamp (uA) | Latch and clock (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.24 | 0.122 | 7.13 | 29.5 | 0.0032 | 28.8 | 1.60 |
| tt | 125 | 1.10 | 0.200 | 5.66 | 25.4 | 0.0006 | 32.6 | 1.72 |
| ss_cold | -40 | 3.70 | 0.106 | 8.06 | 24.5 | 0.0166 | 27.0 | 0.99 |
| ss_cold | 125 | 1.72 | 0.178 | 6.46 | 21.6 | 0.0013 | 30.9 | 1.18 |
| ff_hot | -40 | 0.81 | 0.152 | 5.78 | 37.9 | 0.0009 | 30.6 | 2.09 |
| ff_hot | 125 | 0.85 | 0.238 | 4.66 | 31.5 | 0.0007 | 35.4 | 2.36 |

The latch's terms in the same runs, with the simulated latch term beside the typed one:

| Corner | Temp (C) | gm/Id | Vx (V) | Cx (fF) | Preamplifier (mV) | Latch, simulated (mV) | Latch, typed (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 4.69 | 0.357 | 20.5 | 0.062 | 0.105 | 0.087 |
| tt | 125 | 3.93 | 0.400 | 20.7 | 0.090 | 0.178 | 0.144 |
| ss_cold | -40 | 5.67 | 0.308 | 21.3 | 0.057 | 0.090 | 0.077 |
| ss_cold | 125 | 4.28 | 0.347 | 21.5 | 0.083 | 0.157 | 0.126 |
| ff_hot | -40 | 3.86 | 0.424 | 19.7 | 0.071 | 0.134 | 0.108 |
| ff_hot | 125 | 4.56 | 0.378 | 19.0 | 0.102 | 0.215 | 0.174 |

comp_delay (at most 40 ns) is met with 3.70 ns at ss_cold and -40 C, and comp_noise (at most 0.45 mV)
with 0.238 mV at ff_hot and 125 C. The typed constants were not pessimistic: the integration's gain
(gm/Id) Vx is 1.5 to 1.75 against the typed 2.5, and Cx is 19.0 to 21.5 fF against 20 fF, so the
simulated latch term is 17 to 25% above the typed one. The latch term is the larger noise term at every
point. The
latch and clock current is the charge of one decision times 5 million decisions a second (ten bits at
500 kS/s), and it includes the bench's own clock inverter. The same design with three diode units at
10 uA, a tail of 28.2 uA at 27 C, read 2.95 ns and 0.249 mV at those points.

In the model bench at ff_hot (`signoff run` in the CI run of 130d109) the SNDR is 60.07 dB, 0.07 dB over
the stretch row model_sndr_stretch (60 dB, which gates nothing), with the comparator's noise at
0.237 mV (0.143 LSB at the comparator). With the 7.6 kohm VCMT leg before it, whose operating point put
VCMT at 0.5007 V there against 0.4992 V now, the same bench read 59.97 dB, 0.03 dB under the row, with
the comparator's memory at 0.7 uV.
The three-unit design read 60.20 dB there with more noise (0.249 mV), so the SNDR at this level is set
as much by where the noisy test words leave the trims as by the noise. The first landings met the stretch
row with 60.26 dB on the typed estimate; on the simulated one their comparator reads 0.277 mV at ff_hot
and 125 C, 16% more than now. At ss_cold the SNDR is 60.97 dB.

### Before the cut

The sign-off run `signoff run signoff/comparator.toml` of 2026-12-22 (SIGNOFF PASS), with the tail at 8
units against 2 in bias, 24 kohm loads of 0.69 by 49.8 um and the latch term from the typed constants.
`signoff sim signoff/comparator.toml comp` at each corner on 2026-12-23, before any change, gave the same
figures to within one in the last digit, and the memory_mv column comes from those runs.

| Corner | Temp (C) | delay_ns | noise_mv | Gain | Bandwidth (MHz) | memory_mv | Preamp (uA) | Latch and clock (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 0.123 | 6.19 | 43.8 | 0.0020 | 39.7 | 1.64 |
| tt | 125 | 1.12 | 0.194 | 4.93 | 38.1 | 0.0004 | 44.2 | 1.78 |
| ss_cold | -40 | 2.22 | 0.110 | 7.02 | 37.1 | 0.0030 | 37.3 | 1.04 |
| ss_cold | 125 | 1.63 | 0.172 | 5.66 | 32.8 | 0.0005 | 42.2 | 1.24 |
| ff_hot | -40 | 0.82 | 0.147 | 5.03 | 53.8 | 0.0011 | 41.8 | 2.15 |
| ff_hot | 125 | 0.88 | 0.232 | 4.04 | 46.1 | 0.0001 | 47.3 | 2.40 |

That design under the simulated latch estimate (the same command on a copy of the tree with the earlier
comparator, its layout and bias, and the present comp bench) reads noise_mv 0.135, 0.232, 0.117, 0.207,
0.168 and 0.277 mV in the order of the table. At ff_hot and 125 C the 42 kohm design is therefore 10%
quieter than the 41.6 uA design, because its gain is 11% higher.

The planted fault `tests/faults/comparator_latch_feedback.patch` (the output NOR of OUTN fed from its
own output in place of OUTP, in schematic and layout alike) still applies with `patch -p1` and is caught
by comp_delay: 1000 ns at all six points (`signoff sim signoff/comparator.toml comp` at each corner on a
copy with the patch applied and `make layout`, 2026-12-23).

## Offset

The offset sigma is 1.6 mV from 20 mismatch samples at tt and 27 C (schematic, 2026-12-22; it has not
been rerun on the extracted layout). Each sample
ran a staircase from -8 mV to +8 mV in 0.25 mV steps with the comparator clocked as in the comp bench,
and the offset is the step at which OUTP first goes high, less half a step. The samples spread from -2.4
to +3.6 mV. A Pelgrom estimate from the kit's threshold constants agrees: 1.4 mV from the preamplifier
pair and about 0.7 mV from the latch pair through the gain. The 3 sigma of about 5 mV fits inside the
test mode's residue span of +-18.75 mV. The staircase run is a scratch deck and is not part of the comp
bench. It was run with the 24 kohm loads and has not been repeated with the 42 kohm ones. Their 0.35 um
width raises the loads' mismatch (2.06% um over the square root of the area in the kit's model) to 0.76%
between the two, which is 0.4 to 0.7 mV at the input against 0.25 to 0.4 mV before, so the sigma should
rise by about 0.1 mV.
