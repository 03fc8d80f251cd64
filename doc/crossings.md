# Crossings of the ranges

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high
supply and heat. The specification's ranges also allow the crossings below, which `make crossings` runs
once, outside CI: each block's shortest bench at each crossing, then one calib run at the crossing that
the block benches show worst. The corners live in crossings/crossings.toml, outside signoff/, so CI
never runs them. The process names are the kit's: sf is slow NMOS with fast PMOS, fs the reverse, and
res and cap move the kit's resistor and MIM capacitor corners.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 125 C | typical |
| ff_hot_low | ff | 1.62 V | 125 C | typical |
| ff_cold_low | ff | 1.62 V | -40 C | typical |
| sf_cold_low | sf | 1.62 V | -40 C | typical |
| fs_cold_low | fs | 1.62 V | -40 C | typical |
| sf_hot_high | sf | 1.98 V | 125 C | typical |
| fs_hot_high | fs | 1.98 V | 125 C | typical |
| ss_cold_rclow | ss | 1.62 V | -40 C | res and cap low |
| ff_hot_rchigh | ff | 1.98 V | 125 C | res and cap high |

## Block benches

Run on 2026-12-22 with `make crossings CROSSING_CALIB=ss_cold_rclow JOBS=6` on this revision; the table
is printed by `python3 scripts/crossings_table.py build/crossings`. The array and the comparator are the
extracted layouts; the sampler, the reference drivers and the bias block are schematics. No mismatch is
applied.

| Crossing | Ron C spread (ns) | Settling tau (ns) | LSB reset error (mV) | Junction forward bias (mV) | Comparator delay (ns) | Comparator noise (mV rms) | e (%) | Needed trim of MSB 9, P (u) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.0606 | 3.19 | 0.0043 | 277.8 | 1.625 | 0.186 | 3.024 | 15.09 |
| ff_hot_low | 0.0393 | 3.03 | 0.0032 | 257.0 | 1.156 | 0.221 | 3.024 | 15.09 |
| ff_cold_low | 0.1825 | 3.02 | 0.0020 | 220.4 | 1.381 | 0.142 | 3.024 | 15.09 |
| sf_cold_low | 0.4072 | 3.20 | 0.0025 | 263.9 | 1.944 | 0.128 | 3.024 | 15.09 |
| fs_cold_low | 0.2094 | 3.14 | 0.0033 | 225.9 | 1.587 | 0.125 | 3.024 | 15.09 |
| sf_hot_high | 0.0155 | 3.08 | 0.0022 | 261.7 | 0.977 | 0.191 | 3.024 | 15.09 |
| fs_hot_high | 0.0192 | 3.21 | 0.0025 | 273.7 | 1.010 | 0.191 | 3.024 | 15.09 |
| ss_cold_rclow | 0.4773 | 3.15 | 0.0030 | 239.9 | 2.082 | 0.133 | 3.150 | 15.71 |
| ff_hot_rchigh | 0.0162 | 3.30 | 0.0023 | 258.5 | 0.878 | 0.202 | 2.914 | 14.55 |
| Limit | 0.8 | 20 | | 300 | 40 | 0.45 | | |

The columns are the sampler bench's ronc_spread_ns, settle_tau_ns and reset_err_lsb_mv, the
sampler_wells bench's well_forward_mv, the comp bench's delay_ns and noise_mv (at the crossing's own
temperature), and the cdac_weights bench's e_pct and needed_trim_p9_u. The limits are the project's rows
on the sampler and sampler_wells benches (0.8 ns, 300 mV), the specification's comp_delay and comp_noise,
and the sampler's settling budget. The array's weights move only with the capacitor corner, so e and the
needed trim repeat wherever cap is typical.

Every figure is within its limit. The largest forward bias is the T plate in the P side p-well at the
start of tracking at six crossings, the disabled trim R9_5 at ff_cold_low and the half-unit trim R8_0 at
sf_cold_low. The first run of this target, with minimum-width drivers on the small elements, read
376.5 mV at sf_cold_low, 316.1 mV at sf_hot_high and 311.7 mV at ff_hot_rchigh: a plate held at ground
by a 0.42 um driver was pulled below ground by its neighbours' tracks on the drawn array and by the top
plate. The drivers were widened (see the sampler notes), and the table above is the run after that fix.

The tables on this page are those of the revision before the drivers' PMOS moved into wells at VDD and
the trim switches began to follow SMPH and SMPL, and `make crossings` has not been rerun since. The
sampler_wells bench alone, now at full scale, was run at two crossings after that change
(`signoff sim crossings/crossings.toml sampler_wells --corner CROSSING`): 224.1 mV at ss_hot_low, and
387.2 mV at sf_cold_low, on the half-unit trim R8_0 when the R7 plates beside its track fall. That is
over the 300 mV of the project's row, and the earlier drivers read 262.4 mV on the same junction at full
scale (340.0 mV on TOPP). A wider NMOS on the small element made it worse (443.2 mV). It is open, and it
stands in signoff/pending.

## calib at the worst crossing

ss_cold_rclow is the crossing that the block benches show worst: it has the largest Ron C spread, the
slowest comparator, and the largest e and needed trim, which is the top end of the trim window of MSBs 8
and 9 (the trim window note). calib ran there once, on the extracted array and comparator, without
mismatch:

`signoff sim crossings/crossings.toml calib --corner ss_cold_rclow --out build/crossings/calib`, run
on 2026-12-22 by the same `make crossings`:

| Figure | ss_cold_rclow | Limit |
|---|---|---|
| dc_err_lsb | 0.40 | 2.5 |
| testmode_err_lsb | 0.1439 | 0.75 (0.5 stretch) |
| offset_before_trim_lsb | 8 | reported |
| offset_lsb (after trim) | -1 | reported |
| vcmt_dev_mv | 2.113 | 5 |
| analog_ua (at 1.62 V) | 113.2 | reported here; the row is at tt |
| cpu_minutes | 8.44 | |

| MSB | P word (LSB) | P charge sharing (LSB) | P trim | N word (LSB) | N charge sharing (LSB) | N trim |
|---|---|---|---|---|---|---|
| 5 | 3.625 | 3.606 | 1 | 3.375 | 3.519 | 2 |
| 6 | 3.375 | 3.260 | 2 | 2.875 | 3.014 | 4 |
| 7 | 2.625 | 2.673 | 5 | 2.000 | 1.951 | 8 |
| 8 | 1.375 | 1.362 | 10 | -0.250 | -0.154 | 17 |
| 9 | 2.875 | 2.945 | 20 | -0.250 | -0.114 | 33 |

The DC codes at +-0.22, +-0.66 and +-1.1 V were 605, 417, 793, 229, 980 and 42, within 0.40 LSB of
their ideal values once the offset is removed. Each MSB's word is measured with the trims below it
already written, so a trim one code low on MSB 5 of the P side carries up through the P side's words:
the P trims (1, 2, 5, 10, 20) sit below the N side's (2, 4, 8, 17, 33) without any error in the words,
which stay within 0.144 LSB of charge sharing. Every trim is inside its range; MSB 5 of the P side, at
code 1, is the closest to an end, as the trim window note predicts for its lower margin.
