* refdrv: split-gate reference drivers on every bottom plate

.subckt refdrv VREF VDD VSS
+ UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 UPB7 UPB8 UPB9 UPT UPH UPR5_0 UPR5_1 UPR5_2 UPR5_3 UPR5_4
+ UPR6_0 UPR6_1 UPR6_2 UPR6_3 UPR6_4 UPR7_0 UPR7_1 UPR7_2 UPR7_3 UPR7_4 UPR8_0 UPR8_1 UPR8_2 UPR8_3
+ UPR8_4 UPR9_0 UPR9_1 UPR9_2 UPR9_3 UPR9_4 UPR9_5
+ DPB0 DPB1 DPB2 DPB3 DPB4 DPB5 DPB6 DPB7 DPB8 DPB9 DPT DPH DPR5_0 DPR5_1 DPR5_2 DPR5_3 DPR5_4
+ DPR6_0 DPR6_1 DPR6_2 DPR6_3 DPR6_4 DPR7_0 DPR7_1 DPR7_2 DPR7_3 DPR7_4 DPR8_0 DPR8_1 DPR8_2 DPR8_3
+ DPR8_4 DPR9_0 DPR9_1 DPR9_2 DPR9_3 DPR9_4 DPR9_5
+ UNB0 UNB1 UNB2 UNB3 UNB4 UNB5 UNB6 UNB7 UNB8 UNB9 UNT UNH UNR5_0 UNR5_1 UNR5_2 UNR5_3 UNR5_4
+ UNR6_0 UNR6_1 UNR6_2 UNR6_3 UNR6_4 UNR7_0 UNR7_1 UNR7_2 UNR7_3 UNR7_4 UNR8_0 UNR8_1 UNR8_2 UNR8_3
+ UNR8_4 UNR9_0 UNR9_1 UNR9_2 UNR9_3 UNR9_4 UNR9_5
+ DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 DNB7 DNB8 DNB9 DNT DNH DNR5_0 DNR5_1 DNR5_2 DNR5_3 DNR5_4
+ DNR6_0 DNR6_1 DNR6_2 DNR6_3 DNR6_4 DNR7_0 DNR7_1 DNR7_2 DNR7_3 DNR7_4 DNR8_0 DNR8_1 DNR8_2 DNR8_3
+ DNR8_4 DNR9_0 DNR9_1 DNR9_2 DNR9_3 DNR9_4 DNR9_5
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PT PH PR5_0 PR5_1 PR5_2 PR5_3 PR5_4 PR6_0 PR6_1 PR6_2
+ PR6_3 PR6_4 PR7_0 PR7_1 PR7_2 PR7_3 PR7_4 PR8_0 PR8_1 PR8_2 PR8_3 PR8_4 PR9_0 PR9_1 PR9_2 PR9_3
+ PR9_4 PR9_5
+ NB0 NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NT NH NR5_0 NR5_1 NR5_2 NR5_3 NR5_4 NR6_0 NR6_1 NR6_2
+ NR6_3 NR6_4 NR7_0 NR7_1 NR7_2 NR7_3 NR7_4 NR8_0 NR8_1 NR8_2 NR8_3 NR8_4 NR9_0 NR9_1 NR9_2 NR9_3
+ NR9_4 NR9_5

