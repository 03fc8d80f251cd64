Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below keeps its failing case, the fix taken and the test or run
that covers it. Status is that of the last full sign-off run named in the README's results table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - DR1
     - Reset switches to a 0.9 V common mode at ss, 1.62 V, -40 C are nearly off (6.2 Mohm um NMOS,
       1.3 Mohm um PMOS), so the plates do not reset and each test frame keeps tens of mV.
     - blocks rows at ss_cold
     - VCMT is 0.5 V with NMOS reset switches, and the preamplifier and latch take PMOS inputs.
     - calib at ss_cold (function, testmode_error). The sampler bench prints the TOP and LSB reset
       error at the end of tracking, recorded in the sampler note at three corners. Status: met.
       At ss_cold calib reads 0.40 LSB of code error and at most 0.125 LSB of test error, and the
       reset error is under 0.004 mV.
   * - DR2
     - With both sides swapped in test mode, the converting sub-array ends at code 0 or 31, so a
       residue of one sign plus comparator offset saturates it (MSB 5 reads -1.0 LSB for -0.23 LSB).
     - blocks testmode_error
     - Per-side test. The tested side swaps, the other side converts the residue on its LSB sub-array
       from code 16, with a test-only half unit. The tested MSB sits at mid-code trim.
     - testmode_error at every corner and sample. The logic test has weight errors of both signs
       with offsets of 0 and +-3 sigma and checks that no residue code saturates. Status: met,
       0.125 LSB at worst, and the logic test passes.
   * - DR3
     - The error word carried a constant of 15.5 LSB, its unit was undefined, and TRIM = -4 err
       trimmed twice over.
     - blocks testmode_error
     - err = R_B - R_A, a signed word of 0.125 LSB steps (0.25 LSB with one fractional bit), positive
       when the MSB is heavy. TRIM = clamp(16 - round(err/2), 0, 31).
     - Known-answer case in the logic test (+1.0 and -1.0 LSB read +8 and -8). The measurement
       tests check the trim rule and the sign of the comparison. Status: both pass.
   * - DR4
     - MSB 9's trim window held only 512 e and its own mismatch, not the residuals it inherits from
       the lower trims or the bridge's mismatch.
     - risks model_dnl, model_missing_codes, dc_code_error
     - The window is worked out in the trim window note for every MSB.
     - The trim window note. The calib bench prints every trim code. Status: open. Five bits hold
       with rounding residuals alone, but not with a 0.3 LSB test error on every lower word, and the
       model rows are not built. Both stand on the open list.
   * - DR5
     - err resolved 1 LSB and the 0.25 LSB trim step was never used.
     - risks testmode_error
     - Residue steps of u (0.5 LSB) with a half unit, so err resolves 0.25 LSB.
     - testmode_error_stretch is printed on every run. Status: met, 0.2133 LSB.
   * - DR6
     - A 2-unit bridge is impossible with the trims on the LSB node, and whole-unit padding cannot
       set the bias.
     - risks model_dnl
     - Cb of 4 whole units. The bias is set by one non-unit padding capacitor under 1 Cu.
     - The array's charge-sharing bench prints e and each MSB's untrimmed error at three corners.
       Status: run outside CI, e is 1.5625% at tt, 1.644% at ss_cold and 1.451% at ff_hot (trim
       window note).
   * - DR7
     - A slow preamplifier saturated by a full-scale decision keeps 10 to 22 mV 50 ns later.
     - risks testmode_error, model_agreement, DNL
     - Preamplifier recovery to 0.1 LSB by the next CMPCLK.
     - comp_delay is measured after a full-scale decision of the other sign. Status: met, 3.70 ns
       at worst (ss_cold, -40 C), with about 1 uV of residue at the next decision. The model's memory term is not
       built yet.
   * - DR8
     - A plain TG is nearly off between 0.8 and 0.95 V at ss_cold, inside the input range, and a trim
       TG in series with its MSB's plate had the same dead zone.
     - risks dc_code_error and model_sndr at ss_cold
     - TGs sized for (Rs + Ron) C under 20 ns everywhere. Each trim cap has its own TG and driver.
       Not bootstrapped, because the specification asks for a plain CMOS TG sampler.
     - The sampler bench prints Ron C from 0 to 1.2 V at three corners. dc_code_error at ss_cold.
       Status: (Rs + Ron) C is 13.9 ns at worst and dc_code_error is met, but the spread of Ron C
       at ss_cold is 11.3 ns against 0.8 ns. That threatens model_sndr there and is on the open
       list.
   * - DR9
     - dc_err_lsb as a signed worst would pass a -4 LSB error.
     - minor
     - dc_err_lsb and testmode_err_lsb are largest absolute values.
     - Measurement tests with errors of both signs in both orders. Status: pass.
   * - DR10
     - The CI budget left out agree, extraction, DRC, LVS and the planted faults.
     - minor
     - Budget restated, faults aimed at short rows.
     - The README records each CI run's wall time. Status: 64 minutes on a clean clone, above the
       30-minute aim, because nine calib runs of 24 to 34 minutes of CPU share 8 cores.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - DR11
     - One DRV signal turned off every driver during tracking, so disabled trims and the half unit,
       which have no sampling switch, floated. With 60 Cu of disabled trim, zero input and a last
       code of 512, the LSB node sits about 0.15 V below VCMT. The floating plates follow the reset
       by about 50 mV and inject about 2.5u when driven again, an error of about 2.5 LSB that depends
       on the previous code and that test mode does not see.
     - risks dc_code_error
     - There is no common DRV. The logic drives each element's split-gate driver directly and turns
       it off only while that element's own sample enable is high, so a disabled trim and the half
       unit are held at ground through tracking.
     - The logic test checks that a driver is off exactly while its element samples. calib converts
       with code-dependent history (alternating inputs of both signs). Status: fixed, both pass.
   * - DR12
     - A test word could mix two MSBs. With test_en a level, a tester that reads MSB 8's word and then
       writes TRIM8 and selects MSB 9 gets a next word whose frame A ran on MSB 8 and frame B on
       MSB 9. With residues of +8u and -2u the word reads +3u for -2u, and MSB 9 is mistrimmed by
       2.5 LSB.
     - blocks testmode_error on a tester
     - One word for each synchronised rising edge of test_en. test_sel, test_side and the trims may
       change only while test_en is low, and they are taken at the start of the word. The datasheet's
       tester procedure says so.
     - The logic test toggles the select lines while a word runs and checks that the word is not
       mixed. Status: fixed, the test passes.

