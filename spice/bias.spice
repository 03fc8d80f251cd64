* bias: preamplifier tail gate and VCMT reference

.subckt bias IBIAS VREF VCMT IB TPS TPSL VDD VSS

* IBIAS diode, two mirror units
XMD1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the comparator tail, 5 uA each
XMD2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the comparator tail, 5 uA each

* IB filter
* The RC (about 8 MHz) keeps latch kicks and the diode's noise off the tail gate. Held to VDD,
* because the tail's source is VDD.
XRF IBIAS IB VSS sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kohm
XCF1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* VCMT divider, 7 units over 5 units of 2.6 kohm
* A test word starts from an abandoned conversion, and its first reset draws up to 2 pC of common-mode
* charge. During a reset VCMT also carries the array's 13 pF, so the 7.6 kohm source recovers with a
* 180 to 225 ns time constant, over 4 of them in the word's eight-cycle reset. The string costs 38 uA
* from VREF.
XRD1 VREF D1 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4 $ 2.6 kohm unit, 31 kohm string
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD7 D6 VCMT VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD8 VCMT D8 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD10 D9 D10 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD11 D10 D11 VSS sky130_fd_pr__res_high_po w=0.69 l=4.4
XRD12 D11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=4.4

* VCMT decoupling
XCV1 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV2 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV3 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV4 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF

.ends bias
