# Trim window of the MSB capacitors

The LSB sub-array is made deliberately heavy, so that every MSB is lighter than the sum of the
capacitors below it and its trim only has to add weight. On each side the bridge is 5 whole units and
the LSB node carries about 155 Cu: the bits, the termination, the test half unit, the 26 trim caps
(MSB 9 has a sixth trim bit of 16 units), 24 grounded units and one padding cap of about 1.1 Cu
(w = 4, l = 4.49 um), plus the drawn wiring and the reset switch's junction. The padding sets the LSB
sub-array's relative weight error e near 3.1%, twice the first cut's 1/64.

We count weights in u, the top-plate step of one LSB-node unit on one side. One LSB of the transfer is
2u, and a trim step is 0.5u. Once the MSBs below k are trimmed exactly, MSB k needs a trim of about
2^(k-5) x 32e/(1+e) u. At tt the charge-sharing weights give 0.84, 1.77, 3.68, 7.50 and 14.75u for
MSBs 5 to 9 (trim codes near 2, 4, 7, 15 and 30). MSBs 5 to 8 have 0 to 15.5u of trim, MSB 9 has 0 to 31.5u.

## What the window must hold

The trim that MSB k needs moves away from its bias for five reasons, and the written code must stay
inside its range for all of them at once, each taken at its worst and with the same sign.

- Corners. The bias of each MSB is measured at tt, ss_cold and ff_hot on both sides, and a crossed cap
  corner (area term high with edge term low, or the reverse) is allowed another 0.15% of e on top. The
  0.15% is an estimate from a hand model of the node's non-unit parts. The crossings run of the array
  alone moved e by -0.11% and +0.13% against its own tt figure (doc/crossings.md).
- Mismatch, 4 sigma. The kit's MIM sigma is 0.47%/sqrt(area in um^2), 0.113% for a unit. MSB k has
  2^(k-5) units of its own, the bridge (5 units) scales every MSB against the LSB node, and the LSB node
  as a whole adds a little. MSB 5 also sees the bare LSB sub-array's own mismatch.
- Residuals inherited from the lower MSBs. Each trimmed MSB j keeps a residual r_j, its rounding to the
  0.5u step (0.25u) plus the test error of its word. MSB k inherits 2^(k-6) r5 + ... + r(k-1), which is
  (2^(k-5) - 1) times the largest residual, fifteen times on MSB 9. The test error is the largest that
  the sign-off run measured on any word at any corner and sample.
