* comparator: PMOS preamplifier, PMOS StrongARM latch, NOR output latch

.subckt comparator INP INN CLK OUTP OUTN IB VDD VSS

* Preamplifier tail, 8 mirror units against 2 in bias for 28 uA
XMT1 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, L long enough for output resistance
XMT2 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT3 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT4 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT5 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT6 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT7 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMT8 PS IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* Input pair, four quarters a side
* L = 0.18 keeps the source-gate voltage near 0.88 V at ss and -40 C (L = 0.5 needs 1.15 V) and has
* 2.5 times the output resistance of L = 0.15. Width is for offset (1.0 mV a device) and weak inversion.
XMP1 AN INP PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMP2 AN INP PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMP3 AN INP PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMP4 AN INP PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMN1 AP INN PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMN2 AP INN PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMN3 AP INN PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um
XMN4 AP INN PS PS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=4 ad=10.68 as=7.2 pd=73.78 ps=49.2 $ quarter of 192 um

* Preamplifier loads
XRLP AP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=41.25 $ 42 kohm, gain near 6 and output common mode near 0.56 V at 27 uA
XRLN AN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=41.25 $ 42 kohm

* StrongARM latch
* AN falls when INP rises, and the side with the lower gate wins, so the AN side is DP.
XMLT LT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clocked tail
XMLP XP AN LT VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22 $ wide for offset, 3.8 mV over a preamplifier gain near 6
XMLN XN AP LT VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22 $ wide for offset
XMCPP DP DN XP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled
XMCPN DN DP XN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled
XMCNP DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMCNN DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMRXP XP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XMRXN XN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XMRDP DP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XMRDN DN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset

* Output latch
* Both latch outputs rest low, so a NOR pair holds the last decision while CLK is low.
XMOP1 OP1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, three times the NMOS
XMOP2 OUTP OUTN OP1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOP3 OUTP DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOP4 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON1 ON1 DP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, three times the NMOS
XMON2 OUTN OUTP ON1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMON3 OUTN DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON4 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Clock buffer, three stages to CLKB
XMB1P CK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the logic
XMB1N CK1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2P CK2 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N CK2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3P CLKB CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four resets
XMB3N CLKB CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
