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
waveform can't be read, and with 1 when any case fails. One corner takes about 25 minutes of wall time
on a loaded machine (calib about 14, the two transients about 11).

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

The runs below were made on 2026-12-23 on revision ca7326a with this target's files added. The target's
two steps were run by hand for each corner, the same commands that `make overrange` runs:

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
and 229 in both runs, with VREF in at -35.11 uA and the top plates between 0.00 and 0.75 V. The two
transients took 9.6 and 8.9 minutes side by side, and calib about 14 minutes before them.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 793, 229 | -35.14 | +0.4, -0.1, +0.0, +0.1 | -0.15 to +0.99 | pass |
| differential -1.3 V | clamps to 0 | 511, 793, 229 | -35.14 | -0.1, +0.0, +0.1, +0.1 | -0.20 to +0.99 | pass |
| VINP at VDD + 0.3 V | clamps to 1023 | 511, 793, 229 | -30.16 | +45.1, -35.6, -5.2, -0.7 | -0.59 to +0.59 | pass |
| VINP at -0.3 V | 125 (ideal 127) | 511, 793, 229 | -32.52 | -29.5, +25.0, +3.8, +0.6 | +0.20 to +1.20 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 793, 229 | -30.09 | +43.8, -35.3, -5.2, -0.7 | -0.61 to +0.59 | pass |
| VINN at -0.3 V | 893 (ideal 895) | 511, 793, 229 | -32.53 | -29.2, +24.8, +3.8, +0.6 | +0.13 to +1.19 | pass |
| both at VDD + 0.3 V | 388 (ideal 511) | 511, 793, 229 | -25.53 | +100.1, -64.3, -9.5, -1.4 | -0.79 to +0.60 | pass |
| both at -0.3 V | 341 (ideal 511) | 511, 793, 229 | -29.93 | -58.5, +50.8, +7.7, +1.2 | +0.42 to +1.42 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 229 while it steps in | 511, 793, 229 | -30.10 | -0.1, +43.7, -35.3, -5.2, -0.7 | -0.61 to +0.58 | pass |
| trims loaded after reset | | 511, 793, 229 | -35.13 | +0.6, +0.1, +0.1 | 0.00 to +0.73 | pass |

### tt (1.8 V, 25 C)

Calib wrote trims P = 2, 4, 8, 16, 32 and N = 2, 4, 8, 17, 33. The clean codes were 511, 793 and 229 in
both runs, with VREF in at -38.26 uA and the top plates between 0.05 and 0.75 V. The two transients took
11.2 and 9.9 minutes, and calib about 14 minutes before them.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 793, 229 | -38.35 | -0.3, +0.0, -0.2, +0.1 | -0.08 to +1.00 | pass |
| differential -1.3 V | clamps to 0 | 511, 793, 229 | -38.36 | -0.0, -0.3, -0.2, +0.1 | -0.10 to +1.00 | pass |
| VINP at VDD + 0.3 V | clamps to 1023 | 511, 793, 229 | +136.12 | +37.0, -31.6, -3.5, -0.3 | -0.60 to +0.60 | pass |
| VINP at -0.3 V | 126 (ideal 127) | 511, 793, 229 | -35.35 | -23.9, +20.7, +1.9, +0.3 | +0.24 to +1.20 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 793, 229 | +141.39 | +37.3, -32.0, -3.5, -0.3 | -0.61 to +0.60 | pass |
| VINN at -0.3 V | 893 (ideal 895) | 511, 793, 229 | -35.31 | -24.0, +21.0, +2.0, +0.3 | +0.14 to +1.20 | pass |
| both at VDD + 0.3 V | 341 (ideal 511) | 511, 793, 229 | +313.55 | +75.4, -59.1, -6.4, -0.6 | -0.76 to +0.58 | pass |
| both at -0.3 V | 507 (ideal 511) | 511, 793, 229 | -32.29 | -47.7, +42.0, +4.2, +0.5 | +0.42 to +1.45 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 230 while it steps in | 511, 793, 229 | +141.38 | -0.1, +37.2, -32.0, -3.5, -0.3 | -0.61 to +0.60 | pass |
| trims loaded after reset | | 511, 793, 229 | -38.30 | +0.4, -0.2, +0.1 | +0.05 to +0.73 | pass |

### ff_hot (1.98 V, 125 C)

Calib wrote trims P = 1, 3, 6, 12, 24 and N = 2, 4, 8, 17, 33. The clean codes were 511, 792 and 229 in
both runs, with VREF in at -41.76 uA and the top plates between 0.10 and 0.77 V. The two transients took
10.1 and 9.2 minutes, and calib about 11 minutes before them. Two cases fail.