- Comparator noise in the words. ngspice's transients carry no noise, so the words on transistors are
  noiseless, but a real word carries about 0.08 LSB rms (0.09 LSB at 0.25 mV of comparator noise,
  scaled to the extracted comparator's 0.232 mV). The tester reads four words on each MSB and trims from
  their sum, which halves the noise to 0.042 LSB rms. The noise of the lower MSBs' trims adds in
  quadrature through the same binary weights, and the MSB's own words add once more. We take 3 sigma.
- The MSB's own test error, which moves the code that the tester writes.

The written code is rounded to the nearest step, so it clamps only once the ideal value lies half a step
past either end of the range. That half step is counted in the margins.

## Window

All figures are in u. The biases are from calib's charge-sharing weights of the converter with the
extracted array and comparator, at each corner, P and N side (`bash .ci/run` on a clean clone,
2026-12-22, the run of the README's table), and `python3 scripts/trim_window.py --biases RUN` reads them
from that run's folder. The test error is that run's largest, 0.153 LSB at tt sample 1, and the noise is
that of a sum of four words. The table is printed by `python3 scripts/trim_window.py`, which holds these
inputs.

| MSB | Bias at tt | Lowest bias | Highest bias | 4 sigma mismatch | Inherited residuals | 3 sigma noise | Own test error | Margin below | Margin above |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 0.84 | 0.73 | 0.97 | 0.16 | 0.00 | 0.25 | 0.31 | 0.26 | 14.06 |
| 6 | 1.77 | 1.60 | 1.96 | 0.24 | 0.56 | 0.35 | 0.31 | 0.39 | 12.33 |
| 7 | 3.68 | 3.34 | 4.04 | 0.39 | 1.67 | 0.61 | 0.31 | 0.61 | 8.73 |
| 8 | 7.50 | 6.75 | 8.31 | 0.67 | 3.89 | 1.18 | 0.31 | 0.95 | 1.39 |
| 9 | 14.75 | 13.35 | 16.18 | 1.20 | 8.34 | 2.32 | 0.31 | 1.43 | 3.40 |

Lowest and highest bias include the crossed-corner allowance. The margin below is the lowest bias less
the sum of the four spreads, plus half a step. The margin above is the trim range less the highest bias
and the spreads, plus half a step.

## Verdict

Every margin is at zero or above when every spread is taken at its worst with the same sign. The
smallest are MSB 5's 0.26u and MSB 6's 0.39u below, and MSB 8, whose two margins together are the
smallest, keeps 0.95u below and 1.39u above.

With one word on each MSB the same sum left MSB 9 0.89u, MSB 8 0.22u and MSB 7 0.01u short below. MSB 8
could not be centred by the padding, because its spreads and the span of its bias over corners and sides
filled its 15.5u range and the half steps exactly. Two remedies were weighed. A sixth trim bit on MSB 8
would rewire 16 of each LSB node's 24 grounded units as R8_5 and change the drivers, sar_logic, the
layout and the tester, and with one word it would still leave MSB 9 only 0.17u to share between its two
margins. Reading four
words and trimming from their sum halves the largest random term on every MSB and costs the tester 30
more words (about 100 us a part) and no silicon. The tester now does that (datasheet, tester procedure).

An earlier version of this table, with one word, had every margin at zero or above (MSB 9 0.49u below).
Its biases came from the charge-sharing reference before its slots were lengthened, when T followed B9 by
19 ns and read 4% heavy at tt and about 8% at ss_cold from B9's settling tail. Each exactly trimmed MSB
doubles that error for the next, so MSB 9's bias read 0.6u high at tt and 1.3u high at ss_cold. With
80 ns slots T reads within 0.2% of B0 at every corner, and the biases above are the corrected ones.

The window above is that of the 2026-12-22 run. The CI run of 130d109, with the stacked drivers, the
trim switches that follow SMPH and SMPL and the 7 uA comparator, has nearly the same biases (`--biases`
on its folder moves none by more than 0.04u) but a larger test error, 0.2133 LSB at ff_hot sample 2,
against 0.153 LSB. With those inputs in a copy of the script the margins below fall to 0.14u (MSB 5),
0.16u (MSB 6), 0.13u (MSB 7), -0.01u (MSB 8) and -0.54u (MSB 9), and MSB 8 keeps 0.43u above. Two
margins are below zero, so the window does not hold for that run's worst test error taken at every MSB
with the same sign. Why the test error at ff_hot sample 2 grew was not looked into. It is on
signoff/pending, and the window is redone with the redrawn array.

## Test error of a sum of words

The test error in the table is that of single noiseless words, 0.153 LSB at worst. It holds the
settling and charge-injection error of the word and the quantisation of its two residue codes, which
reaches one count (0.125 LSB). On silicon the comparator's noise, about 0.67 of a count rms, dithers that
quantisation, so the mean of four words is expected to keep the systematic part and less of the
quantisation error. The systematic part is small: the 90 words of the sign-off run (nine calib runs, ten
words each, the run of the README's table) have a mean error of -0.015 LSB and an rms of 0.072 LSB, and the mean of the six words of one MSB at one
corner (two sides, three samples) is at most 0.072 LSB in magnitude. The single-word figure of 0.153 LSB
therefore stays in the window for the sum as well.

A noiseless transient repeats a word to within a count, so the calib bench reads one word on each MSB
and trims from it as from four equal words. The calib_words bench runs calib with the tester's four
words on every MSB. At tt (`signoff sim signoff/ciel_probe.toml calib_words --corner tt`, extracted array
and comparator, schematic sampler, drivers and bias) nine of the ten MSBs read four equal words, and N8
read -1, -2, -2, -2 against a charge-sharing error of -0.86 counts. Its first word is the only one of the
four that follows another MSB's word; which part of that state moves it by a count was not traced. Every
trim came out the same as from one word, the DC codes were those of calib at tt, and the largest error
of a four-word mean was 0.111 LSB (N8), inside the 0.153 LSB that the window takes. That run took 22.5
minutes of CPU against calib's 8, which is why CI reads one word.

## Trims written

No trim came near an end in the runs that were made. Over the nine calib runs of the sign-off run MSB 8
was written 10 to 18 and MSB 9 19 to 34. Over the 63 model runs (20 mismatch samples and the nominal
case at each corner, four words with the model's noise on each MSB) MSB 5 was written 1 to 2, MSB 6 2 to
5, MSB 7 5 to 9, MSB 8 10 to 18 and MSB 9 20 to 36 (`bash .ci/run` on a clean clone, 2026-12-22, the run
of the README's table).

## Residue range

Each MSB is tested with its own trim at mid-code, so the tested side is heavy during a word by the
mid-code weight less the bias: 7.1u for MSB 5 and 0.7u for MSB 9 at tt. The converting side's residue
conversion spans +-32u in 0.5u steps. Its top step is 32 whole units of that side's own trim
capacitors (R9_5, R9_4 and R8_4, measured at 31.9u in charge sharing), then B4 to B0 and the half
unit H (0.55u on the extracted array). The worst residue, MSB 9's inherited residuals (about 13u) plus
3 sigma of comparator offset (about 5u at 1.6 mV sigma), stays inside it with room, so the residue
never saturates.

## Charge-sharing results of the array alone

The cdac_weights bench steps each bottom plate of the extracted array alone 0 -> VREF -> 0 and reads the
differential top-plate step. It is the row of the array's own configuration (signoff/cdac.toml, e
between 2.8% and 3.5%). The array notes (doc/array_layout.md) give its figures at the three corners,
and doc/crossings.md at the crossings. The array alone reads e about 0.06% lower than the converter,
which adds the reset switches' junctions and the comparator's input.
