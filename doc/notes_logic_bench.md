# Logic bench notes

The logic bench runs the unchanged sar_logic against the real-number model of the analog side in Icarus,
with parameter files that plant a known array, offset and decision delay. The testbench reads the same file
as the model and works out every code and word from it, so an answer is checked against what the planted
array implies and not against a second copy of the logic. The handshake, the trim shadow and the tracking
times are checked at every rising edge against the rules of the tester interface, which the bench keeps as
its own small model counted in clock edges. A separate reset test runs sar_logic alone.

## How the answers are formed

| Output | Expected value |
|---|---|
| code | A successive approximation over the planted transfers, with the P bits at VREF, the N bits inverted, every trim enabled in the bench's copy of the shadow following its MSB and the termination at ground. On a binary array the ideal quantiser, floor((1023 + 1024 (VINP - VINN) / VREF) / 2 - offset), must agree with it, or the bench itself is wrong |
| err | The residue search of frames A and B on the converting side's own trims, LSBs and H, against the swap of the tested MSB (with its top trim bit) and everything below it (with the trims on the pins at the word's start edge). Unless the residue saturates, it must also lie within one count of four times the weight error in units |
| err_flag | Set when either residue code is 0 or 127, or when the handshake broke during the word. A refused select (test_sel 5 to 7) reads err = -128 with err_flag |
| trim | The tester's rule on one noiseless word, TRIM = clamp(mid - round(err / 2), 0, top) with halves away from zero, which is what the sum of four equal words gives. An unclamped trim must leave at most half a unit, and none where the planted error sits on the trim grid. No trim is written from a flagged word |

A difference at the comparator within 1e-4 of a unit of zero is a tie, whose decision the case cannot
predict, so the bench fails such a case rather than guess. On an exact array with no offset every word ends
on ties, which is why the cases that run words carry an offset or errors at odd quarter units.

## Monitors

At every rising edge the bench takes test_en, test_side, test_sel and the trim pins as they stand just
before the edge. It passes test_en through its own copy of the two-flop synchroniser and counts the two
edges that release the internal reset after rst_n rises. A request is test_sync high with test_last low,
and it starts a word only when none is running. From these it knows on which edge a word or a refusal
starts, on which edge err_valid must rise (23 edges after the start) and fall (the first edge where the
synchronised test_en is low), and whether the word broke. One nanosecond after the edge the outputs must
agree with it.

| Rule | Checked |
|---|---|
| err_valid | High from the edge that ends cycle 22 of a word, or from a refusal edge, until the first edge at which the synchronised test_en is low. Checked at every edge |
| busy | High from a word's start edge until err_valid rises, never for a refusal. Checked at every edge |
| err and err_flag | Loaded only by a word's end or a refusal, and held until the next one. Reset reads 0. Checked at every edge |
| A word's answer | Two test frames, err_valid 7.5 cycles after frame B's sampling instant, no conversion in flight, err as above, and err_flag exactly when the residue saturates or the handshake broke |
| A refusal | err = -128, err_flag and err_valid on the refusal edge, busy low, no test frame |
| Conversions | Each sampling instant (TPS falling with SMP high) gives exactly one code_valid, 11 cycles later and one cycle wide, with the expected code, unless a word, a refusal or a reset abandons it. No sampling instant and no code_valid during a word, and no test frame outside one |
| Tracking | A sampling instant comes exactly 7.5 cycles after the last edge that restarted tracking (the internal reset's release, a word's end, a refusal, or a trim change), and otherwise exactly 16 cycles after the one before |
| Trim shadow | A tracking edge has SMP high on both sides of it and no request on it. If the pins differ there from the bench's copy of the shadow, the copy takes them and tracking restarts. A word's start edge also takes the pins |
| Drive hold | Every up gate high and every dn gate low from the falling edge before each start or refusal edge to the falling edge after it |
| Drivers | No driver on with its partner or while its element samples, and no output unknown, 1 ns after every clock edge |
| tps_lsb | Follows tps except in frame B's reset, where it stays low |

A refusal edge takes no trims, because sar_logic counts it as a request and not as a tracking edge. If the
pins moved before it, the first tracking edge after it takes them and restarts tracking once more.

The drive hold rule checks the gates only. The sample enables of R8_4, R9_4 and R9_5 are registers that
follow SMP, so where SMP stays high through the hold (before a start edge in tracking, and after a
refusal edge) those three keep sampling while the other trims' enables are held off.

The model has no tps_lsb and no sampler wells, so the last three rules are checked on the outputs.

## Testers

