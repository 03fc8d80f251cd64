# Sampler and reference drivers

The sampler is a bottom-plate sampler. During cycles 0 to 2 a CMOS transmission gate ties
each bottom plate to VINP (P side) or VINN (N side), and four NMOS switches hold TOPP, TOPN, LSBP
and LSBN at VCMT (0.5 V). TPS opens the NMOS switches first, on the falling edge of cycle 2, which
is the sampling instant. SMP then opens the transmission gates on the rising edge of cycle 3, so
their charge injection lands on the driven side and not on the floating top plates. The reference
drivers take over the plates at the same edge.

The LSB-node switches have a gate of their own, TPSL. It follows TPS in every conversion and in the
first reset of a test word, but stays low through the short reset of the word's second frame, so
that the LSB nodes keep their charge there (see the converter notes).

Every element that samples has its own transmission gate, scaled with its capacitor. The bits and
T share one SMP buffer. Each trim cap has its own gate, enabled by its own SPR or SNR line, so a
disabled trim never samples. H has no gate, because it never samples. MSB 9 has six trim bits, and
R9_5 (16 units) gets a gate as large as B9's.

An enabled trim's gate does not follow its enable directly. Two small pass gates, opened by the
enable and its local inverse, hand it SMPH and SMPL, the bit switches' own gate signals, and a
0.42 um reset holds each gate off while the trim is disabled. Every switch of a side therefore turns
on at the same moment. When the trims followed their enables, they turned on about 0.3 ns ahead of
the bit switches, which wait for the SMP buffer. The enabled trims (up to 93.5 units, all on the LSB
node) then shared their charge with the input and pulled LSBP down by 0.26 V, and the LSB bits and T
rode down with it, floating between their released drivers and their still-open switches. A T plate
at ground reached -0.22 V, 0.27 V below its p-well (sampler_wells at full scale, ff_hot). At the end
of tracking the enable's own edge turns the trim off through the weak reset, ahead of the bit
switches, as before. The notes list the two cures that failed on the way.

## Switched bodies

With its bodies at the rails, a kit transmission gate is nearly off around 0.9 V at ss_cold, and
its Ron C over the input range varied by 11.3 ns there. We therefore move the bodies of the bit and
T gates to the input while a side tracks. Each side has its own n-well, which holds the PMOS of the
bits, of T and of the trims, and its own isolated p-well in a deep n-well (at VDD), which holds the
NMOS of the bits and T. While the side tracks, two small transmission gates tie both wells to that
side's input. While it converts, the n-well sits at VDD and the p-well at VSS, so no plate junction
can open when the drivers swing the plates between 0 and VREF.

The trim NMOS stay in the grounded p-well. A disabled trim keeps its plate at ground through
tracking, and an n+ plate at ground in a p-well at the input would conduct. Its PMOS can share the
switched n-well, where a grounded p+ plate is reverse-biased.

The wells follow BODY, which is high while SMP and TPSH (the buffered TPS) both are, and while a
slow copy of SMP is. The wells therefore return to the rails right after the sampling instant,
62.5 ns before SMP opens and the drivers take the plates. At the start of tracking the slow copy
holds them at the rails a little longer, because the plates share their charge with the input then
and pull it far from its value (from 0.05 V up to about 0.7 V through the 500 ohm source). A well
that reached the input before the small plates (T, B0, B5) would forward-bias them. Each well comes
from the safe side afterwards: the n-well from above and the p-well from below.

| Device (per side) | NMOS | PMOS | Reason |
|---|---|---|---|
| Well gate, input to n-well | 6 | 6 | about 1.4 pF of n-well and PMOS junctions |
| Well gate, input to p-well | 3 | 3 | about 0.6 pF of p-well and NMOS junctions |
| n-well reset to VDD | | 24 + 24 in series | holds the well when the drivers kick the plates; one 8 um device leaked 0.66 mV onto a 0.05 V input at ff_hot |
| p-well reset to VSS | 8 | | holds the well at ground when the drivers kick the plates |
| BODY delay, four inverters | 0.42/4 | 0.42/4 | long channels for the delay |
| BODYB gate (NAND of SMP, TPSH and the delayed SMP) | 3 | 2 | about 43 um of gate |
| BODY inverter | 3 | 6 | about 114 um of gate |

