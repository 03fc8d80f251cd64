sampler well switching through three conversions

* supplies and references
* VCMT comes through 73 kohm and 10 pF, softer than the bias block's leg (6.2 kohm while TPS or TPSL
* is high).
VDD vsup 0 {vdd}
VREFS refs 0 {vref}
RREF refs refv 2
VCMS cms 0 0.5
RCM cms vcmt 73k
CCM vcmt 0 10p

* inputs through 500 ohm at full scale: 0, 0.6 and 1.2 V on the P side, one conversion each
* Each level changes in mid-conversion of the frame before, while the wells sit at the rails.
VIP vinps 0 PWL(0n 0 1020n 0 1040n 0.6 3020n 0.6 3040n 1.2)
VIN vinns 0 PWL(0n 1.2 1020n 1.2 1040n 0.6 3020n 0.6 3040n 0)
RIP vinps vinp 500
RIN vinns vinn 500

* logic levels through 200 ohm, 0.3 ns edges, 125 ns cycles from 20 ns, 2 us frames
* SMP and TPS are high for cycles 0 to 2. TPS falls on the falling edge of cycle 2 and SMP 0.3 ns
* before the rising edge of cycle 3, where the drivers take the first trial code (B9 up).
VHI hi 0 {vdd}
VLO lo 0 0
VTPS tpss 0 PWL(0n 0 20n 0 20.3n {vdd} 332.5n {vdd} 332.8n 0 2020n 0 2020.3n {vdd} 2332.5n {vdd} 2332.8n 0 4020n 0 4020.3n {vdd} 4332.5n {vdd} 4332.8n 0)
VSMP smps 0 PWL(0n 0 20n 0 20.3n {vdd} 394.7n {vdd} 395n 0 2020n 0 2020.3n {vdd} 2394.7n {vdd} 2395n 0 4020n 0 4020.3n {vdd} 4394.7n {vdd} 4395n 0)
RTPS tpss tps 200
RSMP smps smp 200