Findings of the review of the first cut
---------------------------------------

The first cut was reviewed on transistors, block by block and bench by bench. Status is that of the
sign-off run named in the README's results table, where the covering row runs in CI, and of the named
design run otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - DR13
     - The TG sampler's Ron C varied by 11.3 ns over the input range at ss_cold, so a near-Nyquist
       sine lags by a level-dependent delay near 0.9 V (about 4 LSB, SNDR near 49 dB).
     - blocks model_sndr at ss_cold
     - Switched bodies: each side's bit and termination TG wells sit at that side's input while it
       tracks and return to the rails with TPS, 62.5 ns before SMP opens. The NMOS sit in an isolated
       p-well. A slow copy of SMP keeps the wells at the rails at the start of tracking.
     - The project's row sampler_ronc_spread (0.8 ns) on the sampler bench at every corner, and the
       crossings. Status: met: 0.614 ns at worst (ss_cold) in the sign-off run of 130d109, and at most 0.477 ns at the crossings (ss_cold_rclow, the crossings note).
   * - DR14
     - VCMT fell from 0.5 V to about 0.17 V at the reset that starts a test word (73 kohm with 10 pF),
       so the two frames of a word reset up to 0.15 V apart.
     - risks testmode_error
     - The divider's source is 7.6 kohm (38 uA from VREF), the word's first reset lasts eight cycles,
       the LSB nodes float through the second frame's reset (TPSL), and the first slot after a reset
       or a word tracks for eight cycles. The swap's common-mode charge in frame B was the largest
       term: 30 to 40 mV with the LSB nodes reset there.
     - calib prints vcmt_dev_mv at every sampling instant after boot; the project's row vcmt_droop
       (5 mV) at every corner. Status: met at every corner and mismatch sample, 4.026 mV at worst (ss_cold sample 1), with the settled level read in the converter's own deck (DR36).
   * - DR15
     - Five trim bits held MSB 9 only while every lower word's test error stayed under 0.06 LSB; the
       words measured up to 0.125 LSB, of one sign at ss_cold.
     - risks model_dnl, model_missing_codes, dc_code_error
     - The bias e is 1/32 with a bridge of 5 units, MSB 9 has a sixth trim bit (16 units), and the
       residue conversion has a seventh bit of 32 whole units of the converting side's own trims
       (R9_5, R9_4 and R8_4), so it spans +-32u. The tester sums four words on each MSB and trims
       from their mean, which halves the comparator noise that the upper trims inherit.
     - The trim window note, with every margin, from the extracted array. calib prints every trim,
       the model's tester reads four noisy words, and calib_words reads four on transistors at tt.
       Status: open. With the 2026-12-22 run's test error every margin was at zero or above, the smallest
       0.26u (MSB 5 below); with the 0.2133 LSB of the run of 130d109 MSB 8 and 9 are 0.01 and 0.54u short
       below (trim window note, signoff/pending). With one word the earlier sum left MSB 7, 8 and 9 short
       below by 0.01, 0.22 and 0.89u.
   * - DR16
     - The offset before trim was not reported.
     - blocks a datasheet item
     - calib converts 0 V once after boot, with every trim at mid-code, before the first word.
     - calib prints offset_before_trim_lsb. Status: printed by every calib run: 6 to 9 LSB before trim, -2 to +1 LSB after.
   * - DR17
     - calib placed the sampling instant 10 cycles before the code record, one cycle off, and the
       supply window and schedule check inherited it.
     - minor
     - The tester prints the time of every sampling edge and the one that each code came from.
     - Known-answer tests of the supply average and of the weight error with the tested MSB at
       mid-code and another final trim. Status: both pass.
   * - DR18
     - CI took 32.6 minutes against its 30-minute aim.
     - minor
     - calib's converter transient lets its step grow to 5 ns between edges and keeps ngspice's
       default truncation tolerance with the XSPICE bridges. Every word and code matched the 1 ns run
       of the first cut but one word that sat on a tie.
     - The README records the CI wall time and one calib run's CPU time. Status: 64 minutes on a clean
       clone on 8 cores for 130d109; each calib run took 24.3 to 33.6 minutes of CPU (24.45 at tt), after
       the stacked drivers and the trim switches' pass gates added 464 devices.
   * - DR19
     - A disabled trim at ground in a well at the input would forward-bias its plate junction.
     - blocks dc_code_error and SNDR
     - Trim NMOS stay in the p-well tied to VSS. Only the bit and termination NMOS switch their
       well.
     - The project's row sampler_well_forward (300 mV) on the sampler_wells bench at every corner,
       with a disabled trim and inputs at 0.05, 0.6 and 1.15 V. Status: met: 297.3 mV at worst (ff_hot), now at full scale with the top and LSB nodes read (DR27); at the sf_cold_low crossing the full-scale bench reads 387.2 mV, open on signoff/pending.
   * - DR20
     - A word or reset that drops SMP during tracking would drive the plates while the wells are
       still at the input.
     - blocks every conversion
     - sar_logic holds every driver off from the falling edge before such a word's first edge to the
       falling edge after it.
     - The logic test checks every driver off as SMP falls at a word's start, over words started at
       every phase of a conversion. Status: passes.
   * - DR21
     - Widening the residue conversion with the other side's MSB would use an untrimmed element.
     - blocks testmode_error on six-bit words
     - The seventh residue bit is 32 whole units of the converting side's own trim elements, which
       sit on its own LSB node.
     - testmode_error with the P side trimmed first; the logic test's case with MSB 9 at both ends
       of its range. Status: testmode_error met at 0.2133 LSB at worst (ff_hot sample 2, CI run of 130d109); the logic test and
       the logic bench pass.
   * - DR22
     - The residue range counted 3 sigma of offset as 5u, and MSB 5 at mid-code already needs 7.5u.
     - risks testmode_error
     - The residue spans +-32u, which holds MSB 5 at mid-code (7.2u on the extracted array) with
       3 sigma of offset (about 5u at 1.6 mV sigma) and MSB 9's inherited residuals. Each MSB is
       still tested at mid-code, because the wide residue leaves room and the tester stays independent
       of the array's bias.
     - The logic test's cases with +-5u of offset and errors at the ends of the ranges check that no
       residue code saturates. Status: passes.

