# Sampler design notes

Failures met while the switched bodies were designed, each found with the sampler or sampler_wells
bench (`signoff sim`, schematic) or a small ngspice deck with the kit's models.

| Failure | Cause | Fix |
|---|---|---|
| With the p-well junction as the kit's pw2dn diode, the inputs sat 12 to 16 mV off their sources through tracking at ss_cold, and the p-well 0.18 V below its input. | The pw2dn diode of the kit's combined models shows a negative conductance in ngspice: a deck with the diode and one 100 kohm resistor fails its operating point with a singular matrix. | The p-well junction is modelled by another kit diode at the same capacitance. |
| The transient stopped with "timestep too small" a few ns into tracking, with the pd2nw (n-well) or pw2dn diode on a well. | Their series resistance, about 1 ohm after area scaling, on a node that moves by volts in a nanosecond. Setting rs to 0 in a copy of the model cured it. | Both well junctions are the n+ diode pw2nd_05v5 with rs_int=0 (as the kit's ESD diodes use it), at the area that gives the right capacitance at 0 V. |
| The T plate was forward-biased by 378 mV against its p-well at the start of tracking (ss_cold), and the N side T plate by 368 mV against its n-well. | The wells reached the input while the small plates were still far from it, during the charge sharing between the plates and the input. | A slow copy of SMP (four long-channel inverters) holds the wells at the rails at the start of tracking. |
| A single 8 um n-well reset PMOS moved a 0.05 V input by 0.66 mV at ff_hot. | Its leakage from VDD into the n-well, which flows through the well gate into the 500 ohm source. | Two PMOS in series. |
| With two 8 um PMOS in series, the n-well rose 396 mV above VDD at ff_hot when the drivers swung the plates. | The stack held the well too weakly against the plate junctions' coupling. | Two 24 um PMOS in series, and the BODY inverter widened to drive them. |
| The well charge came out with the wrong sign, and ngspice has no sgn(). | ngspice reports a MOSFET's id with the sign of its conduction mode, not of the drain terminal current. | The bench takes each well gate's current as abs(id) with the sign of the voltage across it. |
| At the crossings, a trim plate at ground fell 376.5 mV below ground at sf, 1.62 V and -40 C (R8_0, N side), 316.1 mV at sf, 1.98 V and 125 C and 311.7 mV at ff, 1.98 V and 125 C with the passives high, against the 300 mV row (sampler_wells bench, `make crossings`, extracted array). | R8_0's met2 track runs beside the R7 tracks for a whole row of the drawn array (about 20 fF of coupling), and its 0.42 um driver could not hold the plate when they fell; a disabled R9_5 was pulled below ground by the top plate through its own 16 units as the drivers took the plates. | The drivers of every element of a unit or less, and the NMOS of the 2- and 4-unit trims, are 0.84 um, and R9_5's NMOS is 2 um. The worst crossing now reads 263.9 mV (sf, 1.62 V, -40 C). |
