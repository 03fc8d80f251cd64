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
