* sampler: bottom-plate TGs with switched bodies, top-plate and LSB-node reset switches

.subckt sampler VINP VINN VCMT TPS TPSL SMP
+ SPR5_0 SPR5_1 SPR5_2 SPR5_3 SPR5_4 SPR6_0 SPR6_1 SPR6_2 SPR6_3 SPR6_4 SPR7_0 SPR7_1 SPR7_2 SPR7_3
+ SPR7_4 SPR8_0 SPR8_1 SPR8_2 SPR8_3 SPR8_4 SPR9_0 SPR9_1 SPR9_2 SPR9_3 SPR9_4 SPR9_5
+ SNR5_0 SNR5_1 SNR5_2 SNR5_3 SNR5_4 SNR6_0 SNR6_1 SNR6_2 SNR6_3 SNR6_4 SNR7_0 SNR7_1 SNR7_2 SNR7_3
+ SNR7_4 SNR8_0 SNR8_1 SNR8_2 SNR8_3 SNR8_4 SNR9_0 SNR9_1 SNR9_2 SNR9_3 SNR9_4 SNR9_5
+ TOPP TOPN LSBP LSBN
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PT PR5_0 PR5_1 PR5_2 PR5_3 PR5_4 PR6_0 PR6_1 PR6_2 PR6_3
+ PR6_4 PR7_0 PR7_1 PR7_2 PR7_3 PR7_4 PR8_0 PR8_1 PR8_2 PR8_3 PR8_4 PR9_0 PR9_1 PR9_2 PR9_3 PR9_4 PR9_5
+ NB0 NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NT NR5_0 NR5_1 NR5_2 NR5_3 NR5_4 NR6_0 NR6_1 NR6_2 NR6_3
+ NR6_4 NR7_0 NR7_1 NR7_2 NR7_3 NR7_4 NR8_0 NR8_1 NR8_2 NR8_3 NR8_4 NR9_0 NR9_1 NR9_2 NR9_3 NR9_4 NR9_5
+ SMPH SMPL TPSH TPSLH BODY BODYB
+ VDD VSS

* SMP buffer for the bit and T switches
XSMPAN SMPX SMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the SMPH stage only
XSMPAP SMPX SMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSMPBN SMPH SMPX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 756 um of NMOS gate, about 1.3 pF, in about 1 ns
XSMPBP SMPH SMPX VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSMPCN SMPL SMPH VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 756 um of PMOS gate
XSMPCP SMPL SMPH VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TPS buffer
XTPSAN TPSX TPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTPSAP TPSX TPS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTPSBN TPSH TPSX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um of top-plate switch gate and the body gate
XTPSBP TPSH TPSX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TPSL buffer for the LSB-node switches, which stay open through frame B's reset in a test word
XTPSLAN TPSLX TPSL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTPSLAP TPSLX TPSL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTPSLBN TPSLH TPSLX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um of switch gate
XTPSLBP TPSLH TPSLX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset switches to VCMT
XRSTTP TOPP TPSH VCMT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.3 kohm at ss_cold on about 1.4 pF
XRSTTN TOPN TPSH VCMT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSTLP LSBP TPSLH VCMT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.65 kohm on the 5.2 pF LSB node
XRSTLN LSBN TPSLH VCMT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Body enable, high while SMP and TPS both are
* TPSH rather than TPS feeds the gate, so that the wells start back only once the top-plate
* switches are off and the sample is taken. A slow copy of SMP holds the wells at the rails at the
* start of tracking, until the charge that the plates share with the input has settled, because a
* well that reached the input before its plates would forward-bias them.
XBDYD1N BDLY1 SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channels for the delay
XBDYD1P BDLY1 SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD2N BDLY2 BDLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD2P BDLY2 BDLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD3N BDLY3 BDLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD3P BDLY3 BDLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD4N BDLY4 BDLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYD4P BDLY4 BDLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDYAN1 BODYB SMP BDYA VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBDYAN2 BDYA TPSH BDYB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBDYAN3 BDYB BDLY4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBDYAP1 BODYB SMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 26 um of gate on BODYB
XBDYAP2 BODYB TPSH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDYAP3 BODYB BDLY4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDYBN BODY BODYB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 80 um of gate on BODY
XBDYBP BODY BODYB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P side wells: to VINP while tracking, to the rails while converting
XWLPNTN VINP BODY NWELLP PWELLP sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for about 1.4 pF of n-well
XWLPNTP VINP BODYB NWELLP NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWLPPTN VINP BODY PWELLP PWELLP sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized for about 0.6 pF of p-well
XWLPPTP VINP BODYB PWELLP NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWLPNRP1 NWELLP BODY NRSTP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ stacked, because one 8 um device leaked 0.66 mV onto a 0.05 V input at ff_hot
XWLPNRP2 NRSTP BODY VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XWLPPRN PWELLP BODYB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the well at ground when the drivers kick the plates
* Well junctions: n-well and deep n-well to substrate, isolated p-well to deep n-well (at VDD).
* The kit's well diodes (pd2nw, pw2dn) stop ngspice's transient on a moving well with "timestep too
* small", through their series resistance of about 1 ohm. Both junctions are therefore the n+ diode
* with rs_int=0, as the kit's own ESD diodes use it, sized for the same capacitance at 0 V:
* 800 um2 and 216 um of n-well (207 fF), 336 um2 and 100 um of p-well in deep n-well (192 fF).
XDWLPNW VSS NWELLP sky130_fd_pr__diode_pw2nd_05v5 area=134 perim=0 rs_int=0
XDWLPPW PWELLP VDD sky130_fd_pr__diode_pw2nd_05v5 area=124 perim=0 rs_int=0
XDWLPDN VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=495 perim=112

