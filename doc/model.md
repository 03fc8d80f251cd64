# Real-number model

The model (model/ciel_probe_model.sv) stands in for the converter's analog side: the sampler, the
capacitor array, the reference drivers, the comparator and VCMT. It is driven by the unchanged
rtl/sar_logic.sv, takes the two input voltages as doubles, and returns the comparator's decision. The
model bench (benches/model.py) measures the model's parameters from block simulations at each corner and
mismatch sample, writes them to a parameter file, and then runs sar_logic on the model through the
tester's procedure, a slow ramp and a near-Nyquist sine. That is how we get DNL, INL, missing codes and
SNDR: the 25 000 conversions of one run are 50 ms of converter time, where calib's 8 minutes of CPU on
transistors cover about 40 us.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| tps, tps_lsb, smp, cmp_clk | in | 1 | as sar_logic drives them |
| smp_trimp, smp_trimn | in | 26 | trim sample enables |
| up_p, dn_p, up_n, dn_n | in | 38 | driver gates, element order B0..B9, T, H, R5_0..R9_5; up low puts the plate at VREF, dn high at ground |
| vinp_bits, vinn_bits | in | 64 | input voltages, `$realtobits(volts)` |
| cmp | out | 1 | decision, valid `delay` ns after cmp_clk rises, held until the next one |

The parameter file is named by the plusarg `+model_params=FILE`, and the noise seed by `+model_seed=N`
(default 1). Each line is `key value...`, `#` starts a comment, and an unknown key, a missing value or a
word that is not a number stops the simulation with `$fatal`.

## Equations

### Array

Each side of the array is one top node. From the sampling instant t_s, when TPS falls, the top plates
sit at

    V_TOPP(t) = VCM + vcmt_dev + n_P + VREF * sum_i hp_i * (x_i(t) - x_i(t_s))

and likewise for TOPN with hn_i and n_N. x_i is the level of plate i in units of VREF: 1 while its up
gate is low, 0 while its down gate is high, the tracked input over VREF while it samples, and the level
it had when its driver let go while it floats. n_P and n_N are drawn afresh at every sampling instant
with `ktc` rms each. While TPS is high both top plates sit at VCM.

This is exact for a linear array even though the LSB nodes have their own reset. Once TPS and TPSL have
both opened, the charge on the top node and on the LSB node stays put, so every later change of the top
voltage is a fixed linear combination of the plate changes, whichever order the nodes were released in.
Frame B of a test word resets the top plates alone, and the same argument holds from that instant on, so
tps_lsb needs no model of its own.

hp_i is the change of TOPP - TOPN per volt on P plate i, taken at the reset operating point with the
sampler, comparator, bias and wires attached. The comparator's input pair joins the two top plates
through its common source, so a P plate moves TOPN by about 9% of what it moves TOPP (AC analysis at tt).
The comparator only sees the difference, so the model carries the differential transfer on each side's
own node. hn_i is defined the same way with the sign turned, so that both are positive.

The sums are formed in units of VREF and scaled at the end. With binary transfers and plates at 0 or
VREF both sides then add up exactly, and a test word on an exact array breaks its ties the same way in
both frames. Summed in volts, a 1.2 V step is not exact in binary and the ties broke at random, which
gave an exact array test words of -1 to -19 (table of problems below).

### Sampler

Every sampled plate of a side follows that side's input through a first-order lag whose time constant
follows the input level:

    d y / d t = (v_in(t) - y) / tau(v_in)

The transmission gates are scaled with their capacitors, so one y serves every plate of the side. The
input is taken as straight between two updates, and each segment is integrated exactly with tau at the
segment's middle level. Between the last update and the sampling instant the input is held. The settling
from the driven level at the start of tracking is left out: tracking lasts 312.5 ns, and the largest tau
the bench has measured is 4.6 ns (ss_cold), so the start is 68 time constants back.

tau(level) is a table of `roncp` and `roncn` lines, interpolated linearly and held at its ends. It is the
lag of the side's sampled charge behind a 500 ohm source, so it holds the source's own R C as well as the
switches'. A constant lag only delays the sine, and what the model adds is its spread over the input
range.

### Comparator