* driver gates of the bits and T
* Bit j is tried on cycle 12 - j and kept or dropped on the next edge: every bit is dropped in the
* first frame, only B9 is kept in the second, and every bit is kept in the third. The N side takes
* the inverse level. Before 20 ns the plates hold the third frame's final code, so each frame
* starts tracking from the plates that are hardest on its wells.
VUPB0 upb0s 0 PWL(0n 0 20n 0 20.3n {vdd} 1520n {vdd} 1520.3n 0 1645n 0 1645.3n {vdd} 3520n {vdd} 3520.3n 0 3645n 0 3645.3n {vdd} 5520n {vdd} 5520.3n 0)
RUPB0 upb0s upb0 200
VDPB0 dpb0s 0 PWL(0n 0 395n 0 395.3n {vdd} 1520n {vdd} 1520.3n 0 1645n 0 1645.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 3520n {vdd} 3520.3n 0 3645n 0 3645.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 5520n {vdd} 5520.3n 0)
RDPB0 dpb0s dpb0 200
VUPB1 upb1s 0 PWL(0n 0 20n 0 20.3n {vdd} 1395n {vdd} 1395.3n 0 1520n 0 1520.3n {vdd} 3395n {vdd} 3395.3n 0 3520n 0 3520.3n {vdd} 5395n {vdd} 5395.3n 0)
RUPB1 upb1s upb1 200
VDPB1 dpb1s 0 PWL(0n 0 395n 0 395.3n {vdd} 1395n {vdd} 1395.3n 0 1520n 0 1520.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 3395n {vdd} 3395.3n 0 3520n 0 3520.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 5395n {vdd} 5395.3n 0)
RDPB1 dpb1s dpb1 200
VUPB2 upb2s 0 PWL(0n 0 20n 0 20.3n {vdd} 1270n {vdd} 1270.3n 0 1395n 0 1395.3n {vdd} 3270n {vdd} 3270.3n 0 3395n 0 3395.3n {vdd} 5270n {vdd} 5270.3n 0)
RUPB2 upb2s upb2 200
VDPB2 dpb2s 0 PWL(0n 0 395n 0 395.3n {vdd} 1270n {vdd} 1270.3n 0 1395n 0 1395.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 3270n {vdd} 3270.3n 0 3395n 0 3395.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 5270n {vdd} 5270.3n 0)
RDPB2 dpb2s dpb2 200
VUPB3 upb3s 0 PWL(0n 0 20n 0 20.3n {vdd} 1145n {vdd} 1145.3n 0 1270n 0 1270.3n {vdd} 3145n {vdd} 3145.3n 0 3270n 0 3270.3n {vdd} 5145n {vdd} 5145.3n 0)
RUPB3 upb3s upb3 200
VDPB3 dpb3s 0 PWL(0n 0 395n 0 395.3n {vdd} 1145n {vdd} 1145.3n 0 1270n 0 1270.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 3145n {vdd} 3145.3n 0 3270n 0 3270.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 5145n {vdd} 5145.3n 0)
RDPB3 dpb3s dpb3 200
VUPB4 upb4s 0 PWL(0n 0 20n 0 20.3n {vdd} 1020n {vdd} 1020.3n 0 1145n 0 1145.3n {vdd} 3020n {vdd} 3020.3n 0 3145n 0 3145.3n {vdd} 5020n {vdd} 5020.3n 0)
RUPB4 upb4s upb4 200
VDPB4 dpb4s 0 PWL(0n 0 395n 0 395.3n {vdd} 1020n {vdd} 1020.3n 0 1145n 0 1145.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 3020n {vdd} 3020.3n 0 3145n 0 3145.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 5020n {vdd} 5020.3n 0)
RDPB4 dpb4s dpb4 200
VUPB5 upb5s 0 PWL(0n 0 20n 0 20.3n {vdd} 895n {vdd} 895.3n 0 1020n 0 1020.3n {vdd} 2895n {vdd} 2895.3n 0 3020n 0 3020.3n {vdd} 4895n {vdd} 4895.3n 0)
RUPB5 upb5s upb5 200
VDPB5 dpb5s 0 PWL(0n 0 395n 0 395.3n {vdd} 895n {vdd} 895.3n 0 1020n 0 1020.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 2895n {vdd} 2895.3n 0 3020n 0 3020.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 4895n {vdd} 4895.3n 0)
RDPB5 dpb5s dpb5 200
VUPB6 upb6s 0 PWL(0n 0 20n 0 20.3n {vdd} 770n {vdd} 770.3n 0 895n 0 895.3n {vdd} 2770n {vdd} 2770.3n 0 2895n 0 2895.3n {vdd} 4770n {vdd} 4770.3n 0)
RUPB6 upb6s upb6 200
VDPB6 dpb6s 0 PWL(0n 0 395n 0 395.3n {vdd} 770n {vdd} 770.3n 0 895n 0 895.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 2770n {vdd} 2770.3n 0 2895n 0 2895.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 4770n {vdd} 4770.3n 0)
RDPB6 dpb6s dpb6 200
VUPB7 upb7s 0 PWL(0n 0 20n 0 20.3n {vdd} 645n {vdd} 645.3n 0 770n 0 770.3n {vdd} 2645n {vdd} 2645.3n 0 2770n 0 2770.3n {vdd} 4645n {vdd} 4645.3n 0)
RUPB7 upb7s upb7 200
VDPB7 dpb7s 0 PWL(0n 0 395n 0 395.3n {vdd} 645n {vdd} 645.3n 0 770n 0 770.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 2645n {vdd} 2645.3n 0 2770n 0 2770.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 4645n {vdd} 4645.3n 0)
RDPB7 dpb7s dpb7 200
VUPB8 upb8s 0 PWL(0n 0 20n 0 20.3n {vdd} 520n {vdd} 520.3n 0 645n 0 645.3n {vdd} 2520n {vdd} 2520.3n 0 2645n 0 2645.3n {vdd} 4520n {vdd} 4520.3n 0)
RUPB8 upb8s upb8 200
VDPB8 dpb8s 0 PWL(0n 0 395n 0 395.3n {vdd} 520n {vdd} 520.3n 0 645n 0 645.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 2520n {vdd} 2520.3n 0 2645n 0 2645.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 4520n {vdd} 4520.3n 0)
RDPB8 dpb8s dpb8 200
VUPB9 upb9s 0 PWL(0n 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0 520n 0 520.3n {vdd} 2395n {vdd} 2395.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0)
RUPB9 upb9s upb9 200
VDPB9 dpb9s 0 PWL(0n 0 520n 0 520.3n {vdd} 2020n {vdd} 2020.3n 0)
RDPB9 dpb9s dpb9 200
VUPT upts 0 PWL(0n {vdd})
RUPT upts upt 200
VDPT dpts 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd})
RDPT dpts dpt 200
VUNB0 unb0s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 1520n 0 1520.3n {vdd} 1645n {vdd} 1645.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 3520n 0 3520.3n {vdd} 3645n {vdd} 3645.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 5520n 0 5520.3n {vdd})
RUNB0 unb0s unb0 200
VDNB0 dnb0s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 1520n 0 1520.3n {vdd} 1645n {vdd} 1645.3n 0 3520n 0 3520.3n {vdd} 3645n {vdd} 3645.3n 0 5520n 0 5520.3n {vdd})
RDNB0 dnb0s dnb0 200
VUNB1 unb1s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 1395n 0 1395.3n {vdd} 1520n {vdd} 1520.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 3395n 0 3395.3n {vdd} 3520n {vdd} 3520.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 5395n 0 5395.3n {vdd})
RUNB1 unb1s unb1 200
VDNB1 dnb1s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 1395n 0 1395.3n {vdd} 1520n {vdd} 1520.3n 0 3395n 0 3395.3n {vdd} 3520n {vdd} 3520.3n 0 5395n 0 5395.3n {vdd})
RDNB1 dnb1s dnb1 200
VUNB2 unb2s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 1270n 0 1270.3n {vdd} 1395n {vdd} 1395.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 3270n 0 3270.3n {vdd} 3395n {vdd} 3395.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 5270n 0 5270.3n {vdd})
RUNB2 unb2s unb2 200
VDNB2 dnb2s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 1270n 0 1270.3n {vdd} 1395n {vdd} 1395.3n 0 3270n 0 3270.3n {vdd} 3395n {vdd} 3395.3n 0 5270n 0 5270.3n {vdd})
RDNB2 dnb2s dnb2 200
VUNB3 unb3s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 1145n 0 1145.3n {vdd} 1270n {vdd} 1270.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 3145n 0 3145.3n {vdd} 3270n {vdd} 3270.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 5145n 0 5145.3n {vdd})
RUNB3 unb3s unb3 200
VDNB3 dnb3s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 1145n 0 1145.3n {vdd} 1270n {vdd} 1270.3n 0 3145n 0 3145.3n {vdd} 3270n {vdd} 3270.3n 0 5145n 0 5145.3n {vdd})
RDNB3 dnb3s dnb3 200
VUNB4 unb4s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 1020n 0 1020.3n {vdd} 1145n {vdd} 1145.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 3020n 0 3020.3n {vdd} 3145n {vdd} 3145.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 5020n 0 5020.3n {vdd})
RUNB4 unb4s unb4 200
VDNB4 dnb4s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 1020n 0 1020.3n {vdd} 1145n {vdd} 1145.3n 0 3020n 0 3020.3n {vdd} 3145n {vdd} 3145.3n 0 5020n 0 5020.3n {vdd})
RDNB4 dnb4s dnb4 200
VUNB5 unb5s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 895n 0 895.3n {vdd} 1020n {vdd} 1020.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 2895n 0 2895.3n {vdd} 3020n {vdd} 3020.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 4895n 0 4895.3n {vdd})
RUNB5 unb5s unb5 200
VDNB5 dnb5s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 895n 0 895.3n {vdd} 1020n {vdd} 1020.3n 0 2895n 0 2895.3n {vdd} 3020n {vdd} 3020.3n 0 4895n 0 4895.3n {vdd})
RDNB5 dnb5s dnb5 200
VUNB6 unb6s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 770n 0 770.3n {vdd} 895n {vdd} 895.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 2770n 0 2770.3n {vdd} 2895n {vdd} 2895.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 4770n 0 4770.3n {vdd})
RUNB6 unb6s unb6 200
VDNB6 dnb6s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 770n 0 770.3n {vdd} 895n {vdd} 895.3n 0 2770n 0 2770.3n {vdd} 2895n {vdd} 2895.3n 0 4770n 0 4770.3n {vdd})
RDNB6 dnb6s dnb6 200
VUNB7 unb7s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 645n 0 645.3n {vdd} 770n {vdd} 770.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 2645n 0 2645.3n {vdd} 2770n {vdd} 2770.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 4645n 0 4645.3n {vdd})
RUNB7 unb7s unb7 200
VDNB7 dnb7s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 645n 0 645.3n {vdd} 770n {vdd} 770.3n 0 2645n 0 2645.3n {vdd} 2770n {vdd} 2770.3n 0 4645n 0 4645.3n {vdd})
RDNB7 dnb7s dnb7 200
VUNB8 unb8s 0 PWL(0n {vdd} 395n {vdd} 395.3n 0 520n 0 520.3n {vdd} 645n {vdd} 645.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 2520n 0 2520.3n {vdd} 2645n {vdd} 2645.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 4520n 0 4520.3n {vdd})
RUNB8 unb8s unb8 200
VDNB8 dnb8s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 520n 0 520.3n {vdd} 645n {vdd} 645.3n 0 2520n 0 2520.3n {vdd} 2645n {vdd} 2645.3n 0 4520n 0 4520.3n {vdd})
RDNB8 dnb8s dnb8 200
VUNB9 unb9s 0 PWL(0n {vdd} 520n {vdd} 520.3n 0 2020n 0 2020.3n {vdd})
RUNB9 unb9s unb9 200
VDNB9 dnb9s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd} 520n {vdd} 520.3n 0 2395n 0 2395.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd})
RDNB9 dnb9s dnb9 200
VUNT unts 0 PWL(0n 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0)
RUNT unts unt 200
VDNT dnts 0 PWL(0n 0)
RDNT dnts dnt 200