* P side
* bits
XUPB0 PB0 UPB0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum: an element of a unit or less holds its plate against up to 20 fF of coupling from its neighbours' plate tracks
XDPB0 PB0 DPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPB1 PB1 UPB1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPB1 PB1 DPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB2 PB2 UPB2 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB2 PB2 DPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB3 PB3 UPB3 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB3 PB3 DPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPB4 PB4 UPB4 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPB4 PB4 DPB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPB5 PB5 UPB5 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPB5 PB5 DPB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPB6 PB6 UPB6 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPB6 PB6 DPB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB7 PB7 UPB7 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB7 PB7 DPB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB8 PB8 UPB8 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB8 PB8 DPB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPB9 PB9 UPB9 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 kohm um at ss_cold, so 4 um gives about 2 ns on 16 units and their TG
XDPB9 PB9 DPB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.84 kohm um at ss_cold, a quarter of the PMOS width is enough
* T and H
XUPT PT UPT VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPT PT DPT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPH PH UPH VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPH PH DPH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim of B5: NMOS of 0.84 um up to four units and PMOS of 0.84 um on the half and one-unit trims, for the
* same reason as B0
XUPR5_0 PR5_0 UPR5_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR5_0 PR5_0 DPR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_1 PR5_1 UPR5_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR5_1 PR5_1 DPR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_2 PR5_2 UPR5_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPR5_2 PR5_2 DPR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_3 PR5_3 UPR5_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPR5_3 PR5_3 DPR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_4 PR5_4 UPR5_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPR5_4 PR5_4 DPR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B6
XUPR6_0 PR6_0 UPR6_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR6_0 PR6_0 DPR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_1 PR6_1 UPR6_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR6_1 PR6_1 DPR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_2 PR6_2 UPR6_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPR6_2 PR6_2 DPR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_3 PR6_3 UPR6_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPR6_3 PR6_3 DPR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_4 PR6_4 UPR6_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPR6_4 PR6_4 DPR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B7
XUPR7_0 PR7_0 UPR7_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR7_0 PR7_0 DPR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_1 PR7_1 UPR7_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR7_1 PR7_1 DPR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_2 PR7_2 UPR7_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPR7_2 PR7_2 DPR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_3 PR7_3 UPR7_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPR7_3 PR7_3 DPR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_4 PR7_4 UPR7_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPR7_4 PR7_4 DPR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B8
XUPR8_0 PR8_0 UPR8_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR8_0 PR8_0 DPR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_1 PR8_1 UPR8_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR8_1 PR8_1 DPR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_2 PR8_2 UPR8_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPR8_2 PR8_2 DPR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_3 PR8_3 UPR8_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPR8_3 PR8_3 DPR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_4 PR8_4 UPR8_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPR8_4 PR8_4 DPR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B9
XUPR9_0 PR9_0 UPR9_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR9_0 PR9_0 DPR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_1 PR9_1 UPR9_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPR9_1 PR9_1 DPR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_2 PR9_2 UPR9_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPR9_2 PR9_2 DPR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_3 PR9_3 UPR9_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPR9_3 PR9_3 DPR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_4 PR9_4 UPR9_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPR9_4 PR9_4 DPR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPR9_5 PR9_5 UPR9_5 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units, sized as B9
XDPR9_5 PR9_5 DPR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a disabled R9_5 sits at ground while the top plate falls by up to 0.6 V as the drivers take the plates

* N side
* bits
XUNB0 NB0 UNB0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB0 NB0 DNB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNB1 NB1 UNB1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNB1 NB1 DNB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB2 NB2 UNB2 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB2 NB2 DNB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB3 NB3 UNB3 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNB3 NB3 DNB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNB4 NB4 UNB4 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNB4 NB4 DNB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNB5 NB5 UNB5 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB5 NB5 DNB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNB6 NB6 UNB6 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNB6 NB6 DNB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB7 NB7 UNB7 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB7 NB7 DNB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB8 NB8 UNB8 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNB8 NB8 DNB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNB9 NB9 UNB9 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 kohm um at ss_cold, so 4 um gives about 2 ns on 16 units and their TG
XDNB9 NB9 DNB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.84 kohm um at ss_cold, a quarter of the PMOS width is enough
* T and H
XUNT NT UNT VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNT NT DNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNH NH UNH VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNH NH DNH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim of B5
XUNR5_0 NR5_0 UNR5_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR5_0 NR5_0 DNR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_1 NR5_1 UNR5_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR5_1 NR5_1 DNR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_2 NR5_2 UNR5_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNR5_2 NR5_2 DNR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_3 NR5_3 UNR5_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNR5_3 NR5_3 DNR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_4 NR5_4 UNR5_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR5_4 NR5_4 DNR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B6
XUNR6_0 NR6_0 UNR6_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR6_0 NR6_0 DNR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_1 NR6_1 UNR6_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR6_1 NR6_1 DNR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_2 NR6_2 UNR6_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNR6_2 NR6_2 DNR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_3 NR6_3 UNR6_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNR6_3 NR6_3 DNR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_4 NR6_4 UNR6_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR6_4 NR6_4 DNR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B7
XUNR7_0 NR7_0 UNR7_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR7_0 NR7_0 DNR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_1 NR7_1 UNR7_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR7_1 NR7_1 DNR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_2 NR7_2 UNR7_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNR7_2 NR7_2 DNR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_3 NR7_3 UNR7_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNR7_3 NR7_3 DNR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_4 NR7_4 UNR7_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR7_4 NR7_4 DNR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B8
XUNR8_0 NR8_0 UNR8_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR8_0 NR8_0 DNR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_1 NR8_1 UNR8_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR8_1 NR8_1 DNR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_2 NR8_2 UNR8_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNR8_2 NR8_2 DNR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_3 NR8_3 UNR8_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNR8_3 NR8_3 DNR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_4 NR8_4 UNR8_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR8_4 NR8_4 DNR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B9
XUNR9_0 NR9_0 UNR9_0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR9_0 NR9_0 DNR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_1 NR9_1 UNR9_1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNR9_1 NR9_1 DNR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_2 NR9_2 UNR9_2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNR9_2 NR9_2 DNR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_3 NR9_3 UNR9_3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNR9_3 NR9_3 DNR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_4 NR9_4 UNR9_4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR9_4 NR9_4 DNR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNR9_5 NR9_5 UNR9_5 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNR9_5 NR9_5 DNR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends refdrv