The n-well gate's NMOS sits in the p-well and its PMOS in the n-well, and likewise for the p-well
gate, so both gates get the same body benefit as the bit gates once the wells are near the input.

The wells were sized from the area that the transistors need. The n-well holds about 950 um of
PMOS (378 um of bits and T, 561 um of trims, 9 um of well gate). In 6 um fingers at about 0.55 um a
finger that is a strip of about 100 by 8 um, or 800 um2 with 216 um of edge. The p-well holds about
390 um of NMOS, about 42 by 8 um (336 um2, 100 um of edge), and the deep n-well reaches about
1.5 um beyond it (495 um2, 112 um of edge). The well-to-substrate and p-well-to-deep-n-well
junctions are kit diodes in the schematic. The kit's own well diodes stop ngspice's transient, so
both are the n+ diode (pw2nd_05v5 with rs_int=0) at the area that gives the same capacitance at
0 V: 207 fF for the n-well and 192 fF for the p-well (ss). Their perimeter stays at 0. With the
wells' perimeters given and the area cut to keep the capacitance, the overrange bench stopped with
"timestep too small" as soon as an input at -0.3 V forward-biased the n-well. The layout will have
to carry these junctions as what they are. The charge that the wells drew in the transient (below) puts the whole n-well
node, MOS junctions included, at about 1.4 pF and the p-well node at about 0.7 pF.

## Sampler sizes

All devices have L = 0.15 um unless given. Widths are per device, in um.

| Device | NMOS | PMOS | Reason |
|---|---|---|---|
| Transmission gate, per unit of capacitor | 6 | 6 | keeps (Rs + Ron) C under 20 ns at ss_cold |
| B9, B4 and R9_5 gates (16 units) | 96 | 96 | scaled |
| Trim gate R<k>_0 (half unit) | 3 | 3 | scaled |
| Reset switch on TOPx | 2 | | about 1.3 kohm at ss_cold on 1.4 pF |
| Reset switch on LSBx | 4 | | about 0.65 kohm on the LSB node's 5.8 pF (5.0 to 6.7 pF over the corners) |
| SMP buffer, first stage | 1 | 2 | drives the SMPH stage |
| SMP buffer, NMOS-gate and PMOS-gate stages | 8 | 16 | 756 um of bit and T gate (about 1.3 pF) each, and up to 1122 um more of enabled trims at the start of tracking |
| TPS buffer | 0.42, 1 | 0.84, 2 | 4 um of top-plate switch gate and the body gate |
| TPSL buffer | 0.42, 1 | 0.84, 2 | 8 um of LSB-node switch gate |
| Trim enable inverter, j = 0..2, 3, 4, 5 | 0.42, 0.5, 1, 2 | 0.84, 1, 2, 4 | the pass gates' PMOS |
| Trim pass gates to SMPH and SMPL, each | a sixteenth of the switch, at least 0.42 | the same | the trim switch's gate at SMPH's edge |
| Trim gate resets, to VSS and to VDD | 0.42 | 0.42 | slow turn-off at the end of tracking |

Equal NMOS and PMOS widths give the lowest peak resistance for a given total width (DC sweep at
ss_cold, 1.62 V, -40 C). A plain NMOS at VCMT measured 2.6 kohm um at ss_cold (W = 1 um, gate at
1.62 V), and the reset switches were sized from that figure.

## Ports