* converter blocks
* Every trim is enabled and follows its MSB, except R9_5, which is disabled and held at ground.
XSMP vinp vinn vcmt tps tps smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp
+ smp smp smp smp smp smp smp lo smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp smp
+ smp smp smp smp smp smp smp smp lo topp topn lsbp lsbn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt
+ pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0
+ pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8
+ nb9 nt nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4
+ nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 smph smpl tpsh tpslh body bodyb vsup 0
+ sampler
XDAC topp topn lsbp lsbn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4
+ pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0
+ pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2
+ nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3
+ nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 0 cdac
XDRV refv vsup 0 upb0 upb1 upb2 upb3 upb4 upb5 upb6 upb7 upb8 upb9 upt hi upb5 upb5 upb5 upb5 upb5 upb6
+ upb6 upb6 upb6 upb6 upb7 upb7 upb7 upb7 upb7 upb8 upb8 upb8 upb8 upb8 upb9 upb9 upb9 upb9 upb9 hi
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 dpb8 dpb9 dpt hi dpb5 dpb5 dpb5 dpb5 dpb5 dpb6 dpb6 dpb6
+ dpb6 dpb6 dpb7 dpb7 dpb7 dpb7 dpb7 dpb8 dpb8 dpb8 dpb8 dpb8 dpb9 dpb9 dpb9 dpb9 dpb9 hi unb0 unb1
+ unb2 unb3 unb4 unb5 unb6 unb7 unb8 unb9 unt hi unb5 unb5 unb5 unb5 unb5 unb6 unb6 unb6 unb6 unb6
+ unb7 unb7 unb7 unb7 unb7 unb8 unb8 unb8 unb8 unb8 unb9 unb9 unb9 unb9 unb9 hi dnb0 dnb1 dnb2 dnb3
+ dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnt hi dnb5 dnb5 dnb5 dnb5 dnb5 dnb6 dnb6 dnb6 dnb6 dnb6 dnb7 dnb7
+ dnb7 dnb7 dnb7 dnb8 dnb8 dnb8 dnb8 dnb8 dnb9 dnb9 dnb9 dnb9 dnb9 hi pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2
+ pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4
+ nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1
+ nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 refdrv

