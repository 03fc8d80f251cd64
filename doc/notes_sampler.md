# Sampler design notes

Failures met while the sampler and the reference drivers were designed, each found with the sampler,
sampler_wells or overrange bench (`signoff sim`, schematic sampler and drivers) or a small ngspice deck
with the kit's models.

| Failure | Cause | Fix |
|---|---|---|
| With the p-well junction as the kit's pw2dn diode, the inputs sat 12 to 16 mV off their sources through tracking at ss_cold, and the p-well 0.18 V below its input. | The pw2dn diode of the kit's combined models shows a negative conductance in ngspice: a deck with the diode and one 100 kohm resistor fails its operating point with a singular matrix. | The p-well junction is modelled by another kit diode at the same capacitance. |
| The transient stopped with "timestep too small" a few ns into tracking, with the pd2nw (n-well) or pw2dn diode on a well. | Their series resistance, about 1 ohm after area scaling, on a node that moves by volts in a nanosecond. Setting rs to 0 in a copy of the model cured it. | Both well junctions are the n+ diode pw2nd_05v5 with rs_int=0 (as the kit's ESD diodes use it), at the area that gives the right capacitance at 0 V. |
| The T plate was forward-biased by 378 mV against its p-well at the start of tracking (ss_cold), and the N side T plate by 368 mV against its n-well. | The wells reached the input while the small plates were still far from it, during the charge sharing between the plates and the input. | A slow copy of SMP (four long-channel inverters) holds the wells at the rails at the start of tracking. |
| A single 8 um n-well reset PMOS moved a 0.05 V input by 0.66 mV at ff_hot. | Its leakage from VDD into the n-well, which flows through the well gate into the 500 ohm source. | Two PMOS in series. |
| With two 8 um PMOS in series, the n-well rose 396 mV above VDD at ff_hot when the drivers swung the plates. | The stack held the well too weakly against the plate junctions' coupling. | Two 24 um PMOS in series, and the BODY inverter widened to drive them. |
| The well charge came out with the wrong sign, and ngspice has no sgn(). | ngspice reports a MOSFET's id with the sign of its conduction mode, not of the drain terminal current. | The bench takes each well gate's current as abs(id) with the sign of the voltage across it. |
| At the crossings, a trim plate at ground fell 376.5 mV below ground at sf, 1.62 V and -40 C (R8_0, N side), 316.1 mV at sf, 1.98 V and 125 C and 311.7 mV at ff, 1.98 V and 125 C with the passives high, against the 300 mV row (sampler_wells bench, `make crossings`, extracted array). | R8_0's met2 track runs beside the R7 tracks for a whole row of the drawn array (about 20 fF of coupling), and its 0.42 um driver could not hold the plate when they fell; a disabled R9_5 was pulled below ground by the top plate through its own 16 units as the drivers took the plates. | The drivers of every element of a unit or less, and the NMOS of the 2- and 4-unit trims, are 0.84 um, and R9_5's NMOS is 2 um. The worst crossing now reads 263.9 mV (sf, 1.62 V, -40 C). |
| At full scale (sampler_wells at 0 and 1.2 V) the T plate fell to -0.22 V at the start of tracking at ff_hot, 0.27 V below its p-well. | The trim switches took their enables straight from the logic, while the bit and T switches wait for the SMP buffer. The enabled trims (up to 93.5 units on the LSB node) shared their charge with the input about 0.3 ns before the bit switches turned on, and pulled LSBP down by 0.26 V while the LSB bits and T floated between their released drivers and their still-open switches. | Each enabled trim's switch takes SMPH and SMPL through two pass gates, so every switch of a side turns on at once. |
| A first cure, the trim gates driven by a NAND of the enable and SMPH and an inverter, took the T dip away but dropped VINN to -0.32 V at the end of tracking at ff_hot. | The trims then turned off two gate delays later, together with the bit switches, and their channel charge reached the input at once. | The pass gates, whose trims still turn off on the enable's edge. |
| A second cure, the enable passed to the trim gate only while SMPH was high, pulled a grounded trim plate (NR9_0) to -0.33 V at the start of tracking. | Held off until SMPL fell, the trims now lagged the bits, and their plates floated while the bits shared their charge through the LSB node. | The trim gates follow SMPH and SMPL themselves. |
| With the trims on SMPH, a wider SMP buffer (20 and 40 um) deepened the input's dip at the end of tracking from 265 to 339 mV at ff_hot (full scale), and strong resets on the trim gates to 402 mV. | A faster turn-off hands the switches' channel charge to the input before the 500 ohm source can carry it away. | The SMP buffer keeps its sizes, and the trim gates' resets stay at 0.42 um. |
| With the well diodes' perimeters given (216 and 100 um, the area cut to keep the capacitance), the overrange bench stopped with "timestep too small" at 45 ns, as VINP at -0.3 V forward-biased the n-well. | Not isolated further. The same deck with the perimeters at 0 runs. | The perimeters stay at 0 and the area carries the whole capacitance. |
| With the drivers' PMOS wells at VDD, both inputs at VDD + 0.3 V still pushed 56.5 uA into VREF during tracking at ff_hot (2.2 uA at tt). | A plate that tracks an input above VDD sits over the PMOS gate's high level, so the off PMOS conducts below threshold from the plate into VREF (3 uA per um at ff_hot, from a DC deck). | Two PMOS in series, their middle node held at ground by an NMOS while the driver is off: 0.004 uA. |
| The stacked drivers at twice the old width took sampler_wells (full scale, top and LSB nodes read) to 395 mV at ss_cold (TOPN) and 302 mV at ff_hot (NB6 below ground). | Their slower rise let the falling plates pull the top node down at each trial, and their middle nodes, held at ground, pulled the rising plates down at the first instant. | Each PMOS four times the old width, and the middle node drawn as a diffusion shared by the two gates. At four times, TOPP still fell to -0.30 V at full scale's first trial at ss_cold, where every plate but B9 and its trims falls, so B9 and its trims have six times. sampler_wells then read 270.7 mV at ss_cold. |
| With SMP falling together with TPS in a copy of sampler_wells (ss_cold), in case the drivers dragged B9 down through switches still on, TOPP still fell to -0.34 V at full scale's first trial. | B9 was pulled down through the top node by the other plates' faster NMOS, with its switch already open, and the plates floated for 62 ns while the wells returned to the rails. | No change of the edge order. The wider PMOS on B9 and its trims. |
| The overrange bench misses its forward-bias row at every corner (480.8 to 551.3 mV). | A positive overrange drives that side's top node below ground through the conversion, where its reset switch's drain clamps it. An input at -0.3 V forward-biases the pin's n+ junctions in grounded p-wells by 0.3 V while it tracks, and the switches' channel charge at the end of tracking takes it lower. | Open after the three tries below. The sampler document's overrange section gives the arithmetic that puts the row out of reach at both limits. |
| With every sampling switch opened on a ramp of about 30 ns from TPSH's fall, in place of one edge at SMP, the overrange bench still read 547.0 mV at tt, 488.9 mV at ss_cold and 524.2 mV at ff_hot (TOPN, TOPN, TOPP). sampler_wells at full scale rose from 240.2 to 252.3 mV at tt, on the disabled R9_5 below ground. | The ramp lets the switches' charge leave through the source, and the worst junction off the top and LSB nodes at an input of -0.3 V fell from 490.6 to 338.4 mV at tt (498.6 to 318.1 mV at ff_hot). The top nodes set the row and do not depend on the end of tracking. With every switch open before the drivers take the plates, no plate has the source behind it at the first trial, so the plates fall faster there and pull R9_5 and the n-well further. | None. The SMP buffer keeps its single edge at SMP. |
| Gate-grounded NMOS clamps (20/1 um) from VSS on TOPP, TOPN, LSBP and LSBN left the overrange bench at 504.3 mV at tt, 455.7 mV at ss_cold and 498.3 mV at ff_hot. | A clamp that stays off at -0.26 V, where TOPP goes in range at ss_cold, conducts 1 to 2 nA per um at -0.3 V at tt and 7 to 46 pA per um at ss_cold (L of 0.15 and 1 um). Holding a top node at -0.3 V through the first trial takes 0.5 to 0.9 pC within the drivers' edge of about 2 ns, so the clamps only shorten the undershoot. On the LSB nodes they add capacitance, which moves e. | None. The next try left the LSB nodes alone. |
| Clamps of 40/1 um on TOPP and TOPN alone read 503.1 mV at tt (LSBP), 437.5 mV at ss_cold (NB8) and 500.8 mV at ff_hot (LSBP). In the VINP-high frame, TOPP's margin below TOPN at code 1023 fell from 68 to 4 mV at ff_hot (157 to 102 mV at tt). | The top nodes still went to -0.40 to -0.48 V, and the LSB nodes and the trim plates at -0.3 V stayed near 490 to 500 mV. The charge that a clamp adds in a positive overrange stays on the top node for the rest of the conversion, so the clamped code loses its margin, and more so with the converter's stiffer VCMT. The clamps also take 2.2% off the top-plate step. | None. The clamped overrange code must stay exactly 1023. |
| During the conversion an input beyond a rail pushes up to 125.9 uA into VREF at ff_hot (VINN at VDD + 0.3 V). | The sampling switches' gates sit at the rails, so the switch on that input conducts below threshold into its plates, and the drivers carry the current to VREF. | Open. |
| At the sf_cold_low crossing sampler_wells (full scale) reads 387.2 mV on NR8_0 below ground, against 262.4 mV with the previous drivers on the same bench (whose worst there was TOPP at 340.0 mV). | Not isolated. The dip follows the fall of the R7 plates beside R8_0's track, and widening the small elements' NMOS to 1.26 um, the R7 trims' included, made it 443.2 mV. | Open. |
