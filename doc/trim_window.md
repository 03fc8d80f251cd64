# Trim window of the MSB capacitors

The LSB sub-array is made deliberately heavy, so that every MSB is lighter than the sum of the
capacitors below it and its trim only has to add weight. On each side the bridge is 4 whole units
and the LSB node carries 122.03 Cu in all (bits, termination, test half unit, the 25 trim caps,
10 grounded units, one 0.775 Cu padding cap, the 40 fF wire estimate and the reset switch's
junction). That gives Cb/(C_L + Cb) = (1 + 1/64)/32, so the LSB sub-array's relative weight error
is e = +1/64 at tt.

We count weights in u, the top-plate step of one LSB-node unit on one side. One LSB of the
transfer is 2u, and a trim step is 0.5u. Once the MSBs below k are trimmed exactly, MSB k needs a
trim of 2^(k-5) x 32e/(1+e) u, which is 0.49, 0.99, 1.97, 3.94 and 7.87u for MSBs 5 to 9 (trim
codes 1, 2, 4, 8 and 16). These are the biases in the table below.

## What the window must hold

The trim code of MSB k must stay inside 0..31 (0 to 15.5u) for four contributions on top of the
bias.

- Corner spread of e. The units, the bridge and the bulk of the LSB node scale together, so only
  the non-unit parts move e. The six half units (H and the five trim LSBs) and the padding cap
  follow the MIM edge term, while the fixed wire estimate and the switch junction do not follow
  the MIM at all. The kit's cap corners move the area term by +11.5/-11% and the edge term by
  +-0.095 um together. Measured e is 1.644% at ss_cold (cap high) and 1.451% at ff_hot (cap low),
  which matches a hand model of the node to 0.01%. The same hand model gives the two crossed cases
  (area high with edge low, and the reverse) as +0.12% and -0.13%, and we use those as the
  spread. At MSB k, 0.1% of e is about 0.031 x 2^(k-5) u, so MSB 9 moves by +0.61u and -0.66u.
- Mismatch, 4 sigma. The kit's MIM sigma is 0.47%/sqrt(area in um^2), 0.113% for a unit. MSB k
  has 2^(k-5) units of its own, and the bridge (4 units, 0.057%) scales every MSB against the LSB
  node. The sum of the LSB sub-array and the total LSB-node capacitance add a little more. These
  add in quadrature to 0.34u sigma on MSB 9, of which the bridge is 0.29u.
- Inherited residuals. A trimmed MSB j is left with a residual r_j, its rounding to the 0.5u step
  (+-0.25u) plus the test error of its word. MSB k inherits 2^(k-6) r5 + ... + r_(k-1), which is at
  worst (2^(k-5) - 1) times the largest residual, 15 times on MSB 9. We show this for rounding
  alone and for rounding plus a test error of 0.3 LSB (0.6u), the test-error budget of the
  architecture.
- The bias itself sets the room below. The window is not symmetric for the lower MSBs, because
  their bias is small and a residual of the wrong sign pushes the needed trim below code 0.

## Window

All figures are in u. Corner and mismatch terms are from the schematic, the bias from the
cdac_weights bench at tt (2026-12-22).

| MSB | Bias | Corner spread | 4 sigma mismatch | Room below | Room above | Residuals, rounding only | Margin, rounding only | Residuals with 0.6u test error | Margin with 0.6u test error | Largest test error per word that 5 bits hold |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | 0.49 | +0.04 / -0.04 | 0.16 | 0.29 | 14.80 | 0 | 0.29 | 0 | 0.29 | any |
| 6 | 0.99 | +0.08 / -0.08 | 0.26 | 0.65 | 14.18 | 0.25 | 0.40 | 0.85 | -0.20 | 0.40u (0.20 LSB) |
| 7 | 1.97 | +0.15 / -0.17 | 0.42 | 1.39 | 12.95 | 0.75 | 0.64 | 2.55 | -1.16 | 0.21u (0.11 LSB) |
| 8 | 3.94 | +0.30 / -0.33 | 0.74 | 2.87 | 10.52 | 1.75 | 1.12 | 5.95 | -3.08 | 0.16u (0.08 LSB) |
| 9 | 7.87 | +0.61 / -0.66 | 1.36 | 5.85 | 5.67 | 3.75 | 1.92 | 12.75 | -7.08 | 0.13u (0.06 LSB) |

