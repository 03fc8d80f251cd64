* cdac: segmented bridged capacitor array, P and N sides

.subckt cdac TOPP TOPN LSBP LSBN
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PT PH PR5_0 PR5_1 PR5_2 PR5_3 PR5_4 PR6_0 PR6_1 PR6_2
+ PR6_3 PR6_4 PR7_0 PR7_1 PR7_2 PR7_3 PR7_4 PR8_0 PR8_1 PR8_2 PR8_3 PR8_4 PR9_0 PR9_1 PR9_2 PR9_3
+ PR9_4 PR9_5
+ NB0 NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NT NH NR5_0 NR5_1 NR5_2 NR5_3 NR5_4 NR6_0 NR6_1 NR6_2
+ NR6_3 NR6_4 NR7_0 NR7_1 NR7_2 NR7_3 NR7_4 NR8_0 NR8_1 NR8_2 NR8_3 NR8_4 NR9_0 NR9_1 NR9_2 NR9_3
+ NR9_4 NR9_5
+ VSS

* P side MSB bits on TOPP
* B9
XPB9_1 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_2 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_3 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_4 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_5 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_6 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_7 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_8 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_9 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_10 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_11 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_12 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_13 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_14 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_15 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB9_16 TOPP PB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B8
XPB8_1 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_2 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_3 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_4 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_5 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_6 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_7 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB8_8 TOPP PB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B7
XPB7_1 TOPP PB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB7_2 TOPP PB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB7_3 TOPP PB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB7_4 TOPP PB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B6
XPB6_1 TOPP PB6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB6_2 TOPP PB6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B5
XPB5_1 TOPP PB5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side bridge, bottom plates on TOPP
XPBR_1 LSBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 5 whole units, so the bridge tracks the units over the cap corners
XPBR_2 LSBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPBR_3 LSBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPBR_4 LSBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPBR_5 LSBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side LSB bits and termination on LSBP
* B4
XPB4_1 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_2 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_3 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_4 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_5 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_6 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_7 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_8 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_9 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_10 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_11 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_12 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_13 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_14 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_15 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB4_16 LSBP PB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B3
XPB3_1 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_2 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_3 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_4 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_5 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_6 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_7 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB3_8 LSBP PB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B2
XPB2_1 LSBP PB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB2_2 LSBP PB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB2_3 LSBP PB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB2_4 LSBP PB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B1
XPB1_1 LSBP PB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPB1_2 LSBP PB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B0
XPB0_1 LSBP PB0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* T
XPT_1 LSBP PT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side test half unit
XPH LSBP PH sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925 $ 4.15 x 2.075 um with the edge term, half of 4.15 x 4.15

* P side trim of B5
XPR5_0 LSBP PR5_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XPR5_1_1 LSBP PR5_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_2_1 LSBP PR5_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_2_2 LSBP PR5_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_3_1 LSBP PR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_3_2 LSBP PR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_3_3 LSBP PR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_3_4 LSBP PR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_1 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_2 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_3 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_4 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_5 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_6 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_7 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR5_4_8 LSBP PR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side trim of B6
XPR6_0 LSBP PR6_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XPR6_1_1 LSBP PR6_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_2_1 LSBP PR6_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_2_2 LSBP PR6_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_3_1 LSBP PR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_3_2 LSBP PR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_3_3 LSBP PR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_3_4 LSBP PR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_1 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_2 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_3 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_4 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_5 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_6 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_7 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR6_4_8 LSBP PR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side trim of B7
XPR7_0 LSBP PR7_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XPR7_1_1 LSBP PR7_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_2_1 LSBP PR7_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_2_2 LSBP PR7_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_3_1 LSBP PR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_3_2 LSBP PR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_3_3 LSBP PR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_3_4 LSBP PR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_1 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_2 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_3 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_4 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_5 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_6 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_7 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR7_4_8 LSBP PR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side trim of B8
XPR8_0 LSBP PR8_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XPR8_1_1 LSBP PR8_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_2_1 LSBP PR8_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_2_2 LSBP PR8_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_3_1 LSBP PR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_3_2 LSBP PR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_3_3 LSBP PR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_3_4 LSBP PR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_1 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_2 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_3 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_4 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_5 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_6 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_7 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR8_4_8 LSBP PR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side trim of B9
XPR9_0 LSBP PR9_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XPR9_1_1 LSBP PR9_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_2_1 LSBP PR9_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_2_2 LSBP PR9_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_3_1 LSBP PR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_3_2 LSBP PR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_3_3 LSBP PR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_3_4 LSBP PR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_1 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_2 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_3 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_4 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_5 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_6 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_7 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_4_8 LSBP PR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_1 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ sixth bit, only MSB 9 needs the room above
XPR9_5_2 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_3 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_4 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_5 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_6 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_7 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_8 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_9 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_10 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_11 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_12 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_13 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_14 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_15 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPR9_5_16 LSBP PR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P side padding on LSBP
XPPAD_1 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_2 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_3 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_4 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_5 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_6 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_7 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_8 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_9 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_10 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_11 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_12 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_13 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_14 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_15 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_16 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_17 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_18 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_19 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_20 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_21 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_22 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_23 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPAD_24 LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPPADF LSBP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4.49 $ about 1.1 Cu, sets the bias e on the extracted array (trim window note)

