# Overrange and trim-load runs

An input outside the converter's range must not leave anything behind. The converter clamps a code outside
±VREF to 0 or 1023, but an input beyond a rail also forward-biases junctions in the sampler and drivers,
pushes charge into VCMT through the top plates, and can push current into VREF. These runs take the whole
converter on transistors (the array and the comparator from their extracted layouts, the sampler, the
reference drivers and the bias block as schematics) through each overrange case and check that the
conversions after it land where the same inputs landed before. A second check loads the trims after
reset's release, as a chip that reads them from its one-time memory does.

`make overrange` runs them, outside CI. For each corner in `OVERRANGE_CORNERS` (ss_cold, tt and ff_hot by
default) it runs calib through `signoff sim` with no mismatch samples, into `build/overrange/CORNER/calib`,
and then `benches/overrange_run.py`. The script takes the corner's header, netlist and start-up file from
that calib run, with the trims that calib's tester wrote and VCMT's settled level from calib's
charge-sharing deck. It runs two transients side by side, one thread each, and prints one line per case
and a summary into `build/overrange/CORNER.log`. It exits with 2 when a simulation fails or a record or
waveform can't be read, and with 1 when any case fails. One corner takes about 75 minutes of wall time
on a loaded machine (calib 26 to 35 minutes of CPU, then the two transients 33 to 43 minutes each).

## How a run is built

The deck is calib's converter deck with other inputs: the same supplies and source impedances (500 ohm on
each input), the same clock, and sar_logic in Icarus through d_cosim. The digital top,
`benches/overrange_top.sv`, holds calib's trims on the pins before reset and runs no test words. It
releases the boot reset, lets two conversions settle the analog side from its initial state, and
restarts the converter at cycle 40. From there it converts every 16 cycles and prints each code with its
sampling instant, every rise of SMP and every restart.

Each input changes in cycle 14 of the conversion before the one that samples it, after that
conversion's last decision and 250 ns before tracking starts. The script checks that every sample was
taken at least 300 ns after its input changed, and that every code was decided before the next input
arrived, so a code is never read against the wrong input. The in-range inputs are 0, +0.66 and -0.66 V
differential about the 0.6 V common mode. Each run converts them once (the clean codes), then, for each of
its cases, one overrange input followed by the three in-range inputs again.

| Case | VINP | VINN | Run |
|---|---|---|---|
| differential +1.3 V | 1.25 V | -0.05 V | a |
| differential -1.3 V | -0.05 V | 1.25 V | a |
| VINP at VDD + 0.3 V | VDD + 0.3 V | 0.6 V | a |
| VINP at -0.3 V | -0.3 V | 0.6 V | a |
| VINN at VDD + 0.3 V | 0.6 V | VDD + 0.3 V | b |
| VINN at -0.3 V | 0.6 V | -0.3 V | b |
| both at VDD + 0.3 V | VDD + 0.3 V | VDD + 0.3 V | b |
| both at -0.3 V | -0.3 V | -0.3 V | b |
| VINN steps to VDD + 0.3 V during a conversion | 0.6 V | VDD + 0.3 V | a |

The last case differs from VINN at VDD + 0.3 V only in its timing. Its overrange input arrives halfway
through a conversion of the clean -0.66 V input, where calib places its input steps, and that conversion
must land within 1 LSB of its clean code as well. The case stands for the finding in the failures below.

A case passes when each of the three conversions after the overrange one lands within 1 LSB of the same
input's clean code in the same run. Where the ideal code of the overrange input, with the clean 0 V code
as the offset, lies beyond 0 or 1023, the overrange code must also be exactly that end. The other
overrange codes are printed with their ideal code and judge nothing, because an input beyond a rail has
no code to meet.

For the trim load, run b ends with a second restart with every trim pin at 0. The trims are written four
cycles after the release, while the converter still tracks, so the shadow load restarts tracking and the
first conversion samples 12 cycles after the release. The three in-range inputs are then converted and
must land within 1 LSB of the clean codes of the same run, where the trims were on the pins before reset.

Each line also gives two figures over the case's conversions (the overrange one and the three after it,
and for the last case the one before it too), and the range of the top plates during the overrange
conversion itself:

- VREF in: the current into the VREF supply averaged over each tracking phase (from SMP's rise, or the
  restart, to the sampling instant), the largest of the case's. It is negative while the reference supplies
  the converter, and a positive value means that the input pushes current back into the reference.
- VCMT: its deviation from calib's settled level at each of the case's sampling instants, in mV.
- Top plates: the lowest and highest level of TOPP and TOPN from the overrange conversion's sample to
  its code.

