# Comparator design notes

Failures met while designing the comparator and bias cells, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| Preamplifier tail out of headroom at ss_cold | A 48/0.5 um pfet_01v8 needs 1.15 V of source-gate voltage at 20 uA, ss and -40 C, which puts the pair's source above a 1.62 V supply | Input pair at L = 0.18 um (0.88 V), leaving 0.23 V for the tail |
| Preamplifier gain of 3.3 at tt and -40 C | At L = 0.15 um the pair's output conductance is 2.5 times that at L = 0.18 um and shunts the 15 kohm loads | L = 0.18 um and 24 kohm loads, for a gain of 4.0 to 7.0 |
| No latch operating point for .noise | With CLK held high the latch settles at DC with XP and XN at VDD and its input pair in triode, so the input-referred noise there means nothing | Latch noise from the integration-phase charge estimate, with gm/Id and Vx from the transient's integration phase and Cx from the latch nodes, referred through the measured preamplifier gain |
| ngspice control lines misread | `>` and `<` in a `let` are taken as output redirection, and a `meas ... val=` does not accept a vector | Comparisons written with `gt` and `lt`, and thresholds taken from a VDD/2 divider node with `when v(a)=v(b)` |
| First decision started from 0 V | The transient's operating point uses the dc value of a pwl source that also has one, not its value at time zero | The first decision comes 62.5 ns after the start, by which the -0.5 V step has settled; the dc value of 0 stays for .ac and .noise |
| Load resistors at w = 1 um, which the PDK does not draw | The schematic chose a width for its own sake | w = 0.69 um, l = 49.8 um, 23.98 kohm at tt by a DC check against 23.96 kohm for the old size |
| comp bench nodes VDD and VREF floating in a subcircuit | ngspice rewrites a node named like a .param on a subcircuit line | Nodes renamed vsup and refv |
| PMOS gate stubs missed their contacts, with m1 spacing and area errors | The Magic generator centres a cell's bounding box, so a device with its gate contact on one side sits 0.18 um off the origin | The layout script measures the middle of each cell's gates and places by it |
| 1232 via1 enclosure errors in Magic's rules | A 0.26 um via1 on a 0.23 um m1 column leaves no m1 beyond the cut's full edge | Every via1 gets its own m1 pad, 0.06 um past the cut above and below |
| Second 1.2 mV decision wrong on the extracted layout, right on the schematic | Channels packed for density put 1.5 fF more CLKB coupling on DN than DP and 1.2 fF on AN only, an offset above the 7.4 mV that the preamplifier delivers | Latch and output latch mirrored about the clocked tail, crossing nets and CLKB taken over the VDD rail, CLKB wire as long on each side |
| Still wrong at tt and 125 C after mirroring | The wires over the VDD rail were stacked DP, DN, OUTP, OUTN, so DN ran 1.8 um from OUTP while DP ran 3 um from OUTN | Stacked OUTN, DP, DN, OUTP, and single devices right of the axis drawn mirrored |
| The row was not measured, "bias has no layout yet" | Kind analog holds a row to the schematic while any cell of its bench has no layout | bias comes into the comp bench as a plain subcircuit through [spice] include |
| Noise check void on the extracted netlist | The extracted netlist renames the loads, so the loads' noise vectors were missing | A pair of the bench's own res_high_po resistors shows that the model makes noise |
| The planted fault voided one run instead of failing it | A decision that never came left a failed measure at ff_hot and -40 C | Crossings are measured only where the output starts low and passes half the rail, else 1000 |
| The typed latch constants were not pessimistic | From the transient, (gm/Id) Vx is 1.4 to 1.8 against the typed 2.5 and Cx 19 to 21.5 fF against 20 fF, so the latch term is 15 to 28% above the typed one, and with 27 uA and 36 kohm loads noise_mv reached about 0.25 mV at ff_hot and 125 C | 42 kohm loads, for 6 to 11% more preamplifier gain |
| The 0.35 um loads came out of extraction unconnected at their output ends | The shorter loads moved their right-hand heads to the left of the m2 wire, which the script drew from the quad vertical out to the head's old place, so each via1 stopped 0.07 um short of it | The m2 wire runs from each head to its quad vertical |
| The latch estimate read no XP - XN in the second decision at tt and -40 C | The clock edge lifts DP and DN by a few mV before it kicks them down, and the end of integration was searched from before the edge | The search starts where CLKB falls through half the rail |
| The latch estimate came out 7% low at ff_hot and 125 C | Integration lasts 60 to 190 ps, and the transient's 50 ps step was too coarse for it | A 10 ps step, within 2.5% of a 2 ps one |
| `print` failed after the capacitance's AC run ("vector latch_gm_id is not available") | The values were vectors of the transient's plot, and the AC run had made a new current plot | Printed in the transient's plot and carried on as variables |