| Case | Overrange code | Codes after | VREF in (uA) | VCMT (mV) | Top plates (V) | Result |
|---|---|---|---|---|---|---|
| differential +1.3 V | clamps to 1023 | 511, 792, 229 | -41.76 | -1.6, +0.8, -0.6, +0.9 | -0.02 to +1.01 | pass |
| differential -1.3 V | clamps to 0 | 511, 792, 229 | -41.76 | +0.5, -1.1, -0.7, +0.9 | -0.03 to +1.02 | pass |
| VINP at VDD + 0.3 V | 1017, not 1023 | 511, 792, 229 | +667.90 | +19.7, -17.9, -1.8, +0.8 | -0.47 to +0.61 | fail |
| VINP at -0.3 V | 132 (ideal 127) | 511, 792, 229 | -39.31 | -14.1, +12.4, +0.2, +1.0 | +0.28 to +1.19 | pass |
| VINN at VDD + 0.3 V | clamps to 0 | 511, 792, 229 | +676.40 | +21.8, -19.9, -2.0, +0.8 | -0.47 to +0.61 | pass |
| VINN at -0.3 V | 889 (ideal 895) | 511, 792, 229 | -39.05 | -15.6, +13.7, +0.3, +1.0 | +0.17 to +1.19 | pass |
| both at VDD + 0.3 V | 103 (ideal 511) | 511, 792, 229 | +1380.47 | +42.1, -33.5, -2.9, +0.8 | -0.63 to +0.54 | pass |
| both at -0.3 V | 511 (ideal 511) | 511, 792, 229 | -36.38 | -29.2, +26.3, +1.1, +1.0 | +0.44 to +1.45 | pass |
| VINN steps to VDD + 0.3 V during a conversion | clamps to 0; 236 while it steps in | 511, 792, 229 | +676.05 | -0.1, +21.8, -19.9, -2.0, +0.8 | -0.47 to +0.61 | fail |
| trims loaded after reset | | 511, 792, 229 | -41.76 | +0.1, -0.6, +0.9 | +0.12 to +0.75 | pass |

## What the runs show

Every in-range conversion after an overrange one landed on exactly its clean code, at all three
corners, once each input changed after the last decision of the conversion before it.

VCMT takes the largest kick when one input sits above VDD or both do. After VINP alone at VDD + 0.3 V it
stands 36 mV low at the next sampling instant at ss_cold (32 mV at tt, 18 mV at ff_hot) and 5 mV low at
the one after, and after both inputs there it stands 64 mV low at ss_cold. That is well beyond the 5 mV
that the vcmt_droop row allows in normal conversions, yet no code moves, because VCMT is common to both
sides. The recovery is set by the bias block's 7.6 kohm divider in this revision. A weaker VCMT source
leaves more of the kick at the next sample, so these runs must be repeated whenever the VCMT source
changes.

Whenever an input sits above VDD at tt or ff_hot, current flows into VREF over the tracking phase: about
140 uA with one input and 314 uA with both at tt, and 670 uA and 1380 uA at ff_hot. It enters through
the reference drivers' PMOS drains, whose n-wells sit at VREF in this revision. At ss_cold the junctions
conduct less and the reference still supplies 25 to 33 uA net. The deck's reference is a source with
2 ohm, so the codes do not show what this current would do to a real reference. With the drivers' wells
at VDD this path goes away, and these runs must be repeated then.

With both inputs beyond the same rail the differential input is 0, but the code is far from 511 in most
runs. Both above VDD give 388 at ss_cold, 341 at tt and 103 at ff_hot, and both below ground give 341,
507 and 511. The top plates then reach -0.79 V or +1.45 V during the conversion. No code is promised
there, and the conversions after it land.

The trims loaded after reset land on the clean codes at every corner, with VCMT within 1 mV at the first
sample, because the shadow load restarts the eight cycles of tracking.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| VINP at VDD + 0.3 V converts to 1017 at ff_hot, where the code must clamp to 1023 | Not isolated. During that tracking phase 668 uA flows from the input into VREF through the drivers' PMOS drain junctions, so the P side's bottom plates likely sample below the input, and in the conversion the top plates fall to -0.47 V, where the reset switches' junctions conduct at 125 C. VINN at the same level clamps to 0 | Open. The case is rerun when the drivers' wells move to VDD |
| With every input step placed halfway through the conversion before it, as calib places its steps, seven of nine cases failed at ff_hot. The clean -0.66 V code read 229 in one run and 236 in the other, though the two decks are the same up to that step | An input that steps beyond a rail while the array holds its sample moves the conversion in progress. At ff_hot the -0.66 V code moved by +7 LSB with VINN stepping to VDD + 0.3 V, -5 with VINP or both stepping there, -3, +2 and -2 with VINN, VINP or both stepping to -0.3 V, and not at all with the ±1.3 V steps. At tt it moved by 1 LSB, at ss_cold not at all. The path was not isolated; the sampler's off switches, whose junctions forward-bias beyond a rail, are the likely one | Open. The landing cases now change their inputs after the last decision, so that they test the landing alone, and the case "VINN steps to VDD + 0.3 V during a conversion" keeps the effect in the run (236 against 229 at ff_hot) |
| calib through `signoff sim` started three simulations a corner | The configuration draws mismatch samples by default | The target passes `--samples 0`, so calib runs alone before the two overrange transients |
| The overrange decks did not find the corner's header when the calib folder was given as a relative path | ngspice runs in each transient's own folder | The script resolves every path it writes into a deck |