## Results

The runs below were made on 2026-12-23 on revision cf6c3b5, where the reference drivers' PMOS sit in wells
at VDD, two in series, and every trim switch follows SMPH and SMPL. Its VCMT leg is 7.6 kohm. The 6.2 kohm
leg came after these runs, and ss_cold, the corner with the largest VCMT kicks, was run again with it on
130d109 (the last table); tt and ff_hot were not. The commands were those of `make overrange`, by hand
for tt and ff_hot:

```
signoff sim signoff/ciel_probe.toml calib --corner CORNER --samples 0 --out build/overrange/CORNER/calib
python3 benches/overrange_run.py --calib build/overrange/CORNER/calib --corner CORNER --out build/overrange/CORNER
```

The array and the comparator are the extracted layouts, and the sampler, the reference drivers and the
bias block are schematics. No mismatch is applied. In the tables the overrange code is the code of the
overrange conversion (with its ideal code where it need not clamp), the codes after are those of 0, +0.66
and -0.66 V after it, and VCMT lists its deviation at each sampling instant of the case in order.

### ss_cold (1.62 V, -40 C)

Calib wrote trims P = 1, 2, 5, 10, 20 and N = 1, 2, 5, 10, 19 (MSB 5 first). The clean codes were 511, 793
and 229 in both runs, with VREF in at -34.40 uA and the top plates between -0.02 and 0.75 V. The two
transients took 42.8 and 40.9 minutes side by side. Every case passes.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 793, 229 | -34.41 | +0.2, -0.2, -0.1, -0.1 | -0.11 to +1.00 | pass |
| differential -1.3 V | clamps to 0 | 511, 793, 229 | -34.41 | -0.2, -0.1, -0.0, -0.1 | -0.14 to +1.00 | pass |
| VINP at VDD + 0.3 V | clamps to 1023 | 511, 793, 229 | -29.32 | +44.8, -33.1, -7.1, -1.6 | -0.57 to +0.59 | pass |
| VINP at -0.3 V | 125 (ideal 127) | 511, 793, 229 | -31.75 | -29.6, +23.0, +4.9, +1.0 | +0.19 to +1.19 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 229 while it steps in | 511, 793, 229 | -29.29 | +0.0, +43.6, -33.1, -7.1, -1.6 | -0.60 to +0.58 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 793, 229 | -29.30 | +43.6, -33.1, -7.1, -1.6 | -0.60 to +0.58 | pass |
| VINN at -0.3 V | 894 (ideal 895) | 511, 793, 229 | -31.78 | -29.4, +22.8, +4.9, +1.0 | +0.13 to +1.19 | pass |
| both at VDD + 0.3 V | 374 (ideal 511) | 511, 793, 229 | -22.36 | +90.0, -63.7, -13.6, -3.0 | -0.79 to +0.59 | pass |
| both at -0.3 V | 341 (ideal 511) | 511, 793, 229 | -28.86 | -58.8, +46.3, +10.0, +2.1 | +0.44 to +1.42 | pass |
| trims loaded after reset |  | 511, 793, 229 | -34.40 | +0.5, +0.1, -0.0 | -0.02 to +0.73 | pass |

### tt (1.8 V, 25 C)

Calib wrote trims P = 1, 2, 5, 10, 20 and N = 2, 4, 8, 17, 33. The clean codes were 511, 793 and 229 in
both runs, with VREF in at -37.70 uA and the top plates between 0.08 and 0.76 V. The two transients took
34.9 and 32.9 minutes. Every case passes.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 793, 229 | -37.69 | -3.4, +1.7, -1.1, +2.1 | +0.00 to +1.01 | pass |
| differential -1.3 V | clamps to 0 | 511, 793, 229 | -37.70 | +1.3, -2.3, -1.7, +2.0 | -0.03 to +1.01 | pass |
| VINP at VDD + 0.3 V | clamps to 1023 | 511, 793, 229 | -33.08 | +33.3, -28.3, -5.5, +1.5 | -0.61 to +0.59 | pass |
| VINP at -0.3 V | 128 (ideal 127) | 511, 793, 229 | -35.42 | -21.6, +17.1, +1.2, +2.4 | +0.23 to +1.20 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 230 while it steps in | 511, 793, 229 | -32.31 | +0.2, +38.6, -32.9, -6.2, +1.4 | -0.64 to +0.60 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 793, 229 | -32.28 | +38.8, -32.8, -6.2, +1.4 | -0.64 to +0.60 | pass |
| VINN at -0.3 V | 896 (ideal 895) | 511, 793, 229 | -35.05 | -24.8, +19.9, +1.6, +2.5 | +0.18 to +1.20 | pass |
| both at VDD + 0.3 V | 133 (ideal 511) | 511, 793, 229 | -27.09 | +74.8, -58.3, -9.9, +0.8 | -0.74 to +0.58 | pass |
| both at -0.3 V | 513 (ideal 511) | 511, 793, 229 | -32.44 | -45.3, +37.4, +4.2, +2.9 | +0.45 to +1.45 | pass |
| trims loaded after reset |  | 511, 793, 229 | -37.70 | +0.2, -1.3, +2.1 | +0.08 to +0.74 | pass |

