# Logic bench notes

The logic bench runs the unchanged sar_logic against the real-number model of the analog side in Icarus,
with parameter files that plant a known array, offset and decision delay. The testbench reads the same file
as the model and works out every answer from it, so a code or a word is checked against what the planted
array implies and not against a second copy of the logic. A separate reset test runs sar_logic alone.

## How the answers are formed

| Output | Expected value |
|---|---|
| code | A successive approximation over the planted transfers, with the P bits at VREF, the N bits inverted, every enabled trim following its MSB and the termination at ground. On a binary array the ideal quantiser, floor((1023 + 1024 (VINP - VINN) / VREF) / 2 - offset), must agree with it, or the bench itself is wrong |
| err | The residue search of frames A and B on the converting side's own trims, LSBs and H, against the swap of the tested MSB (with its top trim bit) and everything below it (with the trims on the pins). It must also lie within one count of four times the weight error in units |
| trim | The tester's rule on one noiseless word, TRIM = clamp(mid - round(err / 2), 0, top) with halves away from zero, which is what the sum of four equal words gives. An unclamped trim must leave at most half a unit, and none where the planted error sits on the trim grid |

A difference at the comparator within 1e-4 of a unit of zero is a tie, whose decision the case cannot
predict, so the bench fails such a case rather than guess. On an exact array with no offset every word ends
on ties, which is why the cases that run words carry an offset or errors at odd quarter units.

Monitors run through every case. Each conversion sampling instant (TPS falling with SMP high) must give
exactly one code_valid, 11 cycles later, one cycle wide, unless the first frame of a word or a reset
abandons it. Each word must show two frames and one err_valid, 8 cycles after frame B's sampling instant,
26 cycles after the rising edge of test_en that asked for it, or 24 cycles after the word before when it
was queued. Conversions must restart 8 cycles after err_valid, and the first sample after a reset comes 7
cycles after the release. No driver may be on with its partner or while its element samples, tps_lsb
must follow tps except in frame B's reset, and every driver must be off for half a cycle when a word drops
SMP while the array tracks. The model has no tps_lsb and no sampler wells, so these last two are checked on
the outputs.

## Cases

Each parameter file is written by tests/cases/make_logic_params.py. MSB k is built as 2^k units less half
its planted trim code, or less half its mid-code trim plus a planted error, and every transfer is a
multiple of one unit, scale/1024.

| Run | Scale | Offset (LSB) | Delay (ns) | What it covers |
|---|---|---|---|---|
| ideal.levels | 1.0 | 0 | 0 | Zero, ±0.8 and ±2.9 LSB, mid-range, both ends of full scale, ±VREF exactly, ±1.35 V, 1.85 V and -1.90 V. Inputs 0.25 LSB either side of the code boundaries 1, 2, 4 up to 512, of 384, 640, 768 and 896, and of 1023, 1022, 1020 down to 960. Resets 1 to 13 cycles after a sampling instant |
| bias.tester | 0.9 | +8.15 | 2.2 | The typical array: the tester must write 2, 4, 8, 16, 32 on P and 2, 4, 8, 17, 33 on N |
| signs.tester | 0.95 | +3.3 | 10 | Errors of both signs on the trim grid, then conversions on the trimmed array |
| range_ends.tester | 0.88 | -4.55 | 5 | Errors that need trims 0, 1, 29, 30, 31 and 63 |
| off_grid.tester | 0.93 | +2.77 | 3 | Errors off the grid, words within their quantisation and residuals up to 0.4 units |
| clamp.tester | 0.9 | +0.6 | 2.2 | Errors beyond the trim range on MSBs 5, 8 and 9, clamped at 0 and at the top |
| trim_zero.fixed | 0.97 | +0.35 | 1 | Every trim at 0, with conversions and a word on every MSB and side |
| trim_top.fixed | 0.91 | -0.65 | 1 | Every trim at 31 (63 on MSB 9) |
| trim_mixed.fixed | 0.94 | +1.3 | 40 | A different bit pattern on each MSB and side, with the comparator at the 40 ns limit of its row |
| trim_mixed.sequence | 0.94 | +1.3 | 40 | A word started 1 to 16 cycles after a sampling instant and during the tracking after a word, a second rising edge 4 to 28 cycles after the first, test_en held high for 70 cycles, resets in a word and in a conversion |

## Reset test

benches/logic_reset.sv asserts rst_n at time 0 with the clock running and every input unknown, releases
it between clock edges after four cycles, and then runs conversions against a pseudo-random comparator, a
test word and a second reset in the middle of a conversion with the inputs unknown again. Each of the 14
outputs is checked 1 ns after every clock edge from 1 ns on. unknown_outputs counts the outputs that were
ever X or Z. Removing a single register from the reset branch (err, or drive_hold set to X) was seen by
the test in a trial copy.

## Results

From the logic bench of the sign-off run in CI (`signoff run signoff/ciel_probe.toml` on a clean clone,
2026-12-22), on the real-number model (no transistor figure is involved): checks = 4791, failures = 0,
reset_checks = 332, unknown_outputs = 0. The same run applied tests/faults/logic_mid_trim_bit.patch to a
copy and read failures = 62. Before the case of three edges within one word was added, a run of
`signoff sim` on a copy of signoff/ciel_probe.toml with this bench added gave checks = 4731 and
failures = 0, in 15 s of CPU for the ten runs and the reset test.

With tests/faults/logic_mid_trim_bit.patch applied to a copy, that earlier command gave
failures = 58 (every MSB 9 word reads 32 counts low, and the tester writes MSB 9's trim 16 codes high),
with checks = 4560 and unknown_outputs = 0.

Further slips tried once, each on its own copy of the logic, and the failures that the bench reported:

| Slip | failures |
|---|---|
| keep taken from cmp alone, so N-side words keep the wrong sense | 142 |
| N trims gated by the P trim pins | 182 |
| P trim pins of MSBs 7 and 8 swapped | 94 |
| Last code bit taken from cmp, not its inverse | 471 |
| No queue for a rising edge during a word | 30 |
| err as R_A - R_B | 295 |
| Residue top step on R8_3 in place of R8_4 | 108 |
| LSB nodes reset in frame B too | 9 |
| No driver hold at a word's early SMP fall | 9 |
| First slot after a reset or word tracks three cycles less | 98 |
| P trim bits 4 and 5 of MSB 9 swapped in conversions | 153 |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Unknown outputs reported on every edge with every output known | In Icarus 13, `$isunknown` of a concatenation wider than 64 bits returns 1 | The outputs are assigned to a declared 228-bit vector, which `$isunknown` reads correctly |
| vvp crashed with a segmentation fault, with no output | An automatic function returned from inside two nested for loops | The function keeps a flag and returns once at its end |
| "Function arguments must be input ports" | Icarus allows no output arguments on a function | The reference conversion and word are tasks |
| The conversion before trim disagreed with the reference on three arrays, every later one agreed | The bench set its input at time 0, before the model's `always @(vinp_bits)` waited, so the model tracked 0 V on both sides. Where the P and N arrays differ, the common mode then moves the code | The input starts at 0 V and is set 1 ns into the run |
| A word that followed another at once never ran | test_en fell and rose in the same time step, so the synchroniser saw no edge | Requests leave test_en low for at least one clock edge |
| Two rising edges of test_en during one word gave one extra word, not two | sar_logic holds one pending request, so the third edge merges into the second. The datasheet said that one word runs for each rising edge | The datasheet now says that one edge during a word is held and further edges merge into it, since a tester waits for err_valid anyway. The sequence case sends three edges within one word and checks that exactly two words run |