* gate wire estimates, as in adc_core
CSMPHW smph 0 30f
CSMPLW smpl 0 30f
CTPSHW tpsh 0 5f
CTPSLHW tpslh 0 5f
CBODYW body 0 20f
CBODYBW bodyb 0 20f

* comparator input and wiring on the MSB nodes, estimate
CCMPP topp 0 25f
CCMPN topn 0 25f

.ic v(topp)=0.5 v(topn)=0.5 v(lsbp)=0.5 v(lsbn)=0.5

.option reltol=1e-4

.control
set num_threads=1

save vinp vinn vinps vinns tps vsup topp topn lsbp lsbn
save xsmp.nwellp xsmp.pwellp xsmp.nwelln xsmp.pwelln
save pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5
save nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5
save @m.xsmp.xwlpntn.msky130_fd_pr__nfet_01v8[id] @m.xsmp.xwlpntp.msky130_fd_pr__pfet_01v8[id]
save @m.xsmp.xwlpptn.msky130_fd_pr__nfet_01v8[id] @m.xsmp.xwlpptp.msky130_fd_pr__pfet_01v8[id]
save @m.xsmp.xwlnntn.msky130_fd_pr__nfet_01v8[id] @m.xsmp.xwlnntp.msky130_fd_pr__pfet_01v8[id]
save @m.xsmp.xwlnptn.msky130_fd_pr__nfet_01v8[id] @m.xsmp.xwlnptp.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 5770n 0 1n