Smaller repairs from the same review
------------------------------------

- The wire estimates were ideal capacitors inside the block files, which LVS refuses and extraction
  would count twice. They now hang on adc_core's nets (the sampler brings its long internal nets out on
  wire-load ports for this), so each block file holds kit devices only. The padding that set the
  array's bias moved into the drawn array, where it is tuned against the extracted weights.
- The comparator's loads are res_high_po at w = 0.69 um, a width that the kit draws, at l = 49.8 um
  for the same resistance as before.
- The comparator bench names its supply and reference nodes vsup and refv, as the other benches do,
  and steps the input by 0.9 V differential before each small decision, as the converter's first trial
  moves the top plates.
- The sizing comments of the output latch's PMOS (three times the NMOS), the LSB node (about 4.2 pF)
  and the first SMP stage (drives one stage) now agree with the devices.

A crossing of the ranges found one more fault after the review: a plate held at ground by a
minimum-width driver fell up to 376.5 mV below ground at sf, 1.62 V and -40 C, pulled by its
neighbours' tracks on the drawn array. The drivers of the small elements are now twice the minimum
(the sampler note and the crossings note).

Findings of the model, logic and flow benches
---------------------------------------------

The benches that came with the model, the logic's self-checking bench and the flow found these. Each
open one stands in signoff/pending with its reason.