At every rising edge of cmp_clk

    d = V_TOPP - V_TOPN + offset + noise * g + (memory if the last decision was 1, else -memory)

with g a fresh standard normal draw, and cmp becomes (d > 0) `delay` ns later. A positive offset favours
cmp = 1. Noise comes from a 64-bit xorshift generator seeded from `+model_seed`, so a run repeats exactly,
in Icarus and in Verilator alike.

### VCMT

vcmt_dev is added to both top plates at every sampling instant. It is a common-mode step, so it moves no
decision in the model, and it is carried so that the parameter file records it.

## Parameters

| Key | Values | Meaning | Source in the model bench |
|---|---|---|---|
| vref | V | reference | the corner's vref |
| vcm | V | VCMT, settled | operating point of the bias block with its VCMT leg on |
| hp, hn | index, ratio | differential transfer from element `index` (0..37) of that side to TOPP - TOPN | AC analysis of the array deck |
| offset | V | input-referred offset, positive favours cmp = 1 | binary search on the comparator deck |
| noise | V rms | input-referred noise, fresh at every decision | .noise of the preamplifier and the comp bench's latch estimate from the transient |
| ktc | V rms | sampled noise on each top plate | the top plates' AC impedance (kT/C) |
| memory | V | input-referred shift towards the previous decision | preamplifier residue 62.5 ns after a full-scale decision |
| delay | ns | decision time | comparator transient, 1.2 mV after 0.9 V of the other sign |
| roncp, roncn | level V, tau ns | tracking lag against input level, several lines | AC lag of the sampled plates at 17 levels |
| vcmt_dev | V | VCMT's deviation at a sampling instant | stated step, 5 mV, not simulated |

Every hp and hn, vref and vcm must be given. The other keys default to 0, and with no roncp or roncn
lines the plates follow the input at once. With binary transfers and the other keys at 0 the model is an
ideal 10-bit quantiser: a 20-hit ramp gives exactly 20 hits on every inner code, and a -0.5 dBFS sine
gives 61.52 dB (Verilator run of the bench's top on an ideal parameter file; Icarus gives the same test
words on it).

## Block simulations

The bench lists cdac, sampler, refdrv, comparator and bias in `cell`, so every deck includes the
extracted array and comparator and the schematic sampler, drivers and bias through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with the sample's mismatch. Each deck draws its own mismatch for the sample, in the
order of its own instances, so the comparator of the offset deck and the comparator that loads the
array deck are two draws of the same sample.

**Array.** The deck is calib's charge-sharing circuit with TPS, TPSL and SMP low, every trim disabled,
every plate on a source at 0 V, and 1 Gohm from each top and LSB node to VCMT to set the operating point.
At 1 MHz 1 Gohm is far above the nodes' impedance. One AC analysis injects +1 A into TOPP and -1 A into
TOPN, and by reciprocity the current in each plate's source is that plate's transfer to TOPP - TOPN, so
all 76 come from one analysis. The input pair's gain makes the network slightly non-reciprocal, by a
factor common to each side (0.9985 on P and 1.0015 on N at ss_cold), so B9 of each side is also driven
directly and sets its side's scale. In a trial at tt that drove all 76 plates one at a time, the ratio of
reciprocal to direct transfer was the same for every plate of a side to within 3e-6. The
bench stops if that factor leaves 0.98 to 1.02. The same injection gives the differential impedance Z_d
of the floating top plates, and the variance of the sampled differential noise is kT * omega * |Z_d|
(the inverse capacitance matrix seen between the two nodes, LSB nodes floating). The model draws each
side on its own, so `ktc` is that over the square root of two. This is kT/C from the sampling
capacitance, not from .noise.

