* bias: preamplifier tail gate and VCMT reference

.subckt bias IBIAS VREF VCMT IB VDD VSS

* IBIAS diode, two mirror units
XMD1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the comparator tail, 5 uA each
XMD2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the comparator tail, 5 uA each

* IB filter
* The RC (about 8 MHz) keeps latch kicks and the diode's noise off the tail gate. Held to VDD,
* because the tail's source is VDD.
XRF IBIAS IB VSS sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kohm
XCF1 IB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
CWIB IB VSS 20f $ wire estimate, bias to comparator

* VCMT divider, 7 units over 5 units of 25 kohm
XRD1 VREF D1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit, 300 kohm string for 4 uA
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD7 D6 VCMT VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD8 VCMT D8 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD10 D9 D10 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD11 D10 D11 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XRD12 D11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit

* VCMT decoupling
* The reset switches of both array sides draw mostly differential charge, which cancels here. 10 pF holds
* the common-mode remainder to a few mV, and the 73 kohm source then recovers it between conversions.
XCV1 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV2 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV3 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
XCV4 VCMT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF of 10 pF
CWCM VCMT VSS 50f $ wire estimate, VCMT to the sampler switches

.ends bias