### ff_hot (1.98 V, 125 C)

Calib wrote trims P = 1, 2, 5, 10, 20 and N = 2, 4, 8, 17, 33. The clean codes were 511, 792 and 229 in
both runs, with VREF in at -41.23 uA and the top plates between 0.17 and 0.78 V. The two transients took
36.2 and 32.5 minutes. Two cases fail.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 792, 229 | -41.23 | -2.3, +1.1, -0.8, +1.3 | +0.03 to +1.03 | pass |
| differential -1.3 V | clamps to 0 | 511, 792, 229 | -41.23 | +0.7, -1.6, -1.1, +1.3 | +0.02 to +1.03 | pass |
| VINP at VDD + 0.3 V | 886, not 1023 | 511, 792, 229 | -36.91 | +21.3, -19.3, -2.7, +1.1 | -0.56 to +0.61 | fail |
| VINP at -0.3 V | 133 (ideal 127) | 511, 792, 229 | -38.98 | -13.7, +11.4, +0.1, +1.4 | +0.28 to +1.21 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 235 while it steps in | 511, 792, 229 | -36.19 | -0.0, +24.7, -22.4, -3.0, +1.1 | -0.59 to +0.61 | fail |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 792, 229 | -36.16 | +24.8, -22.3, -3.0, +1.1 | -0.59 to +0.61 | pass |
| VINN at -0.3 V | 891 (ideal 895) | 511, 792, 229 | -38.64 | -15.8, +13.4, +0.3, +1.4 | +0.21 to +1.21 | pass |
| both at VDD + 0.3 V | 0 (ideal 511) | 511, 792, 229 | -31.44 | +47.3, -39.1, -4.5, +1.0 | -0.62 to +0.55 | pass |
| both at -0.3 V | 512 (ideal 511) | 511, 792, 229 | -36.15 | -28.7, +25.0, +1.4, +1.5 | +0.46 to +1.45 | pass |
| trims loaded after reset |  | 511, 792, 229 | -41.23 | +0.0, -0.9, +1.3 | +0.20 to +0.77 | pass |

### ss_cold on 130d109, with the 6.2 kohm leg

`make overrange OVERRANGE_CORNERS=ss_cold` on 130d109. Calib wrote the same trims as on cf6c3b5. The clean
codes were 511, 793 and 229 in both runs, with VREF in at -41.87 uA (the leg now draws more while it is
on) and the top plates between -0.02 and 0.75 V. The two transients took 31.8 and 30.6 minutes. Every case
passes, with the same codes as on cf6c3b5 but for both inputs at VDD + 0.3 V (372 against 374) and VINN at
-0.3 V (893 against 894), and VCMT about 20% closer to its level at the sample after a kick.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 793, 229 | -41.86 | +0.2, -0.2, -0.1, -0.1 | -0.11 to +1.00 | pass |
| differential -1.3 V | clamps to 0 | 511, 793, 229 | -41.87 | -0.2, -0.1, -0.1, -0.1 | -0.14 to +1.00 | pass |
| VINP at VDD + 0.3 V | clamps to 1023 | 511, 793, 229 | -36.39 | +33.9, -26.4, -4.3, -0.7 | -0.58 to +0.57 | pass |
| VINP at -0.3 V | 125 (ideal 127) | 511, 793, 229 | -38.79 | -22.0, +18.4, +2.9, +0.4 | +0.20 to +1.20 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 229 while it steps in | 511, 793, 229 | -36.37 | -0.1, +32.9, -26.4, -4.3, -0.7 | -0.61 to +0.57 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 793, 229 | -36.37 | +32.8, -26.4, -4.3, -0.7 | -0.61 to +0.57 | pass |
| VINN at -0.3 V | 893 (ideal 895) | 511, 793, 229 | -38.82 | -21.8, +18.3, +2.9, +0.4 | +0.14 to +1.20 | pass |
| both at VDD + 0.3 V | 372 (ideal 511) | 511, 793, 229 | -29.43 | +70.9, -50.5, -8.1, -1.4 | -0.79 to +0.57 | pass |
| both at -0.3 V | 341 (ideal 511) | 511, 793, 229 | -35.45 | -43.7, +37.5, +6.0, +0.9 | +0.45 to +1.43 | pass |
| trims loaded after reset |  | 511, 793, 229 | -41.87 | +0.2, -0.0, -0.1 | -0.02 to +0.73 | pass |