Every case reads its words through one task, the production tester, which follows the four-phase handshake.
With test_en low it waits for err_valid low, sets test_side and test_sel, raises test_en a chosen number of
falling edges later, waits for err_valid high, reads err and err_flag, lowers test_en and waits for err_valid
low. It reads err_valid on falling edges, as the datasheet's tester does. The handshake case adds a tester
that polls busy instead: it lowers test_en, waits for err_valid low, raises test_en at once, waits for busy
high and then low, and reads err. It polls every nanosecond, so its low time is the shortest the handshake
allows.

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
| saturate.saturate | 0.92 | +1.45 | 2.2 | Errors of 36 and -36.5 units on MSB 9, beyond the residue's range of about ±32 units. Both MSB 9 words must come back flagged (err 127 and -127) and the tester must leave their trims at mid-code, while the eight words below them trim as usual |
| trim_zero.fixed | 0.97 | +0.35 | 1 | Every trim at 0, with conversions and a word on every MSB and side |
| trim_top.fixed | 0.91 | -0.65 | 1 | Every trim at 31 (63 on MSB 9) |
| trim_mixed.fixed | 0.94 | +1.3 | 40 | A different bit pattern on each MSB and side, with the comparator at the 40 ns limit of its row |
| trim_mixed.sequence | 0.94 | +1.3 | 40 | Words against the conversion sequence, edges within words, test_en held high, resets in a word and in a conversion (below) |
| signs.handshake | 0.95 | +3.3 | 10 | Broken and short handshakes, refused selects, resets and the busy-polling tester, at mid-code trims where every two consecutive words differ (below) |
| bias.trims | 0.9 | +8.15 | 2.2 | Trim pins moved at every phase of a conversion and around words (below) |

The sequence run raises test_en 0 to 15 cycles after a sampling instant, and 0 to 3 cycles after the
previous word's err_valid falls, so that those words start inside the tracking after the word before. It then sends a second rising
edge 4, 10, 16, 22, 23, 24, 25 and 28 cycles after the first, with test_en low in between. The second edge
must start nothing when it comes on or before the edge that ends the word (24 cycles after the start) and
a new word after it, and every word of these pairs must come back flagged. Three edges within one word run
that word alone, flagged. test_en held high for 70 cycles runs one word whose err_valid stays high until
test_en falls.

The handshake run covers these cases, each printed as checks:

| Case | What must happen |
|---|---|
| A one-clock test_en pulse for P MSB 5, with test_sel moved to MSB 6 as test_en falls | The word that runs comes back with err_flag, whatever its err (it reads MSB 6's -16) |
| test_en low for 40 ns between two words, falling 7.8 to 117.2 ns after a rising edge in eight steps | A low that holds no rising edge is missed: err_valid stays high, no word starts, busy stays low and err keeps the first word. A low that holds one is seen: err_valid falls and the tester, waiting for err_valid low and then high, reads the new word's own err. Which of the two happens must match the phase |
| test_sel 5, 6 and 7 | err = -128 with err_flag, no word, no busy, and 7.5 cycles of tracking from the refusal edge |
| test_en high through a reset, rising during the reset, and held high from a word before the reset | No word and no err_valid within 40 cycles of the release. The tester's next word runs normally |
| A reset in the middle of a word on N MSB 8, after a refused select has set err and err_flag | err, err_flag, err_valid and busy read 0 at once, no err_valid follows, conversions restart and the next word reads its own err |
| The busy-polling tester on every MSB and side | Each word reads its own err, never the word before it |

The trims run moves trimp9 from 32 to 0 5 ns after a sampling instant. That conversion must read the code of
the old trims (512, where the new ones give 516), and the next one must sample exactly 7.5 cycles after the
first tracking edge after the move and use the new trims. It then moves several trims back and forth at
every phase of a conversion, and checks each time that a conversion in flight keeps the old trims and that
the first tracking edge, 14.5 cycles after the sampling instant or 15.5 if the move comes later, restarts
the tracking. A second move during the tracking that a first one started restarts it again. Trims moved
during a conversion's trials, with a word started before the next tracking edge, are taken by the word.
Trims moved during a word leave the word with the trims of its start.

## Reset test

benches/logic_reset.sv asserts rst_n at time 0 with the clock running and every input unknown, releases
it between clock edges after four cycles, and then runs conversions against a pseudo-random comparator, a
test word, a second reset in the middle of a conversion and a third in the middle of a word, with the
inputs unknown again in each reset. Each of the 16 outputs is checked 1 ns after every clock edge from
1 ns on. unknown_outputs counts the outputs that were ever X or Z. A copy of the logic without err_flag in
its reset branch, and one without busy, each gave unknown_outputs = 1.

## Results

These figures come from `python3 benches/logic.py` on the real-number model, with the controller that has
the four-phase handshake and the trim shadow. They are not from a sign-off run: checks = 7764,
failures = 0, reset_checks = 444, unknown_outputs = 0, in 25.1 s of CPU for the thirteen runs and the
reset test. The unit test (`python3 -m pytest tests/test_rtl.py`) passed 584 checks. The logic bench of
the sign-off run in CI (`signoff run signoff/ciel_probe.toml` on a clean clone of 94472db, 2026-12-23)
read the same figures in 22.4 s of CPU, and with tests/faults/logic_mid_trim_bit.patch applied to a copy
it read failures = 88.

The bench measures these latencies and prints them after the figures. The production tester moves test_en
on a falling edge or 0.5 ns after one, and the busy-polling tester 0.5 ns after a rising edge, so the two
ends of each range come from the two testers. rst_n always rose on a falling edge.

| From | To | Cycles |
|---|---|---|
| test_en rises | busy rises | 2.496 to 2.996 |
| test_en rises | err_valid rises after a word | 25.496 to 25.996 |
| test_en rises | err_valid rises after a refused select | 2.5 |
| test_en falls | err_valid falls | 2.5 to 2.996 |
| rst_n rises | first sampling instant, every trim 0 | 9 |
| rst_n rises | first sampling instant, trims not 0 | 10 |
| err_valid rises after a word | next sampling instant, trims unchanged | 8.5 |
| err_valid rises after a word | next sampling instant, trims changed | 9.5 when moved as the tester sees err_valid, up to 11.5 when the tester writes them after err_valid falls |
| err_valid rises after a refused select | next sampling instant | 7.5 |

With tests/faults/logic_mid_trim_bit.patch applied to a copy, the same command gave failures = 88, with
checks = 7593 and unknown_outputs = 0. Every MSB 9 word reads 32 counts low (P MSB 9 reads -32 where 0 is
expected in bias.tester), and the tester writes MSB 9's trim 16 codes high (48 in place of 32).

Further slips were tried once, each on its own copy of the logic, with the same command and the unit test:

| Slip | failures | Unit test |
|---|---|---|
| err_valid a one-cycle strobe | 28 | fails |
| err_flag blind to a broken handshake | 24 | fails |
| err_flag blind to a saturated residue | 4 | passes |
| test_sel 5 to 7 runs a word | 18 | fails |
| The test_en synchroniser resets low | 12 | fails |
| Conversions gate the trims from the pins, not the shadow (also unknown_outputs = 4) | 22 | fails |
| The drive hold only at a word that starts while the array tracks | 3 | passes |
| A trim change loads the shadow without restarting tracking | 67 | fails |
| A refused select leaves the conversion running | 4 | fails |
| busy held high after err_valid rises | 16 | fails |
| err cleared on the edge after err_valid rises | 17 | fails |
| A request on the edge that ends a word starts a new word | 9 | passes |
| The internal reset released by one flop | 23 | passes |
| A word takes the shadow, not the pins, at its start | 4 | passes |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Unknown outputs reported on every edge with every output known | In Icarus 13, `$isunknown` of a concatenation wider than 64 bits returns 1 | The outputs are assigned to a declared 230-bit vector, which `$isunknown` reads correctly |
| vvp crashed with a segmentation fault, with no output | An automatic function returned from inside two nested for loops | The function keeps a flag and returns once at its end |
| "Function arguments must be input ports" and "Functions cannot enable/call tasks" | Icarus allows no output arguments on a function, and no task call from one | The residue search is a function that returns both codes and the tie flag in one vector, and the reference word is a task around it |
| The conversion before trim disagreed with the reference on three arrays, every later one agreed | The bench set its input at time 0, before the model's `always @(vinp_bits)` waited, so the model tracked 0 V on both sides. Where the P and N arrays differ, the common mode then moves the code | The input starts at 0 V and is set 1 ns into the run |
| A word that followed another at once never ran | test_en fell and rose in the same time step, so the synchroniser saw no edge | The tester waits for err_valid low before it raises test_en, which takes at least two rising edges with test_en low |
| Printed words ran together or gained spaces | Icarus pads a string chosen by `?:` to the longer one | An `if` chooses the string |
| Syntax errors in two tasks | `before` is a reserved word in SystemVerilog | The variables were renamed |
| The levels run reported its own resets as conversions abandoned with no word | A reset abandons the conversion in flight, which the bench counted with the words | Only a word or a refusal counts as abandoning one |
| A second trim move was expected to restart tracking and did not | The first move set the trims already on the pins, so it was no change | The case checks which set is on the pins before it moves them |
