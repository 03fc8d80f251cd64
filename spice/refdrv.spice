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

* The PMOS wells sit at VDD, so that a plate which tracks an input above VREF never forward-biases a
* drain into the reference. Each PMOS is two in series, and while the driver is off an NMOS holds the
* node between them at ground. An input above VDD lifts the plate over the gate's high level, and a
* single PMOS then leaked 56 uA from the plates into VREF at ff_hot. The plate-side PMOS now leaks to
* ground, and the VREF-side one sees its gate above its source by VDD - VREF. The middle node is a
* diffusion shared by the two gates, without a contact.
* Each of the two is four times the width that one PMOS had with its well at VREF, and six times on B9
* and its trims. The body effect alone raises a PMOS's resistance by 45% at ss_cold (19.5 against 13.5
* kohm um). The PMOS must rise about as fast as the NMOS falls, because the top node follows the
* faster: at twice the old width the falling plates pulled a top node to -0.40 V at a trial, and at
* four times B9 still let TOPP reach -0.30 V at full scale's first trial (ss_cold).

* P side
* bits
XUPB0 PB0 UPB0 UPB0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42 $ four times 0.84 um: an element of a unit or less holds its plate against up to 20 fF of coupling from its neighbours' plate tracks
XUPB0R UPB0X UPB0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPB0K UPB0X UPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB0 PB0 DPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPB1 PB1 UPB1 UPB1X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPB1R UPB1X UPB1 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPB1K UPB1X UPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB1 PB1 DPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB2 PB2 UPB2 UPB2X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPB2R UPB2X UPB2 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPB2K UPB2X UPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB2 PB2 DPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB3 PB3 UPB3 UPB3X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPB3R UPB3X UPB3 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPB3K UPB3X UPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB3 PB3 DPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPB4 PB4 UPB4 UPB4X VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=3.36 pd=32.58 ps=0.42
XUPB4R UPB4X UPB4 VREF VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=0 as=4.64 pd=0 ps=32.58
XUPB4K UPB4X UPB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB4 PB4 DPB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPB5 PB5 UPB5 UPB5X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPB5R UPB5X UPB5 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPB5K UPB5X UPB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB5 PB5 DPB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPB6 PB6 UPB6 UPB6X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPB6R UPB6X UPB6 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPB6K UPB6X UPB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB6 PB6 DPB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB7 PB7 UPB7 UPB7X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPB7R UPB7X UPB7 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPB7K UPB7X UPB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB7 PB7 DPB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB8 PB8 UPB8 UPB8X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPB8R UPB8X UPB8 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPB8K UPB8X UPB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB8 PB8 DPB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPB9 PB9 UPB9 UPB9X VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=5.04 pd=48.58 ps=0.42 $ 19.5 kohm um at ss_cold with the well at VDD, so two 24 um in series give about 1 ns on 16 units and their TG
XUPB9R UPB9X UPB9 VREF VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=0 as=6.96 pd=0 ps=48.58
XUPB9K UPB9X UPB9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPB9 PB9 DPB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.84 kohm um at ss_cold, a quarter of the PMOS width is enough
* T and H
XUPT PT UPT UPTX VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPTR UPTX UPT VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPTK UPTX UPT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPT PT DPT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPH PH UPH UPHX VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPHR UPHX UPH VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPHK UPHX UPH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPH PH DPH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim of B5: NMOS of 0.84 um up to four units and PMOS of 3.36 um on the half and one-unit trims, for the
* same reason as B0
XUPR5_0 PR5_0 UPR5_0 UPR5_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR5_0R UPR5_0X UPR5_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR5_0K UPR5_0X UPR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR5_0 PR5_0 DPR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_1 PR5_1 UPR5_1 UPR5_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR5_1R UPR5_1X UPR5_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR5_1K UPR5_1X UPR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR5_1 PR5_1 DPR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_2 PR5_2 UPR5_2 UPR5_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPR5_2R UPR5_2X UPR5_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPR5_2K UPR5_2X UPR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR5_2 PR5_2 DPR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_3 PR5_3 UPR5_3 UPR5_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPR5_3R UPR5_3X UPR5_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPR5_3K UPR5_3X UPR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR5_3 PR5_3 DPR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR5_4 PR5_4 UPR5_4 UPR5_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPR5_4R UPR5_4X UPR5_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPR5_4K UPR5_4X UPR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR5_4 PR5_4 DPR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B6
XUPR6_0 PR6_0 UPR6_0 UPR6_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR6_0R UPR6_0X UPR6_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR6_0K UPR6_0X UPR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR6_0 PR6_0 DPR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_1 PR6_1 UPR6_1 UPR6_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR6_1R UPR6_1X UPR6_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR6_1K UPR6_1X UPR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR6_1 PR6_1 DPR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_2 PR6_2 UPR6_2 UPR6_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPR6_2R UPR6_2X UPR6_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPR6_2K UPR6_2X UPR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR6_2 PR6_2 DPR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_3 PR6_3 UPR6_3 UPR6_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPR6_3R UPR6_3X UPR6_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPR6_3K UPR6_3X UPR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR6_3 PR6_3 DPR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR6_4 PR6_4 UPR6_4 UPR6_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPR6_4R UPR6_4X UPR6_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPR6_4K UPR6_4X UPR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR6_4 PR6_4 DPR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B7
XUPR7_0 PR7_0 UPR7_0 UPR7_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR7_0R UPR7_0X UPR7_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR7_0K UPR7_0X UPR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR7_0 PR7_0 DPR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_1 PR7_1 UPR7_1 UPR7_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR7_1R UPR7_1X UPR7_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR7_1K UPR7_1X UPR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR7_1 PR7_1 DPR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_2 PR7_2 UPR7_2 UPR7_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPR7_2R UPR7_2X UPR7_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPR7_2K UPR7_2X UPR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR7_2 PR7_2 DPR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_3 PR7_3 UPR7_3 UPR7_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPR7_3R UPR7_3X UPR7_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPR7_3K UPR7_3X UPR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR7_3 PR7_3 DPR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR7_4 PR7_4 UPR7_4 UPR7_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPR7_4R UPR7_4X UPR7_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPR7_4K UPR7_4X UPR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR7_4 PR7_4 DPR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B8
XUPR8_0 PR8_0 UPR8_0 UPR8_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR8_0R UPR8_0X UPR8_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR8_0K UPR8_0X UPR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR8_0 PR8_0 DPR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_1 PR8_1 UPR8_1 UPR8_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUPR8_1R UPR8_1X UPR8_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUPR8_1K UPR8_1X UPR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR8_1 PR8_1 DPR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_2 PR8_2 UPR8_2 UPR8_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUPR8_2R UPR8_2X UPR8_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUPR8_2K UPR8_2X UPR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR8_2 PR8_2 DPR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_3 PR8_3 UPR8_3 UPR8_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUPR8_3R UPR8_3X UPR8_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUPR8_3K UPR8_3X UPR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR8_3 PR8_3 DPR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR8_4 PR8_4 UPR8_4 UPR8_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUPR8_4R UPR8_4X UPR8_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUPR8_4K UPR8_4X UPR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR8_4 PR8_4 DPR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B9
XUPR9_0 PR9_0 UPR9_0 UPR9_0X VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.0584 pd=10.66 ps=0.42
XUPR9_0R UPR9_0X UPR9_0 VREF VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0 as=1.4616 pd=0 ps=10.66
XUPR9_0K UPR9_0X UPR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_0 PR9_0 DPR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_1 PR9_1 UPR9_1 UPR9_1X VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.0584 pd=10.66 ps=0.42
XUPR9_1R UPR9_1X UPR9_1 VREF VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0 as=1.4616 pd=0 ps=10.66
XUPR9_1K UPR9_1X UPR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_1 PR9_1 DPR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_2 PR9_2 UPR9_2 UPR9_2X VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=0.42
XUPR9_2R UPR9_2X UPR9_2 VREF VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0 as=0.87 pd=0 ps=6.58
XUPR9_2K UPR9_2X UPR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_2 PR9_2 DPR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_3 PR9_3 UPR9_3 UPR9_3X VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.26 pd=12.58 ps=0.42
XUPR9_3R UPR9_3X UPR9_3 VREF VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0 as=1.74 pd=0 ps=12.58
XUPR9_3K UPR9_3X UPR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_3 PR9_3 DPR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUPR9_4 PR9_4 UPR9_4 UPR9_4X VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=2.52 pd=24.58 ps=0.42
XUPR9_4R UPR9_4X UPR9_4 VREF VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=0 as=3.48 pd=0 ps=24.58
XUPR9_4K UPR9_4X UPR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_4 PR9_4 DPR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUPR9_5 PR9_5 UPR9_5 UPR9_5X VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=5.04 pd=48.58 ps=0.42 $ 16 units, sized as B9
XUPR9_5R UPR9_5X UPR9_5 VREF VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=0 as=6.96 pd=0 ps=48.58
XUPR9_5K UPR9_5X UPR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPR9_5 PR9_5 DPR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a disabled R9_5 sits at ground while the top plate falls by up to 0.6 V as the drivers take the plates

