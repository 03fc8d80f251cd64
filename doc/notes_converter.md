# Design notes: the whole converter and its calib bench

Failures met while bringing up the converter on transistors with sar_logic in d_cosim, each with its
cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| The first test words read 13 and 0 where about 30 and 28 were expected, and the top plates sat at -0.2 V after every reset | Inside adc_core the sampler's instance line is long and names the supply VDD, and ngspice rewrote that token into a new node called {vdd}. The sampler's buffers ran from that floating node at about 1 V, so TPS and SMP never fully closed their switches. The array notes describe the same fault in a bench | The converter's supplies are AVDD and AREF, so no node shares a name with a parameter |
| Charge-sharing deck stopped with "timestep too small" at the comparator's latch node | abstol = 1e-15 and chgtol = 1e-18 on top of reltol = 1e-6 are tighter than the latch's switching can converge to | reltol = 1e-6 and vntol = 1e-9 only, as in the array's own charge-sharing deck |
| MSB weights from the reference were not binary (B9/B8 = 2.046) | A full VREF step moves TOPP by 0.47 V, and the comparator's input pair (192 um of PMOS gate a side) changes its capacitance strongly over that swing. The test mode and every decision happen with the top plates near VCMT | Each plate steps by 0.1 V centred on its reset level, so the top plate moves by at most 40 mV around VCMT and the load's nonlinearity cancels to first order. B9/B8 is then 2.0013 |
| A calib run took about 26 minutes | The 0.2 ns print step of the transient also capped ngspice's internal step | A 1 ns print step lets the step grow between edges. The run takes 9.4 to 14 minutes on one thread, and the error words and codes are unchanged to within one count of the word |
| The tester's records went missing from the log | ngspice prints its progress on the same line as Icarus output, and the deck's own title line carried the record prefix | The parser looks for the prefix anywhere on a line, and the deck titles do not contain it |
| The Icarus shim reports "time reversal" a few times a run | ngspice rejected a timestep after Verilog time had already moved on, by about 0.15 ns. The shim waits for SPICE to catch up | Accepted only below 1 ns, because the logic reads the comparator 62 ns after it decides. Any other error line, or a longer reversal, fails the run |
| Start-up of the bench pulled VCMT to 0 V for about 1 us | The operating point leaves the floating top plates and LSB nodes near 0 V, and TPS then charges 12 pF from VCMT's 10 pF decoupling | The bench starts those nodes and VCMT at 0.5 V, the state long after power-up. Start-up itself is not a row of the converter, since bias comes in at IBIAS |
| VCMT fell from 0.5 V to about 0.17 V at the reset that starts a test word at ff_hot, and the two frames of a word reset up to 0.15 V apart at ss_cold | The 73 kohm divider with 10 pF recovers in about 0.7 us, and the word's first reset recharged every plate from VCMT at once | The divider is 7.6 kohm (38 uA from VREF) and the word's first reset lasts eight cycles |
| With the faster divider, VCMT still sat 30 to 40 mV high through frame B of a word | Frame B reset the LSB nodes too, which dumped the swap's common-mode charge into VCMT | The LSB-node switches have their own gate, TPSL, which stays low through frame B's reset. The word measures the same swap, since the array is linear |
| The first conversion after a reset or a word sampled VCMT before it had recovered | The trims' switches close at the first edge after reset, and a word leaves the top plates away from VCMT, and both draw charge from the decoupling | That slot tracks for eight cycles instead of three. calib prints vcmt_dev_mv over every sampling instant after boot, test frames included |
| A small plate held at ground fell up to 0.38 V below ground at a crossing of the ranges (sampler_wells bench, `make crossings`) | Its met2 track on the drawn array runs beside other elements' tracks, and its minimum-width driver could not hold it | Elements of a unit or less have 0.84 um drivers, and R9_5's NMOS is 2 um (see the sampler notes) |
| calib's charge-sharing weight of T read 4% above B0's, and every weight error about 0.02 LSB low (found by the model's one-time check of its AC weights) | T's step came 19 ns after B9 stepped back to 0, and B9's settling tail on the top plates was still there | Each element's step has an 80 ns slot. T then reads within 0.2% of B0, and H reads 0.548 of B0 at either slot length, which is its drawn size with the fringe of a half-length plate |
| With the VCMT leg switched, calib's vcmt_dev_mv read 6.2 mV at tt and up to 9.5 mV on the mismatch samples | The settled value was read at 390 ns of the charge-sharing deck, after TPS had fallen, so it was the level after the leg turned off rather than the level that the resets set | The settled value is read at 199 ns, with TPS high and the leg on, which is the level every sampling instant sees |
| VCMT stepped by up to 14 mV (ss_cold) each time the leg turned off, in a scratch deck of the bias block alone with a 375 ns TPS pulse every 2 us | The leg's PMOS at VREF took its gate from a slow long-channel inverter and turned off several ns before the NMOS at ground, which meanwhile pulled VCMT down at 38 uA | Both switches sit at the tap and share one gate |
| The leg's level sat up to 7.5 mV below the string's at ss_cold (same scratch deck, operating points), and with a 64 um PMOS the leg's turn-off still stepped VCMT by 3.5 mV at ff_hot | A PMOS at VREF has only 1.2 V of gate drive and about 0.8 kohm at ss_cold; widening it fixed the ratio but its drain junction and channel charge, about 40 fC, landed on VCMT when the leg floated | Two NMOS switches at the tap, 4 and 5.6 um, whose sources sit near VCMT, so their resistances track and the 5 to 7 ratio holds; the off leg's ends rest at VREF and ground. The level is within 1.1 mV of the string's and the turn-off step within 1.5 mV at the three corners |
| calib and agree timed out at their 30 minutes under a loaded machine, after the overrange changes | The stacked driver PMOS and the trim switches' pass gates add 464 devices, and the first 6 us of calib's converter deck at tt took 117 s against 47 s with the earlier sampler and drivers (94 s with the new sampler alone), so a calib run takes about 26 minutes of CPU | The two benches allow 60 minutes. A cheaper trim switch drive is the lever if the run time must come back |
| With the 42 kohm comparator extracted, VCMT at each DC conversion's sampling instant moved with the differential input, -1.7, +2.0, -3.0 and +3.4 mV at tt for inputs of ±0.66 V and ±1.1 V, where every other combination read within 0.3 mV | Not isolated. Scratch copies of calib's converter deck at tt, cut at 54.7 us and run with the comparator's schematic (42 kohm), its schematic with 24 kohm loads, or the earlier 24 kohm extraction, each with the switched VCMT leg, left VCMT within 0.3 mV at every DC sample, and the two extractions differ only in the loads | Open. vcmt_droop is met at every corner without mismatch (3.44 mV at tt is the worst), and the movement is common mode, so no code moves |
| On the mismatch samples calib's vcmt_dev_mv read up to 9.05 mV (ss_cold sample 1), where every nominal run read 3.45 mV or less | The settled level came from the charge-sharing deck, which holds the array, sampler, comparator and bias block without the drivers. ngspice draws each device's mismatch in the order of the netlist, so under mismatch that deck's bias block was another part, whose VCMT sat up to 6.6 mV from the converter's (0.49722 against 0.50384 V at tt sample 2). At the nominal runs the two levels agree within 0.04 mV | The settled level is read in the converter's own deck, at the end of the boot's tracking with the leg on, extrapolated from three points half a cycle apart because VCMT is still 0.1 to 0.6 mV from it there. On the waveforms of the same runs that gave 5.16 mV at worst (ss_cold sample 1, at the -1.1 V conversion) |
| With the settled level read from the converter's own deck, vcmt_droop read 5.16 mV on ss_cold sample 1, over its 5 mV, at the -1.1 V conversion | A kick on VCMT at the start of tracking decays through the leg's 7.6 kohm and about 23 pF (175 ns at tt, 208 ns at ss_cold), so about a fifth of it is left when TPS falls 312 ns later. At the DC conversions the kick moves with the differential input, for a cause not isolated (the row above on the 42 kohm comparator) | The leg's units went from 2.6 to 2.13 kohm (6.2 kohm at VCMT) and its switches from 4 and 5.6 um to 4.9 and 6.86 um. `signoff sim signoff/ciel_probe.toml calib` at tt and ss_cold then read 4.03 mV at worst (ss_cold sample 1) and 2.48 mV at tt, and analog_current 63.49 uA at tt against 62.18 |