- A second and a third rising edge of test_en within one word ran one more word, not two, because
  sar_logic held one pending request. Status: superseded by the four-phase handshake (DR23, DR37): an
  edge during a word starts nothing and the word comes back flagged, which the logic bench checks.
- sar_logic had no reset synchroniser, so the release of rst_n had to be timed. Status: closed, rst_n is
  now released through two flops and the flow times recovery and removal from the second.
- Every register of sar_logic was clocked every cycle, and the routed logic drew 85.5 uA against the
  plan's 30 uA, leaving supply_current_ua 3.8 uA from its limit. Status: closed (DR25), 37.75 uA with the
  trim masks and clock gates, held by the logic_current row.
- calib's charge-sharing reference read T about 4% heavy from B9's settling tail, which lowered every
  weight error by about 0.02 LSB. Each element's step now has an 80 ns slot, where T agrees with B0 to
  0.2%. Status: fixed; at tt the P side's MSB 5 weight error rose from 3.577 to 3.597 LSB.
- At ff_hot, 3 of 20 mismatch samples of the comparator did not decide 1.2 mV about the offset found
  from rest, and the model carries no memory in the latch. Status: open (model_latch_memory).

Findings of the review of the whole converter
---------------------------------------------

The converter with the array and the comparator drawn, its model, logic, flow and datasheet were read as
a design review reads them, with short runs on cases that the rows do not use. A second reading of the
plan's section on the product core found DR35 to DR39. The rows of the drawn leaves are open and are
taken up next. Status is that of the sign-off run named in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - DR23
     - A one-clock test_en pulse for P MSB 5, with test_sel moved to MSB 6 as test_en falls, returned
       MSB 6's word (-4 instead of 28). test_en low for 40 ns lost the edge, and err still read the
       last word. test_sel 5 to 7 returned -127, which the trim rule makes 31. test_en high through a
       reset started a word.
     - wrong trims written silently
     - A four-phase handshake on err_valid, which stays high until test_en is seen low. err_flag for a
       clipped residue, a select that names no MSB (no word runs, err = -128) and a handshake broken
       during the word. The test_en synchroniser leaves reset high. busy is advisory.
     - The logic bench's handshake run: a case for each failing case, every check printed.
       Status: met, logic_bench
       reads 0 failures.
   * - DR24
     - Conversions read the trim pins directly: trimp9 moved from 32 to 0 just after sampling gave 520
       instead of 512, with a normal code_valid.
     - wrong code with code_valid
     - The trims are copied into a shadow register at each word's start and on the tracking edges of
       each conversion, and a change restarts the tracking for eight cycles.
     - The logic bench's trims run moves the pins at every phase of a conversion. Status:
       met, logic_bench reads 0 failures.
   * - DR25
     - The supply goal stood 3.8 uA from its limit, with the logic at 85.5 uA (318 registers, about 60
       holding state), the VCMT string at 38.5 uA and the preamplifier at 41.6 uA.
     - supply goal 3.8 uA from its limit
     - Logic: a trim element's gates follow its MSB's through a mask, and the registers that hold state
       sit behind the library's clock gate (186 registers, 95 of them clocked every cycle,
       against 318). Analog: the preamplifier's tail at 26.7 uA from a 7 uA IBIAS into two diode units
       (42 kohm loads for the gain), and VCMT from a 1 uA string with a 6.2 kohm leg switched on with
       TPS or TPSL, about 10 uA on average.
     - supply_logic, the goal, and the project's rows logic_current (40 uA) and analog_current (65 uA
       at tt). Status: met, analog_current reads 63.49 uA at tt and logic_current 37.75 uA, so supply_current_ua is 101.2 uA of 200.
   * - DR26
     - The drivers' PMOS n-wells sit at VREF, so an input above VREF + 0.5 V pushes current into the
       shared reference (0.78 mA at ff_hot with VINP at VDD + 0.3 V).
     - overrange corrupts the shared reference
     - PMOS wells at VDD, each driver's PMOS two in series with the middle node grounded while off,
       because a plate above VDD otherwise leaks through the off PMOS into VREF. The absolute input
       range and the source impedance in the datasheet.
     - The overrange bench's rows at every corner, and the converter's overrange run (make overrange,
       doc/notes_overrange.md). Status: overrange_vref_current met (at most 0.012 uA over the corners). overrange_forward is open and on signoff/pending (551.3 mV at worst): an input above VDD takes its side's top node below ground through the conversion. The converter's run is in its note.
   * - DR27
     - sampler_well_forward reads 265 mV at 0.05 and 1.15 V but 293.3 mV at ss_hot_low at full scale,
       and the LSB nodes are not read.
     - 7 mV of margin on a row
     - The cause was the trims' switches, which turned on ahead of the bit switches and pulled the LSB
       node down while the small plates floated. Each enabled trim's switch now follows SMPH and SMPL
       through pass gates. The row's bench runs at full scale and reads the top and LSB nodes.
     - sampler_wells at 0, 0.6 and 1.2 V at every corner. Status: met, sampler_well_forward reads 297.3 mV at worst (ff_hot, NB6 below ground; 240.2 at tt, 270.7 at ss_cold), where the design review read 278.9 mV at ff_hot at full scale before the change, so the margin is 2.7 mV.
   * - DR28
     - The latch term of comp_noise rests on typed constants, and so does the model's VCMT level.
     - a row rests on typed constants
     - Cx from the extracted latch nodes (a current injected with CLK low), gm/Id and Vx from the
       integration phase of the comp bench's own transient, written once in the comp bench and used by
       the model, which also reads VCMT from the bias block's operating point. Both estimates are printed.
     - comp_noise and model_sndr. Status: met, comp_noise reads 0.238 mV at worst (ff_hot, 125 C) on the simulated estimate. model_sndr is met, and the stretch row reads 60.07 dB at ff_hot, 0.07 dB over its 60 dB (see DR38).
   * - DR29
     - The drawn array's top plates and LSB nodes have no exit that crosses no LSB wire or collector.
     - the drawn array cannot be wired
     - Exits to the cell's edge, top plates between grounded lines.
     - Open, next issue.
   * - DR30
     - Two 8.2 um gaps inside the array undo the dummy ring for the N side's MSB units.
     - risks the trim window
     - Grounded dummy units at the normal pitch in each gap.
     - Open, next issue.
   * - DR31
     - comparator.tcl carries a channel router.
     - against the layout rule
     - Literal net-to-track tables.
     - Open, next issue.
   * - DR32
     - The preamplifier's outputs carry 77.2 and 79.5 fF and couple unequally to the inputs.
     - comparator offset from wiring
     - Mirrored risers and equal straps.
     - Open, next issue.
   * - DR33
     - cmp_clk was cmp_enable AND NOT clk with no gating check and no constraint on the port, the slack
       rows said tt where the flow times four library corners, and no library covers 1.98 V or 125 C.
     - unchecked clock and mislabelled rows
     - cmp_clk comes from the library's clock-gate cell, whose enable STA checks, and is a generated
       clock in the SDC. The slack rows name their library, and doc/flow.md says what the libraries
       leave untimed.
     - The flow's rows and doc/flow.md. Status: met, the enable checks
       pass at the four libraries.
   * - DR34
     - The datasheet gave no latency, no err_valid width, no setup or hold, no meaning for ±127, no rule
       for a clamped trim, no limit for words read again and no logic supply pin, and called the offset
       before trim the comparator's.
     - the tester cannot be programmed from the datasheet
     - The datasheet's interface timing (diagrams and latencies from the timing bench), the production
       program's limits and reject rule, the offset before trim explained, VPWR and VGND.
     - tests/test_timing_diagram.py checks the latencies that the timing bench measures. Status: done.
   * - DR35
     - If every trim followed its MSB through a mask, R9_5, R9_4 and R8_4 would no longer make the
       residue's top step on the converting side, and MSB 5 would saturate a frame on most parts.
     - no part would trim
     - Those three keep their own registers.
     - testmode_error on transistors, and the logic bench's words. Status: met,
       testmode_error reads 0.2133 LSB at worst (ff_hot sample 2, CI run of 130d109).
   * - DR36
     - A 5 uA VCMT string keeps 75% of a kick after 375 ns of tracking, and trims loaded after reset's
       release or a one-sided overshoot leave VCMT off at the next sampling instant.
     - VCMT row and the conversions after a kick
     - A change of the trim shadow restarts eight cycles of tracking, as a reset does. A 1 uA string holds
       VCMT, and a 6.2 kohm leg switched at its tap by two NMOS is on while TPS or TPSL is high. The
       overshoot and trim-load runs are in doc/notes_overrange.md.
     - The logic bench's trims run, vcmt_droop, make overrange. Status: vcmt_droop met at every corner and mismatch sample, 4.03 mV at worst (ss_cold sample 1, at the -1.1 V conversion), after the leg went from 7.6 to 6.2 kohm, because that sample read 5.16 mV with 7.6 kohm once calib took the settled level from its own converter deck. With the 42 kohm comparator extracted, VCMT at each DC conversion's sampling instant still moves with the differential input; the cause is not isolated (converter notes). make overrange passes every case at ss_cold and tt (ss_cold again on 130d109 with the 6.2 kohm leg); at ff_hot VINP at VDD + 0.3 V converts to 886 instead of 1023 (overrange note).
   * - DR37
     - With a two-clock low rule a tester polling busy took MSB k-1's word as MSB k's first.
     - a stale word read as a new one
     - Four phases on err_valid alone, busy advisory, no rule that counts clocks.
     - The logic bench's busy-polling tester with the shortest low time. Status: met,
       every word read is its own.
   * - DR38
     - A current cut of the preamplifier judged at one corner, and a noise estimate that would shrink
       by construction.
     - a cut judged at one point
     - Six corner and temperature points on the extracted comparator (doc/comparator.md), gm/Id and Vx
       from the transient. The simulated latch term is 17 to 25% above the typed one, so the typed
       constants were not pessimistic.
     - comp_delay and comp_noise at every point, the model's memory and SNDR. Status: comp_delay and comp_noise met at every point (3.70 ns at ss_cold, -40 C; 0.238 mV at ff_hot, 125 C). The model's memory is at most 17 uV. model_sndr_stretch reads 60.07 dB at ff_hot, 0.07 dB over its line, and read 59.97 dB with the 7.6 kohm VCMT leg, whose operating point put VCMT 1.5 mV higher there; the first landings read 60.26 dB on the typed estimate, and their comparator reads 0.277 mV on the simulated one, against 0.238 mV now.
   * - DR39
     - The LSB-node reset switches' junctions and route are in neither the padding's extraction nor
       adc_core's wire estimates.
     - risks the trim window
     - The padding and the trim window on the extraction of everything on the LSB node.
     - Open, next issue.
