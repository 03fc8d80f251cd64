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
     - testmode_error_stretch is printed on every run. Status: met, 0.125 LSB.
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
     - comp_delay is measured after a full-scale decision of the other sign. Status: met, 1.16 ns
       at worst, with about 1 uV of residue at the next decision. The model's memory term is not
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
     - The README records each CI run's wall time. Status: 32.6 minutes on a clean clone, above the
       30-minute aim, because nine calib runs of about 10 minutes share 8 cores.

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
