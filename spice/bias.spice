* bias: preamplifier tail gate and VCMT reference

.subckt bias IBIAS VREF VCMT IB TPS TPSL VDD VSS

* IBIAS diode, two mirror units against the tail's eight
* IBIAS is 7 uA, so the tail gets four times that and the supply counts the diode's current only once
* more, rather than a third diode unit at 10 uA.
XMD1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the comparator tail, 3.5 uA each
XMD2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IB filter
* The RC (about 8 MHz) keeps latch kicks and the diode's noise off the tail gate. Held to VDD,
* because the tail's source is VDD.
XRF IBIAS IB VSS sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kohm
XCF1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* VCMT, a high-value string that holds the level between resets
XRW1 VREF W1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ about 100 kohm unit, 1.2 Mohm and 1 uA for the string
XRW2 W1 W2 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW3 W2 W3 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW4 W3 W4 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW5 W4 W5 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW6 W5 W6 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW7 W6 VCMT VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW8 VCMT W8 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW9 W8 W9 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW10 W9 W10 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW11 W10 W11 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRW12 W11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110

* VCMT leg, 7 units over 5 units of 2.13 kohm, on while either reset switch is closed
* A test word starts from an abandoned conversion, and its first reset draws up to 2 pC of common-mode
* charge onto VCMT, which then also carries the array. The leg's 6.2 kohm recovers it over a word's
* eight-cycle reset and a conversion's tracking (a time constant of about 145 ns with the array and the
* decoupling), and draws 46 uA from VREF only while it is on.
* The switches sit at the tap, so that the off leg's ends rest at VREF and ground and give VCMT no
* charge. Both are NMOS with their sources near VCMT, so their resistances track over the corners and
* their 5 to 7 width ratio keeps the leg's ratio.
XRD1 VREF D1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4 $ 2.13 kohm unit
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD7 D6 DU VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XSWU DU LEG VCMT VSS sky130_fd_pr__nfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
XSWD VCMT LEG DL VSS sky130_fd_pr__nfet_01v8 w=6.86 l=0.15 ad=1.989 as=1.989 pd=14.3 ps=14.3
XRD8 DL D8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD10 D9 D10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD11 D10 D11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
XRD12 D11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.4

* Leg enable
* The long-channel inverters hold the leg on for a few ns after TPS and TPSL fall, so that the reset
* switches open first.
XLGN1 LEGX TPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGN2 LEGX TPSL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGP1 LEGY TPS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLGP2 LEGX TPSL LEGY VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLGD1N LEGD LEGX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channels for the delay
XLGD1P LEGD LEGX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGD2N LEGE LEGD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGD2P LEGE LEGD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGSN LEG LEGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLGSP LEG LEGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* VCMT decoupling
XCV1 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV2 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV3 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV4 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF

.ends bias