Room below is the bias less the downward corner spread and 4 sigma. Room above is 15.5u less the
bias, the upward spread and 4 sigma. The margin is the smaller room less the residual.

## Verdict

With residuals from rounding alone, five bits hold every MSB. MSB 9 keeps 1.9u of margin (limited
above) and MSB 8 keeps 1.1u (limited below), so no sixth bit is needed on either.

The window does not hold the worst case with test errors at the 0.3 LSB budget. MSB 9 would then
inherit up to 12.75u and miss by about 7u on both sides, and MSBs 6 to 8 miss below. A sixth bit
does not cure this, because it only adds room above, while MSBs 6 to 8 run out of room below,
where the bias sets the limit. The test error that five bits tolerate, taken as the same worst
case on every lower word, is 0.06 LSB per word for MSB 9 and 0.08 LSB for MSB 8. The worst case
assumes every lower residual at its limit with the same sign, which a systematic test error of one
sign does produce. Holding the full 0.3 LSB budget would need a larger bias (about twice 1/64) and
then a sixth bit on MSB 9, with a residue conversion wide enough for it.

The trims read at mid-code (8u) during test, so the lower MSBs sit heavy in the test frame (MSB 5
by about 7.5u). With 3 sigma of comparator offset (about 5u) that is 12.5u, inside the +-16u
residue conversion.

## Charge-sharing results

The cdac_weights bench steps each bottom plate 0 -> VREF -> 0 with the sampler attached and held
off, and reads the differential top-plate step. The untrimmed error is that of MSB k against all
lower bits and T, with no trims. The needed trim assumes the lower MSBs trimmed exactly. All runs
are from the schematic on 2026-12-22 (`signoff sim signoff/ciel_probe.toml cdac_weights --corner CORNER`),
without mismatch. P and N agree to 1e-4 LSB, so one side is shown.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| e_pct | 1.5625 | 1.6441 | 1.4510 |
| err_p5_lsb | -0.2506 | -0.2636 | -0.2329 |
| err_p6_lsb | -0.2505 | -0.2635 | -0.2327 |
| err_p7_lsb | -0.2498 | -0.2629 | -0.2319 |
| err_p8_lsb | -0.2473 | -0.2605 | -0.2291 |
| err_p9_lsb | -0.2386 | -0.2523 | -0.2197 |
| needed_trim_p5_u | 0.494 | 0.519 | 0.459 |
| needed_trim_p6_u | 0.987 | 1.038 | 0.918 |
| needed_trim_p7_u | 1.973 | 2.074 | 1.835 |
| needed_trim_p8_u | 3.941 | 4.144 | 3.665 |
| needed_trim_p9_u | 7.866 | 8.271 | 7.311 |
| h_p_u | 0.500 | 0.511 | 0.488 |
| trim_dev_pct | 0.001 | 2.24 | 2.34 |
| top_lsb_mv | 2.114 | 2.119 | 2.108 |

The untrimmed error of MSB 9 is 0.012 LSB less negative than that of MSB 5 at every corner. This
comes from the reset switch junction on TOPx, whose capacitance falls as the 0.54 V step of B9
lifts the node. trim_dev_pct is the largest deviation of a trim cap from its nominal weight, and at
the cap corners it is the half-unit trim, whose edge term does not scale with the unit. The same
applies to H. top_lsb_mv is one LSB at the top plates, below 2.344 mV because of the top-plate
parasitics.

A two-sample mismatch run at tt (seeds of the run) gave e_pct from 1.50 to 1.68%.