**Comparator.** The offset deck drives the comparator as the comp bench does (1 kohm and 1.2 pF on each
input, clock from a kit inverter, 5 fF output loads) and searches the flip point from rest in 11 steps of
one decision over ±24 mV, which resolves it to 23 uV. The second deck applies the comp bench's drive
around that flip point: 0.9 V of one sign, then 1.2 mV of the other, in both directions. `delay` is the
slower of the two decisions. `memory` is the larger of the two preamplifier residues at the clock edge,
referred to the input by the preamplifier's gain (AC at 100 kHz), signed so that a residue towards the
last decision is positive. `noise` is the preamplifier's output noise from .noise (sparse solver),
integrated from 1 kHz to 20 GHz and referred by the same gain, added in power to the latch's
integration-phase estimate 4kT gamma / ((gm/Id) Cx Vx) referred by that gain. The estimate is written
once, in the comp bench: the model bench copies the comp bench's "Latch noise probes" and "Latch
estimate" sections and its transient line (10 ps step) into this deck, so gm/Id and Vx come from this
deck's own two small decisions and Cx from the latch nodes of the extracted comparator, at the run's
corner, temperature and sample. "Comparator and bias" describes the estimate under Testbench. The
bench prints the term as latch_noise_mv, the term with the first estimate's typed gm/Id = 5, Cx = 20 fF
and Vx = 0.5 V as latch_typed_mv, and the latch's gm/Id, Vx and Cx in a comment line. The deck checks
that its poly resistors make noise in .noise, and the bench stops if the latch gives no positive gm/Id,
Vx or Cx.

**Sampler.** The deck holds the array, sampler, drivers, comparator and bias in their tracking state:
TPS, TPSL and SMP high, the mid-code trims enabled, every sampled plate's driver off, and H and the
disabled trims at ground. The inputs come through 500 ohm, as in calib. At each of 17 levels of VINP (0
to 1.2 V, every 50 mV from 0.25 to 0.5 V and from 0.7 to 0.95 V) with VINN at VREF less that level, one
AC analysis at 1 MHz gives each sampled plate's lag, Im(v_source / v_plate) / omega. The side's lag is the
mean of its plates' lags weighted by their transfers, which is the lag of the charge it samples. The
levels are mirrored about 0.6 V, so both sides get the dense points.

**VCMT.** The level `vcm` is the operating point of the bias block alone, with IBIAS at 7 uA and TPS
and TPSL tied to the supply so that the low-impedance leg sets it (0.4998 V at tt, 0.4993 V at ss_cold and
0.4992 V at ff_hot, in the model bench of the CI run of 130d109). The deviation is not
simulated. The model takes a stated step of 5 mV, the vcmt_droop row's limit, because it is a
common-mode step and no figure of the model depends on it, and the bench's log says so.

The block simulations took 14 to 22 s of CPU a run. Timed one deck at a time at tt, the array took
3.4 s, the offset search 2.8 s, the comparator's decisions and noise 5.0 s and the sampler's 17 levels
11.0 s. With the comparator's step held to 10 ps they took 41.8 s at ff_hot.

## Check of the transfers against charge sharing

The AC transfers were compared once with calib's charge-sharing weights, on calib's own charge-sharing
circuit from the clean-clone CI run (tt without mismatch, and tt sample 1). The array deck above was run
with that run's header and netlist, which instantiates the blocks in the same order, and the weights were
read from that run's charge_sharing.log. The weight errors use the trims that calib wrote in each run.

| Quantity | tt | tt, sample 1 |
|---|---|---|
| Every element but T, AC over charge sharing | 0.9980 to 1.0007 | 0.9997 to 1.0023 |
| Spread of that ratio within a side, P and N | 0.13%, 0.26% | 0.13%, 0.26% |
| T, AC over charge sharing, P and N | 0.961, 0.960 | 0.963, 0.962 |
| Largest difference of weight_err (AC less charge sharing), MSBs 5 to 8 | +0.020 LSB | +0.020 LSB |
| The same, MSB 9 | -0.020 LSB | -0.020 LSB |

The two agree to 0.26% on every element but T. T reads 4% heavy in charge sharing because calib steps it
19 ns after B9 returns to 0, and B9's step leaves a tail of a few uV on the top plates then. We checked
this with two cut-down copies of calib's deck at tt that stop after T's slot: with B9's step in place T
read 7.368e-4 per volt, as in calib, and with B9 held at 0 it read 7.085e-4, against 7.081e-4 from AC. The
extra 0.04 u of T in charge sharing lowers every weight error there by about 0.02 LSB, which is most of the
difference in the table. With T replaced by its clean value, MSBs 5 to 8 agree to 0.006 LSB and MSB 9
differs by 0.04 LSB, because B9's 50 mV step moves the top plates by 18 mV, where their load is no longer
linear. A third cut-down copy with steps of ±5 mV gave B9 over B0 as 496.87, against 496.86 from AC and
496.96 with calib's steps. The converter's critical decisions are taken with the top plates near VCMT,
where the small-signal transfers apply, so the model takes the AC values.