* largest forward bias of any junction over the run, and where
let worst = -10
set where = none
* n+ in the isolated p-wells: inputs, bit plates and the n-well switch
foreach node vinp pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt xsmp.nwellp
  let bias = vecmax(v(xsmp.pwellp) - v($node))
  if bias > worst
    let worst = bias
    set where = "$node n+ in p-well P"
  end
end
foreach node vinn nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt xsmp.nwelln
  let bias = vecmax(v(xsmp.pwelln) - v($node))
  if bias > worst
    let worst = bias
    set where = "$node n+ in p-well N"
  end
end
* p+ in the switched n-wells: inputs, bit and trim plates and the p-well switch
foreach node vinp pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 xsmp.pwellp
  let bias = vecmax(v($node) - v(xsmp.nwellp))
  if bias > worst
    let worst = bias
    set where = "$node p+ in n-well P"
  end
end
foreach node vinn nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 xsmp.pwelln
  let bias = vecmax(v($node) - v(xsmp.nwelln))
  if bias > worst
    let worst = bias
    set where = "$node p+ in n-well N"
  end
end
* n+ at ground: trim switches, every driver NMOS and the well switches
foreach node vinp vinn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 ph nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 nh xsmp.pwellp xsmp.pwelln
  let bias = vecmax(-v($node))
  if bias > worst
    let worst = bias
    set where = "$node n+ in grounded p-well"
  end
end
* p+ in the drivers' n-well at VDD: every plate
foreach node pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 ph nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 nh
  let bias = vecmax(v($node) - v(vsup))
  if bias > worst
    let worst = bias
    set where = "$node p+ in n-well at VDD"
  end
end
* wells to the deep n-well, to the substrate and to the VDD n-well of the reset PMOS
foreach node xsmp.pwellp xsmp.pwelln xsmp.nwellp xsmp.nwelln
  let bias = vecmax(v($node) - v(vsup))
  if bias > worst
    let worst = bias
    set where = "$node above VDD"
  end
  let bias = vecmax(-v($node))
  if bias > worst
    let worst = bias
    set where = "$node below ground"
  end