The port order is VINP VINN VCMT TPS SMP, the P trim enables (SPR5_0 to SPR9_5), the N trim
enables, TOPP TOPN LSBP LSBN, the P sampled plates (every element but H, in the elements' order),
the N sampled plates, the wire-load ports, and VDD VSS. The wire-load ports carry no signal of
their own. They bring out long internal nets so that adc_core can hang their wire estimates on
them.

| Port | Net | Wire estimate |
|---|---|---|
| SMPH | NMOS gates of the bit and T switches, both sides, and of the enabled trims through their pass gates | 30 fF |
| SMPL | PMOS gates of the bit and T switches, both sides, and of the enabled trims through their pass gates | 30 fF |
| TPSH | gates of the four reset switches | 5 fF |
| BODY | well gates and n-well resets, both sides | 20 fF |
| BODYB | well gates and p-well resets, both sides | 20 fF |

## Reference driver sizes

Each element and side has its own split-gate inverter, a PMOS branch from VREF and an NMOS to VSS,
with gates driven straight from the logic. The PMOS wells sit at VDD. With them at VREF, a plate that
tracked an input above VREF + 0.5 V forward-biased its PMOS drain and pushed the input's current into
the reference (0.78 mA at ff_hot with VINP at VDD + 0.3 V, in the run of sampler_wells outside the
input range that the design review's "Review of the whole converter" reports).

Wells at VDD are not enough on their own. An input above VDD lifts its plates over the high level
of the PMOS gates (VDD), so an off PMOS conducts below threshold from the plate into VREF. A DC deck
gives about 3 uA per um of width at ff_hot with the plate 0.3 V above VDD, and the overrange bench
read 56.5 uA into VREF during tracking with both inputs at VDD + 0.3 V. The PMOS branch is therefore
two PMOS in series, and an NMOS of 0.42 um, gated by the same UP line, holds the node between them
at ground while the driver is off. The plate-side PMOS then leaks to ground, and the VREF-side PMOS
has its gate above its source by VDD - VREF. The middle node is a diffusion shared by the two gates,
without a contact. Note that at each turn-on the keeper and the VREF-side PMOS conduct together for
the short time that UP spends between their thresholds, which draws a little charge from VREF to
ground. No bench measures that charge yet.

| Element size | PMOS, each of two in series | NMOS |
|---|---|---|
| 16 units (B9, R9_5) | 24 | 1 (R9_5: 2) |
| 16 units (B4) | 16 | 1 |
| 8 units (B8, B3, R<k>_4) | 8 (R9_4: 12) | 0.5 |
| 4 units | 4 (R9_3: 6) | 0.42 |
| 2 units | 2 (R9_2: 3) | 0.42 |
| 1 unit or less (B5, B0, T, H, R<k>_0, R<k>_1) | 3.36 (R9_0, R9_1: 5.04) | 0.84 |

Trims R<k>_2 and R<k>_3 have 0.84 um NMOS. The keeper is 0.42 um on every element.

With its well at VDD a PMOS has 19.5 kohm um at ss_cold with 1.2 V of gate drive, against 13.5 with
the well at VREF, and the NMOS 0.84 kohm um. Each PMOS of the pair is four times the width that
one PMOS had with its well at VREF, and six times on B9 and its trims. Settling alone would need much
less: by hand B9 settles with a time constant near 1 ns, against the 5.5 ns that 0.1 LSB in 50 ns
allows. The width is set by the top nodes instead. At a trial some plates rise through their PMOS
while others fall through their NMOS, and the top node follows the faster side. With each PMOS at
twice the old width, TOPN fell to -0.40 V at a trial at ss_cold (sampler_wells at full scale), and
with four times on B9 as well TOPP still reached -0.30 V at full scale's first trial, where every
plate but B9 and its trims falls.

The NMOS sizes are unchanged. Speed alone would allow minimum widths on the small elements. They are
twice that because a plate at ground must stay above ground while its neighbours and the top plate
move. On the drawn array a half-unit trim's met2 track runs beside other elements' tracks for a whole
row, up to 20 fF of coupling against about 30 fF of its own. With minimum-width drivers the half-unit
trim R8_0 fell to 0.38 V below ground at sf, 1.62 V and -40 C when the R7 plates beside it fell, and a
disabled R9_5 fell to 0.31 V below ground when the drivers took the plates after sampling
(sampler_wells bench, `make crossings`, extracted array).

## Results

The sampler bench runs the sampler with the cdac and the reference drivers as its loads, a 500 ohm
source on each input and VCMT from 0.5 V through 73 kohm with 10 pF. That source is softer than the
bias block's leg (6.2 kohm while TPS or TPSL is high), so the reset errors here are an upper bound.
The logic signals come through 200 ohm with 0.3 ns edges. The transient starts from the last
conversion's plates, with the LSB nodes 0.15 V off VCMT, tracks at VINP = 0.9 V and VINN = 0.3 V,
and then switches the drivers to the first trial code. Reset errors are read 0.15 ns before TPS
crosses VDD/2, and drv_settle_mv is the top-plate differential 50 ns after the drivers switch,
against its value 125 ns after. Ron C comes from the AC lag of the B9 and B0 plates at 1 MHz, at 33
input levels from 0 to 1.2 V with the N side at 1.2 V minus the P side: tau = Im(1/H)/omega, first
with the source at the pin (ronc) and then through 500 ohm (settle_tau_ns). The operating point of
each sweep point has SMP and TPS high, so the wells sit at the input through their gates, and
well_dc_err_mv is the largest distance of any well from its input there.

The figures come from `signoff sim signoff/ciel_probe.toml sampler --corner CORNER --out
build/signoff/FOLDER`, with the sampler and the drivers from the schematic and the array extracted,
without mismatch. ss_cold is the 1.62 V, -40 C corner on which the drivers' settling is judged.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| reset_err_top_mv | 0.0010 | 0.0018 | 0.0007 | |
| reset_err_lsb_mv | 0.0022 | 0.0037 | 0.0019 | |
| track_err_mv (B9 plate at 0.9 V) | 0.0001 | 0.0003 | 0.0000 | |
| drv_settle_mv | 0.0042 | 0.0007 | 0.0000 | 0.1 LSB (0.21 mV at the top plates) |
| ronc_max_ns | 0.056 | 0.621 | 0.020 | |
| ronc_min_ns | 0.0055 | 0.0060 | 0.0059 | |
| ronc_spread_ns | 0.050 | 0.614 | 0.013 | 0.8 |
| settle_tau_ns | 3.12 | 3.74 | 2.88 | 20 |
| well_dc_err_mv | 0.00004 | 0.0003 | 0.025 | |

The spread of Ron C meets its 0.8 ns budget at all three corners, against 11.3 ns with the bodies at
the rails. It rose from 0.528 to 0.614 ns at ss_cold with the new drivers and trim gates, and the
cause was not isolated. The sweep does not cover the crossings between these corners.

## Well switching

The sampler_wells bench runs three whole conversions at the converter's timing (8 MHz, 2 us
frames) at full scale: VINP at 0, 0.6 and 1.2 V and VINN at 1.2 V minus VINP, each through 500 ohm,
with VCMT as in the sampler bench. Every bit is dropped in the first frame, only B9 is kept in the
second, and every bit is kept in the third, and the plates start from the third frame's code. So the
first frame tracks 0 V on the P side from plates at VREF, and the third tracks 1.2 V from plates
mostly at ground, which are the hardest starts for the n-well and the p-well. Every trim is enabled
except R9_5, whose plate its driver holds at ground.

well_forward_mv is the largest forward bias, over the whole run, of any junction on a well, a plate,
a top node or an LSB node: n+ inputs, plates and switch nodes in the isolated p-wells, p+ inputs,
plates and switch nodes in the switched n-wells, n+ inputs and plates at ground (trim switches and
every driver NMOS), plates against the drivers' n-well at VDD, each well against VDD and ground, and
the n+ drains of the reset switches on TOPP, TOPN, LSBP and LSBN. The bench prints the worst
junction's name, the worst off the top and LSB nodes, and the lowest voltage of each of those nodes
as comments. well_charge_pc is the charge through the well gates from cycle 0 to the sampling
instant, the n-well's and the p-well's magnitudes added, for the worse side and frame. track_err_mv is
the largest error of the B9 and B0 plates of either side against the source at the sampling
instant.

The figures come from `signoff sim signoff/ciel_probe.toml sampler_wells --corner CORNER --out
build/signoff/FOLDER`, schematic sampler and drivers, extracted array.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| well_forward_mv | 240.2 | 270.7 | 297.3 | 300 |
| worst junction | NB7 below ground | PB8 below ground | NB6 below ground | |
| lowest TOPP, TOPN (V) | -0.099, -0.088 | -0.261, -0.182 | -0.077, -0.078 | |
| lowest LSBP, LSBN (V) | -0.226, 0.284 | -0.258, 0.251 | -0.221, 0.276 | |
| well_charge_pc | 2.51 | 2.36 | 2.69 | |
| track_err_mv | 0.0019 | 0.0025 | 0.046 | |

The row holds at all three corners, by 2.7 mV at ff_hot. At tt and ff_hot the worst junction is an
N plate's driver drain at the end of the third frame's tracking. With VINN at 0 V, the switches'
channel charge takes the input and every N plate with it to -0.30 V (ff_hot) as SMPH falls, and the
N plates' driver drains sit in grounded p-wells. At ss_cold it is B8's driver drain at a trial
(-0.27 V). With narrower drivers the same junction fell at the first frame's second trial, where B9
falls through its NMOS faster than B8 rises through its PMOS pair and pulls it down through the top
node. Reading the top and LSB nodes adds no miss. LSBP is the
lowest of them (-0.26 V at ss_cold, at the third frame's first trial, where every LSB plate falls
from 1.2 V), and TOPP reaches -0.26 V there. The T plate, 0.27 V below its p-well at the start of
tracking before the trim gates followed SMPH, now stays at -0.001 V then (ff_hot, a copy of this
bench that saves the waveforms).

Two of the crossings were run with `signoff sim crossings/crossings.toml sampler_wells --corner
CORNER`. At ss_hot_low the row reads 224.1 mV (LSBP). At sf_cold_low it reads 387.2 mV, a miss, on
the half-unit trim NR8_0 below ground when the R7 plates beside its track fall at the first frame's
B7 trial. The drivers of the previous design read 262.4 mV on NR8_0 on the same bench there, and
340.0 mV on TOPP. The cause was not isolated. With the small elements' NMOS at 1.26 um, the R7
trims' included, it grew to 443.2 mV. The other crossings were not run.

The n-well gives up about 2.3 pC (ss_cold) to 2.7 pC (ff_hot) when it falls from VDD to 0 V, and the
p-well takes 0.7 to 0.8 pC when it rises to 1.2 V. This charge settles through the 500 ohm source
long before the sampling instant, so the plates then sit within 0.05 mV of the source. The largest
error is at ff_hot, where a single 8 um n-well reset had leaked enough to move a 0.05 V input by
0.66 mV. The stacked reset brought that down to 0.046 mV.

## Overrange

VINP and VINN may each go from -0.3 V to VDD + 0.3 V. The overrange bench takes each input alone to
each limit with the other at 0.6 V, and then both together to each limit, one case a frame (six
frames of 2 us), through 500 ohm each and with VCMT as in the sampler bench. The drivers take the
first trial code when SMP falls and, 125 ns later, the code that the clamped conversion ends on:
every bit dropped for a negative case, every bit kept for a positive one, and B9 alone when both
inputs sit at one limit. Every trim is enabled except R9_5.

vref_ua is the largest magnitude, over the six cases, of the current into VREF averaged over
tracking (SMP high). The bench also prints, as comments, each case's average over the conversion up
to the next case's input step. forward_mv is the largest forward bias of any junction over the run,
read as in sampler_wells, and the bench names the worst junction and the worst off the top and LSB
nodes. A measure that fails keeps the value set before it (1 A), and a transient that stops early
sets forward_mv to 10 V, so neither can read as a pass.

The figures come from `signoff sim signoff/ciel_probe.toml overrange --corner CORNER --out
build/signoff/FOLDER`, schematic sampler and drivers, extracted array.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| vref_ua (tracking) | 0.0078 | 0.0071 | 0.012 | overrange_vref_current, at most 1 |
| current into VREF in conversion, uA, most positive and most negative case | 10.5, -16.6 | 2.4, -16.7 | 125.9, -68.8 | |
| forward_mv | 551.3 | 480.8 | 524.0 | overrange_forward, at most 300 |
| worst junction | TOPN below ground | TOPN below ground | TOPP below ground | |
| worst off the top and LSB nodes, mV | 490.6 (NR6_3) | 438.2 (NB8) | 498.6 (NR6_3) | |

The current into VREF over tracking now stays near 0.01 uA at every corner. With single PMOS drivers
whose wells sat at VDD it was 56.5 uA at ff_hot, and with their wells at VREF the design review
reports 0.78 mA.

During the conversion an input beyond a rail still reaches its plates below threshold through the
sampling switches, whose gates sit at that rail, and the drivers carry that current to VREF or to
ground. At ff_hot that is up to 125.9 uA into VREF (VINN at VDD + 0.3 V, every N plate at VREF) and
68.8 uA out of it (both inputs at -0.3 V). No row covers it yet.

The forward-bias row is missed at every corner, for two reasons that the drivers do not touch.

- An input above VDD drives its own side's top node below ground through the conversion. Its plates
  sample about VDD + 0.3 V against a top node held at VCMT, no code brings them back within VREF, and
  by hand the first trial pushes the top node toward -0.9 V. Its reset switch's drain clamps it
  (TOPN at -0.55 V at tt).
- An input at -0.3 V forward-biases by 0.3 V, while it tracks, every n+ junction on the pin in a
  grounded p-well (the trim switches) and its switched n-well against the substrate. At the end of
  tracking the switches' channel charge takes the pin and the plates lower still (a trim plate,
  NR6_3, at -0.49 V at tt).