* N side MSB bits on TOPN
* B9
XNB9_1 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_2 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_3 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_4 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_5 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_6 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_7 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_8 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_9 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_10 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_11 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_12 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_13 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_14 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_15 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB9_16 TOPN NB9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B8
XNB8_1 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_2 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_3 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_4 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_5 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_6 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_7 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB8_8 TOPN NB8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B7
XNB7_1 TOPN NB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB7_2 TOPN NB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB7_3 TOPN NB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB7_4 TOPN NB7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B6
XNB6_1 TOPN NB6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB6_2 TOPN NB6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B5
XNB5_1 TOPN NB5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side bridge, bottom plates on TOPN
XNBR_1 LSBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNBR_2 LSBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNBR_3 LSBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNBR_4 LSBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNBR_5 LSBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side LSB bits and termination on LSBN
* B4
XNB4_1 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_2 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_3 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_4 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_5 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_6 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_7 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_8 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_9 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_10 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_11 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_12 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_13 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_14 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_15 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB4_16 LSBN NB4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B3
XNB3_1 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_2 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_3 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_4 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_5 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_6 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_7 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB3_8 LSBN NB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B2
XNB2_1 LSBN NB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB2_2 LSBN NB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB2_3 LSBN NB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB2_4 LSBN NB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B1
XNB1_1 LSBN NB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNB1_2 LSBN NB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* B0
XNB0_1 LSBN NB0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* T
XNT_1 LSBN NT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side test half unit
XNH LSBN NH sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925

* N side trim of B5
XNR5_0 LSBN NR5_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XNR5_1_1 LSBN NR5_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_2_1 LSBN NR5_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_2_2 LSBN NR5_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_3_1 LSBN NR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_3_2 LSBN NR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_3_3 LSBN NR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_3_4 LSBN NR5_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_1 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_2 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_3 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_4 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_5 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_6 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_7 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR5_4_8 LSBN NR5_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side trim of B6
XNR6_0 LSBN NR6_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XNR6_1_1 LSBN NR6_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_2_1 LSBN NR6_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_2_2 LSBN NR6_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_3_1 LSBN NR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_3_2 LSBN NR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_3_3 LSBN NR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_3_4 LSBN NR6_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_1 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_2 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_3 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_4 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_5 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_6 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_7 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR6_4_8 LSBN NR6_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side trim of B7
XNR7_0 LSBN NR7_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XNR7_1_1 LSBN NR7_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_2_1 LSBN NR7_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_2_2 LSBN NR7_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_3_1 LSBN NR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_3_2 LSBN NR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_3_3 LSBN NR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_3_4 LSBN NR7_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_1 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_2 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_3 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_4 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_5 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_6 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_7 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR7_4_8 LSBN NR7_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side trim of B8
XNR8_0 LSBN NR8_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XNR8_1_1 LSBN NR8_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_2_1 LSBN NR8_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_2_2 LSBN NR8_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_3_1 LSBN NR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_3_2 LSBN NR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_3_3 LSBN NR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_3_4 LSBN NR8_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_1 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_2 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_3 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_4 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_5 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_6 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_7 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR8_4_8 LSBN NR8_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side trim of B9
XNR9_0 LSBN NR9_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=1.925
XNR9_1_1 LSBN NR9_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_2_1 LSBN NR9_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_2_2 LSBN NR9_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_3_1 LSBN NR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_3_2 LSBN NR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_3_3 LSBN NR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_3_4 LSBN NR9_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_1 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_2 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_3 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_4 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_5 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_6 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_7 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_4_8 LSBN NR9_4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_1 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_2 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_3 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_4 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_5 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_6 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_7 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_8 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_9 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_10 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_11 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_12 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_13 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_14 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_15 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNR9_5_16 LSBN NR9_5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N side padding on LSBN
XNPAD_1 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_2 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_3 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_4 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_5 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_6 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_7 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_8 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_9 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_10 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_11 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_12 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_13 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_14 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_15 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_16 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_17 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_18 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_19 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_20 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_21 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_22 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_23 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPAD_24 LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNPADF LSBN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4.49

.ends cdac
