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
| BODYB gate (NAND of SMP, TPSH and the delayed SMP) | 3 | 2 | about 26 um of gate |
| BODY inverter | 3 | 6 | about 80 um of gate |

The n-well gate's NMOS sits in the p-well and its PMOS in the n-well, and likewise for the p-well
gate, so both gates get the same body benefit as the bit gates once the wells are near the input.

The wells were sized from the area that the transistors need. The n-well holds about 950 um of
PMOS (378 um of bits and T, 561 um of trims, 9 um of well gate). In 6 um fingers at about 0.55 um a
finger that is a strip of about 100 by 8 um, or 800 um2 with 216 um of edge. The p-well holds about
390 um of NMOS, about 42 by 8 um (336 um2, 100 um of edge), and the deep n-well reaches about
1.5 um beyond it (495 um2, 112 um of edge). The well-to-substrate and p-well-to-deep-n-well
junctions are kit diodes in the schematic. The kit's own well diodes stop ngspice's transient, so
both are the n+ diode (pw2nd_05v5 with rs_int=0) at the area that gives the same capacitance at
0 V: 207 fF for the n-well and 192 fF for the p-well. The layout will have to carry these junctions
as what they are. The charge that the wells drew in the transient (below) puts the whole n-well
node, MOS junctions included, at about 1.4 pF and the p-well node at about 0.7 pF.

## Sampler sizes

All devices have L = 0.15 um unless given. Widths are per device, in um.

| Device | NMOS | PMOS | Reason |
|---|---|---|---|
| Transmission gate, per unit of capacitor | 6 | 6 | keeps (Rs + Ron) C under 20 ns at ss_cold |
| B9, B4 and R9_5 gates (16 units) | 96 | 96 | scaled |
| Trim gate R<k>_0 (half unit) | 3 | 3 | scaled |
| Reset switch on TOPx | 2 | | about 1.3 kohm at ss_cold on 1.4 pF |
| Reset switch on LSBx | 4 | | about 0.65 kohm on the 5.2 pF LSB node |
| SMP buffer, first stage | 1 | 2 | drives the SMPH stage |
| SMP buffer, NMOS-gate and PMOS-gate stages | 8 | 16 | 756 um of gate (about 1.3 pF) each |
| TPS buffer | 0.42, 1 | 0.84, 2 | 4 um of top-plate switch gate and the body gate |
| TPSL buffer | 0.42, 1 | 0.84, 2 | 8 um of LSB-node switch gate |
| Trim enable inverter, j = 0..2, 3, 4, 5 | 0.42, 0.5, 1, 2 | 0.84, 1, 2, 4 | PMOS gate of its trim |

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
| SMPH | NMOS gates of the bit and T switches, both sides | 30 fF |
| SMPL | PMOS gates of the bit and T switches, both sides | 30 fF |
| TPSH | gates of the four reset switches | 5 fF |
| BODY | well gates and n-well resets, both sides | 20 fF |
| BODYB | well gates and p-well resets, both sides | 20 fF |

## Reference driver sizes

Each element and side has its own split-gate inverter, a PMOS from VREF (n-well at VREF) and an
NMOS to VSS, with gates driven straight from the logic. Since the logic swings to VDD, which is
above VREF, a high UP keeps the PMOS firmly off.

| Element size | PMOS | NMOS |
|---|---|---|
| 16 units (B9, B4) | 4 | 1 |
| 8 units (B8, B3, R<k>_4) | 2 | 0.5 |
| 4 units | 1 | 0.42 |
| 2 units | 0.5 | 0.42 |
| 1 unit or less (B5, B0, T, H, R<k>_0, R<k>_1) | 0.84 | 0.84 |

Trims R<k>_2 and R<k>_3 have 0.84 um NMOS, and R9_5 (16 units) has a 2 um NMOS against B9's 1 um.

The PMOS has about 11 kohm um at ss_cold with 1.2 V of gate drive, and the NMOS 0.84 kohm um. A
plate then settles with a time constant of about 2 ns, against the 5.5 ns that 0.1 LSB in 50 ns
allows. Speed alone would allow minimum widths on the small elements. They are twice that because
a plate at ground must stay above ground while its neighbours and the top plate move. On the drawn
array a half-unit trim's met2 track runs beside other elements' tracks for a whole row, up to 20 fF
of coupling against about 30 fF of its own. With minimum-width drivers the half-unit trim R8_0 fell
to 0.38 V below ground at sf, 1.62 V and -40 C when the R7 plates beside it fell, and a disabled
R9_5 fell to 0.31 V below ground when the drivers took the plates after sampling (sampler_wells
bench, `make crossings`, extracted array). The wider drivers hold both under 0.27 V (below).

## Results

