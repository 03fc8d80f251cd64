# Sampler and reference drivers

The sampler is a plain bottom-plate sampler. During cycles 0 to 2 a CMOS transmission gate ties
each bottom plate to VINP (P side) or VINN (N side), and four NMOS switches hold TOPP, TOPN, LSBP
and LSBN at VCMT (0.5 V). TPS opens the NMOS switches first, on the falling edge of cycle 2, which
is the sampling instant. SMP then opens the transmission gates on the rising edge of cycle 3, so
their charge injection lands on the driven side and not on the floating top plates. The reference
drivers take over the plates at the same edge.

Every element that samples has its own transmission gate, scaled with its capacitor. The bits and
T share one SMP buffer. Each trim cap has its own gate, enabled by its own SPR or SNR line, so a
disabled trim never samples. H has no gate, because it never samples.

## Sampler sizes

All devices have L = 0.15 um. Widths are per device, in um.

| Device | NMOS | PMOS | Reason |
|---|---|---|---|
| Transmission gate, per unit of capacitor | 6 | 6 | keeps (Rs + Ron) C under 20 ns at ss_cold |
| B9 and B4 gates (16 units) | 96 | 96 | scaled |
| Trim gate R<k>_0 (half unit) | 3 | 3 | scaled |
| Reset switch on TOPx | 2 | | about 1.3 kohm at ss_cold on 1.4 pF |
| Reset switch on LSBx | 4 | | about 0.65 kohm on the 5 pF LSB node |
| SMP buffer, first stage | 1 | 2 | drives the two large stages |
| SMP buffer, NMOS-gate and PMOS-gate stages | 8 | 16 | 756 um of gate (about 1.3 pF) each |
| TPS buffer | 0.42, 1 | 0.84, 2 | 12 um of switch gate |
| Trim enable inverter, j = 0..2, 3, 4 | 0.42, 0.5, 1 | 0.84, 1, 2 | PMOS gate of its trim |

Equal NMOS and PMOS widths give the lowest peak resistance for a given total width (DC sweep at
ss_cold, 1.62 V, -40 C). The gate is nearly off around 0.9 V there, with a peak of about
1.2 Mohm um at 0.88 V for each device width. A plain NMOS at VCMT measured 2.6 kohm um at ss_cold
(W = 1 um, gate at 1.62 V), and the reset switches were sized from that figure.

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
| 1 unit or less (B5, B0, T, H, R<k>_0, R<k>_1) | 0.42 | 0.42 |

The PMOS has about 11 kohm um at ss_cold with 1.2 V of gate drive, and the NMOS 0.84 kohm um. A
plate then settles with a time constant of about 2 ns, against the 5.5 ns that 0.1 LSB in 50 ns
allows.

## Results

The sampler bench runs the sampler with the cdac and the reference drivers as its loads, a 500 ohm
source on each input and VCMT through 73 kohm with 10 pF (the bias block's output). The logic
signals come through 200 ohm with 0.3 ns edges. The transient starts from the last conversion's
plates, with the LSB nodes 0.15 V off VCMT, tracks at VINP = 0.9 V and VINN = 0.3 V, and then
switches the drivers to the first trial code. Reset errors are read 0.15 ns before TPS crosses
VDD/2, and drv_settle_mv is the top-plate differential 50 ns after the drivers switch, against its
value 125 ns after. Ron C comes from the AC lag of the B9 and B0 plates at 1 MHz, at 33 input
levels from 0 to 1.2 V with the N side at 1.2 V minus the P side: tau = Im(1/H)/omega, first with
the source at the pin (ronc) and then through 500 ohm (settle_tau_ns).

All figures are from the schematic, run on 2026-12-22 in
build/signoff/ciel_probe.sim.sampler/spec/sampler/CORNER (`make sampler-corners`), without mismatch.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| reset_err_top_mv | 0.0012 | 0.0019 | 0.0010 | |
| reset_err_lsb_mv | 0.0021 | 0.0034 | 0.0018 | |
| track_err_mv (B9 plate at 0.9 V) | 0.0000 | 0.0103 | 0.0001 | |
| drv_settle_mv | 0.0000 | 0.0001 | 0.0001 | 0.1 LSB (0.21 mV at the top plates) |
| ronc_max_ns | 0.134 | 11.27 | 0.034 | |
| ronc_min_ns | 0.0058 | 0.0064 | 0.0062 | |
| ronc_spread_ns | 0.128 | 11.26 | 0.027 | 0.8 |
| settle_tau_ns | 2.70 | 13.88 | 2.42 | 20 |

The spread of Ron C misses its 0.8 ns budget at ss_cold by a factor of 14. Its peak is at 0.90 V
for the unit gate and 0.92 V for B9, and it falls below 1 ns outside 0.82 to 1.05 V. Widening the
gates does not close it, because the plate-side junctions of the gate grow with it. They add about
1.2 fF per um of gate, so Ron C cannot fall below about 1.5 ns at the dead zone whatever the width.
The tt and ff_hot corners meet the budget easily.