* N side wells, as the P side
XWLNNTN VINN BODY NWELLN PWELLN sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWLNNTP VINN BODYB NWELLN NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWLNPTN VINN BODY PWELLN PWELLN sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWLNPTP VINN BODYB PWELLN NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWLNNRP1 NWELLN BODY NRSTN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XWLNNRP2 NRSTN BODY VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XWLNPRN PWELLN BODYB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDWLNNW VSS NWELLN sky130_fd_pr__diode_pw2nd_05v5 area=134 perim=0 rs_int=0
XDWLNPW PWELLN VDD sky130_fd_pr__diode_pw2nd_05v5 area=124 perim=0 rs_int=0
XDWLNDN VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=495 perim=112

* P side bit and T switches, scaled with the capacitor
XTGPB9N VINP SMPH PB9 PWELLP sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 6 um a unit: (Rs + Ron) C at most 3.3 ns at ss_cold, with the bodies at the input
XTGPB9P VINP SMPL PB9 NWELLP sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGPB8N VINP SMPH PB8 PWELLP sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPB8P VINP SMPL PB8 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPB7N VINP SMPH PB7 PWELLP sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPB7P VINP SMPL PB7 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPB6N VINP SMPH PB6 PWELLP sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPB6P VINP SMPL PB6 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPB5N VINP SMPH PB5 PWELLP sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPB5P VINP SMPL PB5 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPB4N VINP SMPH PB4 PWELLP sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGPB4P VINP SMPL PB4 NWELLP sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGPB3N VINP SMPH PB3 PWELLP sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPB3P VINP SMPL PB3 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPB2N VINP SMPH PB2 PWELLP sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPB2P VINP SMPL PB2 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPB1N VINP SMPH PB1 PWELLP sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPB1P VINP SMPL PB1 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPB0N VINP SMPH PB0 PWELLP sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPB0P VINP SMPL PB0 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPTN VINP SMPH PT PWELLP sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPTP VINP SMPL PT NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P side trim switches, each on its own enable
* The enable drives the NMOS gate directly and a local inverter drives the PMOS gate.
* R5
XENPR5_0N SPR5_0B SPR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR5_0P SPR5_0B SPR5_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR5_0N VINP SPR5_0 PR5_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGPR5_0P VINP SPR5_0B PR5_0 NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENPR5_1N SPR5_1B SPR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR5_1P SPR5_1B SPR5_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR5_1N VINP SPR5_1 PR5_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPR5_1P VINP SPR5_1B PR5_1 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENPR5_2N SPR5_2B SPR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR5_2P SPR5_2B SPR5_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR5_2N VINP SPR5_2 PR5_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPR5_2P VINP SPR5_2B PR5_2 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENPR5_3N SPR5_3B SPR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENPR5_3P SPR5_3B SPR5_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGPR5_3N VINP SPR5_3 PR5_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPR5_3P VINP SPR5_3B PR5_3 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENPR5_4N SPR5_4B SPR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the PMOS gate, up to 48 um
XENPR5_4P SPR5_4B SPR5_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPR5_4N VINP SPR5_4 PR5_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPR5_4P VINP SPR5_4B PR5_4 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R6
XENPR6_0N SPR6_0B SPR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR6_0P SPR6_0B SPR6_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR6_0N VINP SPR6_0 PR6_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGPR6_0P VINP SPR6_0B PR6_0 NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENPR6_1N SPR6_1B SPR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR6_1P SPR6_1B SPR6_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR6_1N VINP SPR6_1 PR6_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPR6_1P VINP SPR6_1B PR6_1 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENPR6_2N SPR6_2B SPR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR6_2P SPR6_2B SPR6_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR6_2N VINP SPR6_2 PR6_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPR6_2P VINP SPR6_2B PR6_2 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENPR6_3N SPR6_3B SPR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENPR6_3P SPR6_3B SPR6_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGPR6_3N VINP SPR6_3 PR6_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPR6_3P VINP SPR6_3B PR6_3 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENPR6_4N SPR6_4B SPR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENPR6_4P SPR6_4B SPR6_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPR6_4N VINP SPR6_4 PR6_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPR6_4P VINP SPR6_4B PR6_4 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R7
XENPR7_0N SPR7_0B SPR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR7_0P SPR7_0B SPR7_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR7_0N VINP SPR7_0 PR7_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGPR7_0P VINP SPR7_0B PR7_0 NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENPR7_1N SPR7_1B SPR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR7_1P SPR7_1B SPR7_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR7_1N VINP SPR7_1 PR7_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPR7_1P VINP SPR7_1B PR7_1 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENPR7_2N SPR7_2B SPR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR7_2P SPR7_2B SPR7_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR7_2N VINP SPR7_2 PR7_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPR7_2P VINP SPR7_2B PR7_2 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENPR7_3N SPR7_3B SPR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENPR7_3P SPR7_3B SPR7_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGPR7_3N VINP SPR7_3 PR7_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPR7_3P VINP SPR7_3B PR7_3 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENPR7_4N SPR7_4B SPR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENPR7_4P SPR7_4B SPR7_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPR7_4N VINP SPR7_4 PR7_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPR7_4P VINP SPR7_4B PR7_4 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R8
XENPR8_0N SPR8_0B SPR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR8_0P SPR8_0B SPR8_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR8_0N VINP SPR8_0 PR8_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGPR8_0P VINP SPR8_0B PR8_0 NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENPR8_1N SPR8_1B SPR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR8_1P SPR8_1B SPR8_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR8_1N VINP SPR8_1 PR8_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPR8_1P VINP SPR8_1B PR8_1 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENPR8_2N SPR8_2B SPR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR8_2P SPR8_2B SPR8_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR8_2N VINP SPR8_2 PR8_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPR8_2P VINP SPR8_2B PR8_2 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENPR8_3N SPR8_3B SPR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENPR8_3P SPR8_3B SPR8_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGPR8_3N VINP SPR8_3 PR8_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPR8_3P VINP SPR8_3B PR8_3 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENPR8_4N SPR8_4B SPR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENPR8_4P SPR8_4B SPR8_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPR8_4N VINP SPR8_4 PR8_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPR8_4P VINP SPR8_4B PR8_4 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R9
XENPR9_0N SPR9_0B SPR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR9_0P SPR9_0B SPR9_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR9_0N VINP SPR9_0 PR9_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGPR9_0P VINP SPR9_0B PR9_0 NWELLP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENPR9_1N SPR9_1B SPR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR9_1P SPR9_1B SPR9_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR9_1N VINP SPR9_1 PR9_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGPR9_1P VINP SPR9_1B PR9_1 NWELLP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENPR9_2N SPR9_2B SPR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENPR9_2P SPR9_2B SPR9_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGPR9_2N VINP SPR9_2 PR9_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGPR9_2P VINP SPR9_2B PR9_2 NWELLP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENPR9_3N SPR9_3B SPR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENPR9_3P SPR9_3B SPR9_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGPR9_3N VINP SPR9_3 PR9_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGPR9_3P VINP SPR9_3B PR9_3 NWELLP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENPR9_4N SPR9_4B SPR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENPR9_4P SPR9_4B SPR9_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPR9_4N VINP SPR9_4 PR9_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGPR9_4P VINP SPR9_4B PR9_4 NWELLP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XENPR9_5N SPR9_5B SPR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 96 um of PMOS gate
XENPR9_5P SPR9_5B SPR9_5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGPR9_5N VINP SPR9_5 PR9_5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGPR9_5P VINP SPR9_5B PR9_5 NWELLP sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6

