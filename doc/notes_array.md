# Design notes: array, sampler and drivers

## Bench supply node named after a parameter

The first charge-sharing runs gave P and N weights that differed by up to 0.5%, and the error
drifted from one element to the next. The sampler's supply was floating at about 0.44 V, held up
through the PMOS wells by VINP. The bench called its supply node vdd, and ngspice replaced that
node by the parameter {vdd} in the subcircuit call, so the sampler's VDD port was left on a node of
its own. The fix is to name bench nodes differently from every .param (the benches use vsup and
refv). Any deck that passes a node called vdd or vref into a subcircuit has the same fault.

## Charge-sharing weights at default tolerances

With the supply fixed, P and N still disagreed by up to 0.1 LSB on the untrimmed MSB errors, and
the trim caps were off their nominal weights by 0.14%. The default reltol lets the floating
top-plate nodes drift by tens of microvolts, which is a large part of a 1 mV unit step. The
cdac_weights deck runs with reltol=1e-6 and vntol=1e-9, where both sides agree to 1e-4 LSB and the
trims to 0.001%. The run takes about 17 s.

## Two runs in one folder

Two signoff sim runs of the same configuration and bench at once share one run folder, and the
second empties it under the first, which then gives no figures. Different corners of one bench are
run one after the other.

## Drawing the array

| Failure | Cause | Fix |
|---|---|---|
| LVS shorted TOPP to PB6 and PB8, TOPN to NB9 | The bridge's via4 landing in the row gap overlapped the via3 strip of the MSB unit below | Row pitch raised to 6.1 um, and the generator's bottom-plate strip kept only on cells wired on met4 (bridges, dummies) |
| e 6.2% on the extracted array, e_p and e_n 0.7% apart, 90 fF between LSBP and LSBN | A met5 strap along every row coupled each row to its neighbours, and the TOP rows of the two sides had different neighbours | Top plates joined by a met4 comb in each row, met5 only for leads, jumpers and verticals |
| MSB units under a bridge 0.4 fF heavier (B6 showed it most) | The bridge's lead and its bottom plate faced only those units | A met4 finger on every MSB unit, and the bridges placed over B9 units only |
| e_p 1% below e_n | TOPN's top plates and leads coupled into the P row beside it, which counts 32 times in those weights | One pitch more gap with a grounded shield there, the P/N order of the outer rows changed so both sides have equal edge and shield exposure, and equal-length top-node verticals |
| h_p_u 1.64 | The PH track ran under the P bridges, whose bottom plates are TOPP | H placed at the end of its row next to its collector, above the spare dummy of the MSB rows |
| e 5.3% with the 25 padding slots full | The coupling across the gap between each top-node row and its bridge row added to the bridge | 2 um more space in those gaps |
| DRC: via2.5, m4.5ab, m5.3 and Magic's via2.4a | via2 too close to the end of the bottom plate's tail, comb stub 0.365 um from a ring plate, met5 flush with a via4, tracks ending flush with their last via2 | Vias moved, stubs shortened, met5 and met2 extended |
| signoff refused the e_pct row: the deck never uses {vdd} | The array alone has no supply | The row gives that as its reason |