The sampler bench runs the sampler with the cdac and the reference drivers as its loads, a 500 ohm
source on each input and VCMT through 73 kohm with 10 pF (the bias block's output). The logic
signals come through 200 ohm with 0.3 ns edges. The transient starts from the last conversion's
plates, with the LSB nodes 0.15 V off VCMT, tracks at VINP = 0.9 V and VINN = 0.3 V, and then
switches the drivers to the first trial code. Reset errors are read 0.15 ns before TPS crosses
VDD/2, and drv_settle_mv is the top-plate differential 50 ns after the drivers switch, against its
value 125 ns after. Ron C comes from the AC lag of the B9 and B0 plates at 1 MHz, at 33 input
levels from 0 to 1.2 V with the N side at 1.2 V minus the P side: tau = Im(1/H)/omega, first with
the source at the pin (ronc) and then through 500 ohm (settle_tau_ns). The operating point of each
sweep point has SMP and TPS high, so the wells sit at the input through their gates, and
well_dc_err_mv is the largest distance of any well from its input there.

All figures are from the schematic, run on 2026-12-22 with
`signoff sim signoff/dev_sampler.toml sampler --corner CORNER --out build/signoff/FOLDER`, where
signoff/dev_sampler.toml is the project configuration plus the sampler_wells bench, without
mismatch.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| reset_err_top_mv | 0.0009 | 0.0017 | 0.0008 | |
| reset_err_lsb_mv | 0.0021 | 0.0036 | 0.0018 | |
| track_err_mv (B9 plate at 0.9 V) | 0.0001 | 0.0001 | 0.0001 | |
| drv_settle_mv | 0.0000 | 0.0000 | 0.0001 | 0.1 LSB (0.21 mV at the top plates) |
| ronc_max_ns | 0.048 | 0.533 | 0.017 | |
| ronc_min_ns | 0.0050 | 0.0055 | 0.0053 | |
| ronc_spread_ns | 0.043 | 0.528 | 0.011 | 0.8 |
| settle_tau_ns | 2.76 | 3.28 | 2.52 | 20 |
| well_dc_err_mv | 0.00004 | 0.0003 | 0.025 | |

The spread of Ron C now meets its 0.8 ns budget at all three corners. At ss_cold the peak is at
0.96 V for both B9 and B0 (0.53 ns), against 11.3 ns with the bodies at the rails. The sweep does
not cover the crossings between these corners.

## Well switching

The sampler_wells bench runs three whole conversions at the converter's timing (8 MHz, 2 us
frames) with VINP at 0.05, 0.6 and 1.15 V and VINN at 1.2 V minus VINP. Every bit is dropped in the
first frame, only B9 is kept in the second, and every bit is kept in the third, and the plates start
from the third frame's code. So the first frame tracks 0.05 V on the P side from plates at VREF, and
the third tracks 1.15 V from plates mostly at ground, which are the hardest starts for the n-well
and the p-well. Every trim is enabled except R9_5, whose plate its driver holds at ground.

well_forward_mv is the largest forward bias, over the whole run, of any junction on a well or a
plate: n+ inputs, plates and switch nodes in the isolated p-wells, p+ inputs, plates and switch
nodes in the switched n-wells, trim n+ nodes in the grounded p-well, and each well against VDD and
ground. well_charge_pc is the charge through the well gates from cycle 0 to the sampling instant,
the n-well's and the p-well's magnitudes added, for the worse side and frame. track_err_mv is the
largest error of the B9 and B0 plates of either side against the source at the sampling instant.

The figures come from the schematic, run on 2026-12-22 with
`signoff sim signoff/dev_sampler.toml sampler_wells --corner CORNER --out build/signoff/FOLDER`.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| well_forward_mv | 255.7 | 228.0 | 265.0 | 300 |
| well_charge_pc | 2.48 | 2.33 | 2.66 | |
| track_err_mv | 0.0020 | 0.0020 | 0.040 | |

These figures are from `signoff sim signoff/ciel_probe.toml sampler_wells --corner CORNER` with the
extracted array and the present drivers. At all three corners the largest forward bias is now the
T plate in the P side p-well at the start of tracking, when the plates share their charge with the
input before the wells move. With minimum-width drivers on the small elements it had been the
disabled trim R9_5 (295.1 mV at tt, 284.4 at ss_cold, 284.7 at ff_hot), and at the crossings up to
376.5 mV on R8_0 (see the crossings note).

The n-well gives up about 2.2 pC (ss_cold) to 2.6 pC (ff_hot) when it falls from VDD to 0.05 V, and
the p-well takes 0.6 to 0.8 pC when it rises to 1.15 V. This charge settles through the 500 ohm
source long before the sampling instant, so the plates then sit within 0.05 mV of the source. The
largest error is at ff_hot, where a single 8 um n-well reset had leaked enough to move a 0.05 V
input by 0.66 mV. The stacked reset brought that down to 0.042 mV.