Neither can be brought under 300 mV, and the row stays open on signoff/pending.

At -0.3 V through 500 ohm the pin's own junctions already sit at 299.66 mV at tt (292.99 mV at ff_hot,
where they draw about 14 uA). At the end of tracking only the NMOS halves of the switches are on, so
their channel charge, about 1.75 pC a side (843 um of NMOS), all has one sign. It takes the pin and every
plate of that side down together, by 0.19 V at tt. Every switch is 6 um per unit of capacitance, so the
small trim plates fall no further than the bits. Leaving through the source within 0.34 mV would take
2.6 us, and the end of tracking has 62.5 ns between TPS and SMP.

At VDD + 0.3 V the top node after the first trial sits at VCMT + alpha (VREF/2 - Vs), with alpha about
0.86 and Vs the sampled level: -0.79 V at tt, -0.64 V at ss_cold and -0.95 V at ff_hot. Holding it at
-0.3 V means taking 0.5 to 0.9 pC off each top node within the drivers' edge of about 2 ns, with a device
that stays off at -0.26 V, where TOPP goes in range at ss_cold. A gate-grounded NMOS carries about 1 nA
per um at -0.3 V at tt. Keeping the plates under the 1.53 V that would hold -0.3 V is no easier, since the
same plates must track 1.2 V exactly and a PMOS gated at VREF already leaks 5.8 nA per um at 1.2 V at
ff_hot.

Three tries are in the sampler notes: a slow opening of every switch, gate-grounded clamps on the top and
LSB nodes, and wider clamps on the top nodes alone. The lowest figure, 503.1 mV at tt, 437.5 mV at ss_cold
and 500.8 mV at ff_hot, came from the top-node clamps, which were not kept because the charge that they add
in a positive overrange stays on the top node and took TOPP's margin below TOPN at code 1023 from 68 to 4 mV
at ff_hot. The figures are from the overrange, sampler and sampler_wells benches (`signoff sim`, schematic
sampler and drivers, extracted array) on copies of the sampler with each change.

For the datasheet these runs support an absolute input range of -0.3 V to VDD + 0.3 V on each input,
shown with a 500 ohm source, and no more than 0.012 uA into VREF while a conversion tracks an input
at those limits.