## What the runs show

Every in-range conversion after an overrange one landed on exactly its clean code, at all three
corners, once each input changed after the last decision of the conversion before it. The trims loaded
after reset land on the clean codes at every corner, with VCMT within 2.1 mV at each sample, because the
shadow load restarts the eight cycles of tracking.

No case sends current into VREF over tracking any more. Each case's largest tracking average is
negative, between -22.4 and -41.2 uA, the reference supplying the converter as in the clean
conversions. In the revision before the drivers' wells moved to VDD the same cases pushed 140 uA (one
input) and 314 uA (both) into VREF at tt, and 670 and 1380 uA at ff_hot.

VCMT takes the largest kick when one input sits above VDD or both do. After VINP alone at VDD + 0.3 V it
stands 33 mV low at the next sampling instant at ss_cold (28 mV at tt, 19 mV at ff_hot) and 7 mV low at
the one after, and after both inputs there it stands 64 mV low at ss_cold. The 6.2 kohm leg brings those
to 26, 4 and 51 mV at ss_cold. That is well beyond the 5 mV
that the vcmt_droop row allows in normal conversions, yet no code moves, because VCMT is common to both
sides.

With both inputs beyond the same rail the differential input is 0, but the code is far from 511 when
both sit above VDD: 374 at ss_cold, 133 at tt and 0 at ff_hot. Both below ground give 341, 513 and 512.
The top plates then reach -0.79 V or +1.45 V during the conversion. No code is promised there, and the
conversions after it land.

At ff_hot VINP alone at VDD + 0.3 V converts to 886, where the code must clamp to 1023. The P plates
now sample the whole 2.28 V, where the drivers' junctions to wells at VREF used to hold them near 1.88 V,
so TOPP falls to -0.56 V at the first trials, where its reset switch's junction conducts. At 125 C
that likely takes enough charge off the top node to move the code; the path was not isolated further.
VINN at the same level clamps to 0, as every single-input case does at ss_cold and tt. The datasheet's
absolute input range includes this input, so this is a wrong code without a flag, and it stands in
signoff/pending.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| VINP at VDD + 0.3 V converts to 886 at ff_hot, where the code must clamp to 1023. The revision before the drivers' wells moved to VDD gave 1017 | With the drivers' wells at VDD the plates sample the whole input, and TOPP falls to -0.56 V, where its reset switch's junction conducts. At 125 C that likely takes charge off the top node; not isolated further. VINN at the same level clamps to 0 | Open, in signoff/pending. The top-node clamps tried for overrange_forward (sampler notes) add charge of the same kind |
| With every input step placed halfway through the conversion before it, as calib places its steps, seven of nine cases failed at ff_hot in the first runs. The clean -0.66 V code read 229 in one run and 236 in the other, though the two decks are the same up to that step | An input that steps beyond a rail while the array holds its sample moves the conversion in progress. At ff_hot the -0.66 V code moved by +7 LSB with VINN stepping to VDD + 0.3 V, -5 with VINP or both stepping there, -3, +2 and -2 with VINN, VINP or both stepping to -0.3 V, and not at all with the ±1.3 V steps. At tt it moved by 1 LSB, at ss_cold not at all. The path was not isolated; the sampler's off switches, whose junctions forward-bias beyond a rail, are the likely one | Open. The landing cases change their inputs after the last decision, so that they test the landing alone, and the case "VINN steps to VDD + 0.3 V during a conversion" keeps the effect in the run (235 against 229 at ff_hot on cf6c3b5) |
| calib through `signoff sim` started three simulations a corner | The configuration draws mismatch samples by default | The target passes `--samples 0`, so calib runs alone before the two overrange transients |
| The overrange decks did not find the corner's header when the calib folder was given as a relative path | ngspice runs in each transient's own folder | The script resolves every path it writes into a deck |
| `make overrange` stopped after calib at ff_hot | signoff sim exits non-zero when a row stated at tt alone, analog_current, reads over its 65 uA at another corner (78.0 uA at ff_hot) | The target no longer uses calib's exit status. overrange_run.py stops when calib left no figures |