## What the bench runs

1. The block simulations above, then the parameter file model.params in the run folder.
2. sar_logic, the model and benches/model_top.sv in Icarus (`iverilog -g2012`, `vvp`), with the model's
   noise seeded from SIGNOFF_SEED, so that a run repeats:
   - the tester's procedure of the datasheet: reset with every trim at mid-code, one conversion of 0 V
     for the offset before trim, then four test words on each MSB from MSB 5 up, P side then N side,
     each trim written from the sum of its four words before the next MSB is tested, with each word's
     own quantisation and the model's noise (benches/tester.sv holds the rule);
   - with those trims, a ramp from -VREF - 12 LSB to +VREF + 12 LSB in steps of 1/20 LSB, one
     conversion a step, the input moved while the array is spare so that each conversion sees one level
     (20 960 conversions);
   - a coherent sine of 4096 points at 500 kS/s, 2039 periods (248.90 kHz), -0.5 dBFS (1.133 V peak
     differential), given every 6.25 ns while the array tracks.
3. The figures, from the code records ramp.codes and sine.codes.

DNL comes from the ramp's histogram. The end codes collect the overdrive and are left out, every inner
code's count is divided by the mean count of the inner codes, and DNL is that less one. With 20
conversions an LSB a code's width is known to 0.05 LSB. INL is the end-point INL at the transitions, the
running sum of DNL, which is zero at the transitions into code 1 and code 1023. A missing code is an inner
code with no hit. SNDR is taken from the FFT of the sine's codes with no window: the tone's bin over every
other bin but DC. scripts/linearity.py and scripts/spectrum.py compute them and also run on their own on a
record.