* N side bit and T switches, scaled with the capacitor
XTGNB9N VINN SMPH NB9 PWELLN sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGNB9P VINN SMPL NB9 NWELLN sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGNB8N VINN SMPH NB8 PWELLN sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNB8P VINN SMPL NB8 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNB7N VINN SMPH NB7 PWELLN sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNB7P VINN SMPL NB7 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNB6N VINN SMPH NB6 PWELLN sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNB6P VINN SMPL NB6 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNB5N VINN SMPH NB5 PWELLN sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNB5P VINN SMPL NB5 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNB4N VINN SMPH NB4 PWELLN sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGNB4P VINN SMPL NB4 NWELLN sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGNB3N VINN SMPH NB3 PWELLN sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNB3P VINN SMPL NB3 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNB2N VINN SMPH NB2 PWELLN sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNB2P VINN SMPL NB2 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNB1N VINN SMPH NB1 PWELLN sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNB1P VINN SMPL NB1 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNB0N VINN SMPH NB0 PWELLN sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNB0P VINN SMPL NB0 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNTN VINN SMPH NT PWELLN sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNTP VINN SMPL NT NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* N side trim switches, each on its own enable
* R5
XENNR5_0N SNR5_0B SNR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR5_0P SNR5_0B SNR5_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR5_0N VINN SNR5_0 NR5_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGNR5_0P VINN SNR5_0B NR5_0 NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENNR5_1N SNR5_1B SNR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR5_1P SNR5_1B SNR5_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR5_1N VINN SNR5_1 NR5_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNR5_1P VINN SNR5_1B NR5_1 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENNR5_2N SNR5_2B SNR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR5_2P SNR5_2B SNR5_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR5_2N VINN SNR5_2 NR5_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNR5_2P VINN SNR5_2B NR5_2 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENNR5_3N SNR5_3B SNR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENNR5_3P SNR5_3B SNR5_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGNR5_3N VINN SNR5_3 NR5_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNR5_3P VINN SNR5_3B NR5_3 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENNR5_4N SNR5_4B SNR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNR5_4P SNR5_4B SNR5_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNR5_4N VINN SNR5_4 NR5_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNR5_4P VINN SNR5_4B NR5_4 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R6
XENNR6_0N SNR6_0B SNR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR6_0P SNR6_0B SNR6_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR6_0N VINN SNR6_0 NR6_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGNR6_0P VINN SNR6_0B NR6_0 NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENNR6_1N SNR6_1B SNR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR6_1P SNR6_1B SNR6_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR6_1N VINN SNR6_1 NR6_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNR6_1P VINN SNR6_1B NR6_1 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENNR6_2N SNR6_2B SNR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR6_2P SNR6_2B SNR6_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR6_2N VINN SNR6_2 NR6_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNR6_2P VINN SNR6_2B NR6_2 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENNR6_3N SNR6_3B SNR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENNR6_3P SNR6_3B SNR6_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGNR6_3N VINN SNR6_3 NR6_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNR6_3P VINN SNR6_3B NR6_3 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENNR6_4N SNR6_4B SNR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNR6_4P SNR6_4B SNR6_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNR6_4N VINN SNR6_4 NR6_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNR6_4P VINN SNR6_4B NR6_4 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R7
XENNR7_0N SNR7_0B SNR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR7_0P SNR7_0B SNR7_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR7_0N VINN SNR7_0 NR7_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGNR7_0P VINN SNR7_0B NR7_0 NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENNR7_1N SNR7_1B SNR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR7_1P SNR7_1B SNR7_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR7_1N VINN SNR7_1 NR7_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNR7_1P VINN SNR7_1B NR7_1 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENNR7_2N SNR7_2B SNR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR7_2P SNR7_2B SNR7_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR7_2N VINN SNR7_2 NR7_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNR7_2P VINN SNR7_2B NR7_2 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENNR7_3N SNR7_3B SNR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENNR7_3P SNR7_3B SNR7_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGNR7_3N VINN SNR7_3 NR7_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNR7_3P VINN SNR7_3B NR7_3 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENNR7_4N SNR7_4B SNR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNR7_4P SNR7_4B SNR7_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNR7_4N VINN SNR7_4 NR7_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNR7_4P VINN SNR7_4B NR7_4 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R8
XENNR8_0N SNR8_0B SNR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR8_0P SNR8_0B SNR8_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR8_0N VINN SNR8_0 NR8_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGNR8_0P VINN SNR8_0B NR8_0 NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENNR8_1N SNR8_1B SNR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR8_1P SNR8_1B SNR8_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR8_1N VINN SNR8_1 NR8_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNR8_1P VINN SNR8_1B NR8_1 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENNR8_2N SNR8_2B SNR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR8_2P SNR8_2B SNR8_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR8_2N VINN SNR8_2 NR8_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNR8_2P VINN SNR8_2B NR8_2 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENNR8_3N SNR8_3B SNR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENNR8_3P SNR8_3B SNR8_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGNR8_3N VINN SNR8_3 NR8_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNR8_3P VINN SNR8_3B NR8_3 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENNR8_4N SNR8_4B SNR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNR8_4P SNR8_4B SNR8_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNR8_4N VINN SNR8_4 NR8_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNR8_4P VINN SNR8_4B NR8_4 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* R9
XENNR9_0N SNR9_0B SNR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR9_0P SNR9_0B SNR9_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR9_0N VINN SNR9_0 NR9_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTGNR9_0P VINN SNR9_0B NR9_0 NWELLN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENNR9_1N SNR9_1B SNR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR9_1P SNR9_1B SNR9_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR9_1N VINN SNR9_1 NR9_1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGNR9_1P VINN SNR9_1B NR9_1 NWELLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENNR9_2N SNR9_2B SNR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENNR9_2P SNR9_2B SNR9_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGNR9_2N VINN SNR9_2 NR9_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTGNR9_2P VINN SNR9_2B NR9_2 NWELLN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XENNR9_3N SNR9_3B SNR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENNR9_3P SNR9_3B SNR9_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGNR9_3N VINN SNR9_3 NR9_3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTGNR9_3P VINN SNR9_3B NR9_3 NWELLN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XENNR9_4N SNR9_4B SNR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNR9_4P SNR9_4B SNR9_4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNR9_4N VINN SNR9_4 NR9_4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTGNR9_4P VINN SNR9_4B NR9_4 NWELLN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XENNR9_5N SNR9_5B SNR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 96 um of PMOS gate
XENNR9_5P SNR9_5B SNR9_5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGNR9_5N VINN SNR9_5 NR9_5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6
XTGNR9_5P VINN SNR9_5B NR9_5 NWELLN sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6

.ends sampler