end
let rest_mv = 1000*worst
echo "# worst junction off the top and LSB nodes: $where, $&rest_mv mV"
let low_topp = vecmin(v(topp))
let low_topn = vecmin(v(topn))
let low_lsbp = vecmin(v(lsbp))
let low_lsbn = vecmin(v(lsbn))
echo "# lowest V: TOPP $&low_topp, TOPN $&low_topn, LSBP $&low_lsbp, LSBN $&low_lsbn"
* n+ of the reset switches on the top and LSB nodes
foreach node topp topn lsbp lsbn
  let bias = vecmax(-v($node))
  if bias > worst
    let worst = bias
    set where = "$node n+ of its reset switch"
  end
end
let tend = time[length(time) - 1]
if tend < 5769n
  let worst = 10
  set where = "the transient stopped early"
end
let well_forward_mv = 1000*worst
echo "# worst junction: $where"
echo "well_forward_mv = $&well_forward_mv"

* charge through the well switches from the input, cycle 0 to the sampling instant of each frame
* ngspice reports a MOSFET's id with the sign of its conduction mode, so each switch's current
* takes its sign from the voltage across it (a switch conducts from the higher side).
let inwp = (abs(@m.xsmp.xwlpntn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsmp.xwlpntp.msky130_fd_pr__pfet_01v8[id]))*(v(vinp) - v(xsmp.nwellp))/(abs(v(vinp) - v(xsmp.nwellp)) + 1u)
let ipwp = (abs(@m.xsmp.xwlpptn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsmp.xwlpptp.msky130_fd_pr__pfet_01v8[id]))*(v(vinp) - v(xsmp.pwellp))/(abs(v(vinp) - v(xsmp.pwellp)) + 1u)
let inwn = (abs(@m.xsmp.xwlnntn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsmp.xwlnntp.msky130_fd_pr__pfet_01v8[id]))*(v(vinn) - v(xsmp.nwelln))/(abs(v(vinn) - v(xsmp.nwelln)) + 1u)
let ipwn = (abs(@m.xsmp.xwlnptn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsmp.xwlnptp.msky130_fd_pr__pfet_01v8[id]))*(v(vinn) - v(xsmp.pwelln))/(abs(v(vinn) - v(xsmp.pwelln)) + 1u)
let half = v(vsup)[0]/2
let charge = 0
let track = 0
let frame = 1
while frame <= 3
  let start = 20n + 2u*(frame - 1)
  meas tran sample when v(tps)=$&half fall=$&frame
  meas tran qnwp integ inwp from=$&start to=$&sample
  meas tran qpwp integ ipwp from=$&start to=$&sample
  meas tran qnwn integ inwn from=$&start to=$&sample
  meas tran qpwn integ ipwn from=$&start to=$&sample
  let side_p = abs(qnwp) + abs(qpwp)
  let side_n = abs(qnwn) + abs(qpwn)
  echo "# frame $&frame well charge pC: n-well P $&qnwp, p-well P $&qpwp, n-well N $&qnwn, p-well N $&qpwn"
  let charge = max(charge, max(side_p, side_n))

* plate error against the source at the sampling instant
  let instant = sample - 0.15n
  meas tran p9 find v(pb9) at=$&instant
  meas tran p0 find v(pb0) at=$&instant
  meas tran n9 find v(nb9) at=$&instant
  meas tran n0 find v(nb0) at=$&instant
  meas tran sp find v(vinps) at=$&instant
  meas tran sn find v(vinns) at=$&instant
  let error = max(max(abs(p9 - sp), abs(p0 - sp)), max(abs(n9 - sn), abs(n0 - sn)))
  echo "# frame $&frame plate error mV: $&error"
  let track = max(track, error)
  let frame = frame + 1
end
let well_charge_pc = 1e12*charge
let track_err_mv = 1000*track
echo "well_charge_pc = $&well_charge_pc"
echo "track_err_mv = $&track_err_mv"
.endc

.end