The model's tester follows the four-phase handshake of the datasheet, stops the run on a flagged word,
and reads every MSB again once the trims are written. The bench prints dnl_lsb, inl_lsb, missing_codes,
sndr_db, sfdr_db, thd_db, the offset before trim, every err and trim, reread_residual_lsb (the largest
|r| that the trims leave, from the words read again, as the datasheet's production program computes it),
the parameters (offset, noise, ktc and memory in mV, delay in ns, and noise and offset in LSB
at the comparator), the MSB weight errors from the AC transfers with the trims written, each side's
spread of the tracking lag, and cpu_seconds. A trim written at 0 or at its top code is flagged in the log
with `# trim at an end code:`.

## Results

The model bench of the sign-off run in CI (`signoff run signoff/ciel_probe.toml` on a clean clone of
130d109, 2026-12-23, Verilator, 63 runs, four test words on each MSB with the four-phase handshake, and
every MSB read again) met every model row: |DNL| 0.50 LSB at worst (tt sample 7), |INL| 0.43 LSB
(ff_hot sample 3), no missing code, and SNDR 60.07 dB at worst without mismatch (ff_hot) and 59.94 dB at
worst over the 60 mismatch samples. No trim landed on an end code, and the words read again left at most
0.34 LSB (tt sample 14). A run took 54 to 83 s of CPU. The same run applied
tests/faults/sampler_body_delay_tap.patch to a copy and read 51.6 dB at ss_cold. That run has the
comparator at a 7 uA IBIAS with the simulated latch noise, the stacked drivers and the 6.2 kohm VCMT
leg. The sign-off run of 94472db, with the earlier comparator, drivers and VCMT divider and the typed
latch noise, gave |DNL| 0.60 LSB, |INL| 0.44 LSB and 60.26 dB (ff_hot). The sign-off run of
2026-12-22, with the same netlists and the logic before its handshake and clock gating, gave |DNL| 0.55
LSB (ff_hot sample 1), |INL| 0.44 LSB (ss_cold sample 11) and 60.31 dB. The tester's sequence has more
words now, which moves every conversion to another place in the model's seeded noise; that this, and not
the logic, moved the figures was not shown by a run of its own. The sign-off run before the tester read
four words (one word on each MSB, same netlists) gave |DNL| 0.65 LSB (ff_hot sample 7), |INL| 0.57 LSB and
59.53 dB over the samples. The tables below are the design runs that came before, each on a copy of
signoff/ciel_probe.toml with this bench added (build/dev/model.toml), with a tester that read one word on
each MSB.

Model runs with parameters from the schematic sampler, drivers and bias and the extracted array and
comparator. Each is one `signoff sim build/dev/model.toml model` run in Icarus, with the run folder under
build/dev/ named in the last column.

| Corner | Sample | DNL, LSB | INL, LSB | Missing | SNDR, dB | Offset before trim, LSB | Trims P (5..9) | Trims N (5..9) | CPU, s | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | none | 0.55 | 0.38 | 0 | 60.39 | 7 | 1 2 4 9 18 | 2 3 7 14 28 | 314 | model_tt |
| ss_cold | none | 0.40 | 0.40 | 0 | 60.59 | 7 | 1 2 4 9 18 | 2 3 7 14 28 | 329 | model_ss_cold |
| ff_hot | none | 0.30 | 0.30 | 0 | 60.35 | 7 | 1 2 4 9 18 | 2 4 9 17 34 | 314 | model_ff_hot |
| tt | 1 | 0.30 | 0.38 | 0 | 60.63 | 9 | 1 2 5 10 20 | 2 4 9 18 35 | 322 | model_tt_s2 |
| tt | 2 | 0.45 | 0.37 | 0 | 60.45 | 8 | 1 2 5 11 20 | 2 3 7 14 27 | 320 | model_tt_s2 |

| Corner | offset, mV | noise, mV | noise, LSB at the comparator | ktc, mV | memory, mV | delay, ns | Top plate, pF a side | Lag spread P, N, ns |
|---|---|---|---|---|---|---|---|---|
| tt | -0.035 | 0.155 | 0.092 | 0.050 | 0.0012 | 1.15 | 1.675 | 0.17, 0.17 |
| ss_cold | 0.012 | 0.110 | 0.065 | 0.041 | 0.0031 | 2.22 | 1.919 | 0.54, 0.55 |
| ff_hot | 0.762 | 0.232 | 0.140 | 0.061 | -0.0001 | 0.85 | 1.459 | 0.09, 0.09 |
| tt, sample 1 | -3.199 | 0.151 | 0.089 | 0.050 | 0.0022 | 1.15 | 1.673 | 0.17, 0.17 |
| tt, sample 2 | -1.629 | 0.154 | 0.091 | 0.050 | 0.0016 | 1.16 | 1.674 | 0.17, 0.17 |

The lag is about 3.8 ns at tt, 4.1 to 4.6 ns at ss_cold and 3.5 ns at ff_hot, most of it the 500 ohm
source on the side's capacitance and well junctions. Its spread over the input range peaks at 0.95 V at
ss_cold, where the gates are weakest.

### Twenty mismatch samples

The rows on DNL, INL and missing codes take the worst of 20 samples at each corner. These runs used
`--simulator verilator` (`signoff sim build/dev/model_vl.toml model --corner CORNER --samples 20 -j 2`),
which gave the same codes as Icarus wherever both were run.

| Corner | Worst DNL, LSB | Worst INL, LSB | Missing codes | SNDR over the samples, dB | Comparator offset, mV | Offset before trim, LSB | CPU a run, s | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.55 (sample 20) | 0.50 (sample 17) | 0 | 59.65 to 60.81 | -3.20 to 3.57 | 5 to 9 | 30 to 46 | model_vl20_tt |
| ss_cold | 0.50 (sample 16) | 0.48 (sample 11) | 0 | 60.44 to 61.02 | -2.43 to 2.66 | 6 to 9 | 27 to 39 | model_vl20_ss_cold |
| ff_hot | 0.65 (sample 7) | 0.57 (sample 9) | 0 | 59.53 to 60.30 | -5.07 to 8.12 | 3 to 10 | 28 to 44 | model_vl20_ff_hot |

So model_dnl (0.8 LSB), model_inl (1.5 LSB) and model_missing_codes (0) hold at all three corners, and
model_sndr (58 dB, stretch 60 dB) holds at the three corners without mismatch. No trim was written at an
end code in any of these runs. In samples 8, 12 and 19 at ff_hot the comparator did not decide 1.2 mV
around the flip point that the offset search found from rest, and the bench took its delay and memory at
2.4, 4.8 and 2.4 mV (the log says so). In sample 8 the flip point after the comp bench's sequence of
decisions read -5.5 mV with time steps of 0.1 and 0.02 ns and with tighter tolerances, against -4.7 mV
from rest, but -7.3 mV with a step of 0.05 ns, so part of what the comparator's transient shows there is
numerical. The model carries no history of the
latch beyond the preamplifier's residue.

## Run time

A run takes about 5.3 minutes of CPU on one thread, against the plan's minute. The block simulations
take 14 to 22 s of it, and the rest is Icarus. Icarus spends about 10 ms of CPU on each conversion of
sar_logic alone: 1000 conversions with a random comparator and no model took 10.1 s, and the bench's
25 000 conversions take about 300 s with the model. Compiled with Verilator (`--simulator verilator`,
`verilator --binary --timing`), the same model, logic and bench gave the same ramp and sine codes, bit for
bit, at tt, ss_cold and ff_hot (runs model_vl_tt, model_vl_ss_cold and model_vl_ff_hot against the Icarus
runs above), in about 15 s of compilation and under 1 s of simulation. A whole run then takes 27 to 46 s
(the 63 runs of the twenty-sample table above).

## Planted fault

tests/faults/sampler_body_delay_tap.patch takes the body enable's slow copy of SMP from the third inverter
of the delay chain in place of the fourth. That inverter gives SMP inverted, so the wells stay at the
rails while the array tracks. The sampler deck then reads a lag that peaks at 14.0 ns at 0.9 V at ss_cold,
against 4.4 ns without the patch, and the sine picks up the distortion.

| Corner | SNDR without the patch, dB | SNDR with it, dB | Largest lag with it, ns | Run with the patch |
|---|---|---|---|---|
| ss_cold | 60.59 | 51.62 (THD -54.0 dB) | 14.0 | fault_ss_cold, Icarus |
| tt | 60.39 | 60.40 | 4.1 | fault_vl_tt, Verilator |
| ff_hot | 60.35 | 60.39 | 3.8 | fault_vl_ff_hot, Verilator |

model_sndr (58 dB) therefore fails at ss_cold. The runs with the patch were made on a copy of the
repository under build/dev/fault_copy, with the patch applied by `patch -p1`, and the rows without it are
the runs of the results table.

## Problems met

| Failure | Cause | Fix |
|---|---|---|
| An exact array gave test words of -1, -2, -4, -9 and -19 on the P side and trims that grew with them. | Plate levels were summed in volts. 1.2 V is not exact in binary, so the last residue trial, which sits exactly on a tie, broke differently in the two frames, and each word's error passed into the next trim. | The sums are formed in units of VREF and scaled at the end, so both frames see the same exact zero. |
| A held input (a step every few ns) would have distorted the sine through the lag itself: a staircase lags by dt / (1 - exp(-dt / tau)), which moves with tau by less than tau does. | The sampled charge depends on the input's history over a few tau. | The model joins updates with straight segments and integrates each exactly. The bench gives the sine every 6.25 ns with the last point 1 ps before the sampling instant. |
| The sampler deck's log had a value split by ngspice's "Starting dynamic gmin stepping" note. | ngspice's output was block-buffered into the log. | ngspice runs under `stdbuf -oL`, as in calib. |
| The model read every parameter file as missing vref and vcm under Verilator. | Verilator's `$sscanf` returns -1 when the line ends before all its conversions, where Icarus returns the count. | The model splits each line into words itself. |
| In 3 of 20 samples at ff_hot the bench stopped with "the comparator missed a 1.2 mV decision after a full-scale one". | The drive was centred on the flip point found from rest, and after a sequence of full-scale decisions the flip point sat up to about 1 mV away, partly a numerical effect of the transient's step. | The decision is tried again at 2.4 and 4.8 mV around the flip point, and the log names the overdrive used. |
| A full run took 5.3 minutes of CPU, against a minute. | sar_logic costs about 10 ms a conversion in Icarus. | Open. Verilator gives the same codes in 27 to 46 s a run. |