* N side
* bits
XUNB0 NB0 UNB0 UNB0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNB0R UNB0X UNB0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNB0K UNB0X UNB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB0 NB0 DNB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNB1 NB1 UNB1 UNB1X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNB1R UNB1X UNB1 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNB1K UNB1X UNB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB1 NB1 DNB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB2 NB2 UNB2 UNB2X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNB2R UNB2X UNB2 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNB2K UNB2X UNB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB2 NB2 DNB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB3 NB3 UNB3 UNB3X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNB3R UNB3X UNB3 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNB3K UNB3X UNB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB3 NB3 DNB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNB4 NB4 UNB4 UNB4X VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=3.36 pd=32.58 ps=0.42
XUNB4R UNB4X UNB4 VREF VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=0 as=4.64 pd=0 ps=32.58
XUNB4K UNB4X UNB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB4 NB4 DNB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNB5 NB5 UNB5 UNB5X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNB5R UNB5X UNB5 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNB5K UNB5X UNB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB5 NB5 DNB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNB6 NB6 UNB6 UNB6X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNB6R UNB6X UNB6 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNB6K UNB6X UNB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB6 NB6 DNB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB7 NB7 UNB7 UNB7X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNB7R UNB7X UNB7 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNB7K UNB7X UNB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB7 NB7 DNB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB8 NB8 UNB8 UNB8X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNB8R UNB8X UNB8 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNB8K UNB8X UNB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB8 NB8 DNB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNB9 NB9 UNB9 UNB9X VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=5.04 pd=48.58 ps=0.42 $ 19.5 kohm um at ss_cold with the well at VDD, so two 24 um in series give about 1 ns on 16 units and their TG
XUNB9R UNB9X UNB9 VREF VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=0 as=6.96 pd=0 ps=48.58
XUNB9K UNB9X UNB9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB9 NB9 DNB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.84 kohm um at ss_cold, a quarter of the PMOS width is enough
* T and H
XUNT NT UNT UNTX VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNTR UNTX UNT VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNTK UNTX UNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNT NT DNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNH NH UNH UNHX VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNHR UNHX UNH VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNHK UNHX UNH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNH NH DNH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trim of B5
XUNR5_0 NR5_0 UNR5_0 UNR5_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR5_0R UNR5_0X UNR5_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR5_0K UNR5_0X UNR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR5_0 NR5_0 DNR5_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_1 NR5_1 UNR5_1 UNR5_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR5_1R UNR5_1X UNR5_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR5_1K UNR5_1X UNR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR5_1 NR5_1 DNR5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_2 NR5_2 UNR5_2 UNR5_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNR5_2R UNR5_2X UNR5_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNR5_2K UNR5_2X UNR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR5_2 NR5_2 DNR5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_3 NR5_3 UNR5_3 UNR5_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNR5_3R UNR5_3X UNR5_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNR5_3K UNR5_3X UNR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR5_3 NR5_3 DNR5_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR5_4 NR5_4 UNR5_4 UNR5_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNR5_4R UNR5_4X UNR5_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNR5_4K UNR5_4X UNR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR5_4 NR5_4 DNR5_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B6
XUNR6_0 NR6_0 UNR6_0 UNR6_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR6_0R UNR6_0X UNR6_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR6_0K UNR6_0X UNR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR6_0 NR6_0 DNR6_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_1 NR6_1 UNR6_1 UNR6_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR6_1R UNR6_1X UNR6_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR6_1K UNR6_1X UNR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR6_1 NR6_1 DNR6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_2 NR6_2 UNR6_2 UNR6_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNR6_2R UNR6_2X UNR6_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNR6_2K UNR6_2X UNR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR6_2 NR6_2 DNR6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_3 NR6_3 UNR6_3 UNR6_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNR6_3R UNR6_3X UNR6_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNR6_3K UNR6_3X UNR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR6_3 NR6_3 DNR6_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR6_4 NR6_4 UNR6_4 UNR6_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNR6_4R UNR6_4X UNR6_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNR6_4K UNR6_4X UNR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR6_4 NR6_4 DNR6_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B7
XUNR7_0 NR7_0 UNR7_0 UNR7_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR7_0R UNR7_0X UNR7_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR7_0K UNR7_0X UNR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR7_0 NR7_0 DNR7_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_1 NR7_1 UNR7_1 UNR7_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR7_1R UNR7_1X UNR7_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR7_1K UNR7_1X UNR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR7_1 NR7_1 DNR7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_2 NR7_2 UNR7_2 UNR7_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNR7_2R UNR7_2X UNR7_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNR7_2K UNR7_2X UNR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR7_2 NR7_2 DNR7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_3 NR7_3 UNR7_3 UNR7_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNR7_3R UNR7_3X UNR7_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNR7_3K UNR7_3X UNR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR7_3 NR7_3 DNR7_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR7_4 NR7_4 UNR7_4 UNR7_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNR7_4R UNR7_4X UNR7_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNR7_4K UNR7_4X UNR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR7_4 NR7_4 DNR7_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B8
XUNR8_0 NR8_0 UNR8_0 UNR8_0X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR8_0R UNR8_0X UNR8_0 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR8_0K UNR8_0X UNR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR8_0 NR8_0 DNR8_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_1 NR8_1 UNR8_1 UNR8_1X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.7056 pd=7.3 ps=0.42
XUNR8_1R UNR8_1X UNR8_1 VREF VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0.9744 pd=0 ps=7.3
XUNR8_1K UNR8_1X UNR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR8_1 NR8_1 DNR8_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_2 NR8_2 UNR8_2 UNR8_2X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=0.42
XUNR8_2R UNR8_2X UNR8_2 VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0.58 pd=0 ps=4.58
XUNR8_2K UNR8_2X UNR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR8_2 NR8_2 DNR8_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_3 NR8_3 UNR8_3 UNR8_3X VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.84 pd=8.58 ps=0.42
XUNR8_3R UNR8_3X UNR8_3 VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0 as=1.16 pd=0 ps=8.58
XUNR8_3K UNR8_3X UNR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR8_3 NR8_3 DNR8_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR8_4 NR8_4 UNR8_4 UNR8_4X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.68 pd=16.58 ps=0.42
XUNR8_4R UNR8_4X UNR8_4 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=0 as=2.32 pd=0 ps=16.58
XUNR8_4K UNR8_4X UNR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR8_4 NR8_4 DNR8_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* trim of B9
XUNR9_0 NR9_0 UNR9_0 UNR9_0X VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.0584 pd=10.66 ps=0.42
XUNR9_0R UNR9_0X UNR9_0 VREF VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0 as=1.4616 pd=0 ps=10.66
XUNR9_0K UNR9_0X UNR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_0 NR9_0 DNR9_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_1 NR9_1 UNR9_1 UNR9_1X VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.0584 pd=10.66 ps=0.42
XUNR9_1R UNR9_1X UNR9_1 VREF VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0 as=1.4616 pd=0 ps=10.66
XUNR9_1K UNR9_1X UNR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_1 NR9_1 DNR9_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_2 NR9_2 UNR9_2 UNR9_2X VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=0.42
XUNR9_2R UNR9_2X UNR9_2 VREF VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0 as=0.87 pd=0 ps=6.58
XUNR9_2K UNR9_2X UNR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_2 NR9_2 DNR9_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_3 NR9_3 UNR9_3 UNR9_3X VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.26 pd=12.58 ps=0.42
XUNR9_3R UNR9_3X UNR9_3 VREF VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0 as=1.74 pd=0 ps=12.58
XUNR9_3K UNR9_3X UNR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_3 NR9_3 DNR9_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUNR9_4 NR9_4 UNR9_4 UNR9_4X VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=2.52 pd=24.58 ps=0.42
XUNR9_4R UNR9_4X UNR9_4 VREF VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=0 as=3.48 pd=0 ps=24.58
XUNR9_4K UNR9_4X UNR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_4 NR9_4 DNR9_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUNR9_5 NR9_5 UNR9_5 UNR9_5X VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=5.04 pd=48.58 ps=0.42
XUNR9_5R UNR9_5X UNR9_5 VREF VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=0 as=6.96 pd=0 ps=48.58
XUNR9_5K UNR9_5X UNR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNR9_5 NR9_5 DNR9_5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends refdrv
