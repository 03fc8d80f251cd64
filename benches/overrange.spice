overrange: each input alone and both at the absolute limits

* supplies and references
* VCMT comes through 73 kohm and 10 pF, softer than the bias block's leg (6.2 kohm while TPS or TPSL
* is high), so a kick on VCMT is larger here than in the converter.
VDD vsup 0 {vdd}
VREFS refs 0 {vref}
RREF refs refv 2
VCMS cms 0 0.5
RCM cms vcmt 73k
CCM vcmt 0 10p

* inputs through 500 ohm, one case a frame
* Frames: VINP low, VINP high, VINN low, VINN high, both low, both high, with the other input at
* 0.6 V. Low is -0.3 V and high VDD + 0.3 V. Each level changes in mid-conversion of the frame before.
VIP vinps 0 PWL(0n -0.3 1020n -0.3 1040n {vdd+0.3} 3020n {vdd+0.3} 3040n 0.6 7020n 0.6 7040n -0.3 9020n -0.3 9040n {vdd+0.3})
VIN vinns 0 PWL(0n 0.6 3020n 0.6 3040n -0.3 5020n -0.3 5040n {vdd+0.3} 7020n {vdd+0.3} 7040n -0.3 9020n -0.3 9040n {vdd+0.3})
RIP vinps vinp 500
RIN vinns vinn 500

* logic levels through 200 ohm, 0.3 ns edges, 2 us frames from 20 ns
* SMP and TPS rise at the frame's start. TPS falls 312.5 ns after it and SMP 375 ns after it, where
* the drivers take the first trial code (B9 up on the P side). 125 ns later they take the code that
* the clamped conversion ends on and hold it to the frame's end. That is every bit dropped (0) for a
* negative case, every bit kept (1023) for a positive one, and B9 alone (512) when both inputs sit at
* one limit.
VHI hi 0 {vdd}
VLO lo 0 0
VTPS tpss 0 PWL(0n 0 20n 0 20.3n {vdd} 332.5n {vdd} 332.8n 0 2020n 0 2020.3n {vdd} 2332.5n {vdd} 2332.8n 0 4020n 0 4020.3n {vdd} 4332.5n {vdd} 4332.8n 0 6020n 0 6020.3n {vdd} 6332.5n {vdd} 6332.8n 0 8020n 0 8020.3n {vdd} 8332.5n {vdd} 8332.8n 0 10020n 0 10020.3n {vdd} 10332.5n {vdd} 10332.8n 0)
VSMP smps 0 PWL(0n 0 20n 0 20.3n {vdd} 394.7n {vdd} 395n 0 2020n 0 2020.3n {vdd} 2394.7n {vdd} 2395n 0 4020n 0 4020.3n {vdd} 4394.7n {vdd} 4395n 0 6020n 0 6020.3n {vdd} 6394.7n {vdd} 6395n 0 8020n 0 8020.3n {vdd} 8394.7n {vdd} 8395n 0 10020n 0 10020.3n {vdd} 10394.7n {vdd} 10395n 0)
RTPS tpss tps 200
RSMP smps smp 200

* driver gates: B9 with the R9 trims, the other bits with the R5 to R8 trims, and T, on each side
* Before 20 ns the plates hold code 512. The N side takes the inverse levels in conversion.
VUPB9 upb9s 0 PWL(0n 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0 520n 0 520.3n {vdd} 2395n {vdd} 2395.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 6020n 0 6020.3n {vdd} 6395n {vdd} 6395.3n 0 6520n 0 6520.3n {vdd} 8395n {vdd} 8395.3n 0 10020n 0 10020.3n {vdd} 10395n {vdd} 10395.3n 0)
RUPB9 upb9s upb9 200
VDPB9 dpb9s 0 PWL(0n 0 520n 0 520.3n {vdd} 2020n {vdd} 2020.3n 0 6520n 0 6520.3n {vdd} 8020n {vdd} 8020.3n 0)
RDPB9 dpb9s dpb9 200
VUPREST uprests 0 PWL(0n {vdd} 2520n {vdd} 2520.3n 0 4020n 0 4020.3n {vdd} 4520n {vdd} 4520.3n 0 6020n 0 6020.3n {vdd})
RUPREST uprests uprest 200
VDPREST dprests 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 2520n {vdd} 2520.3n 0 4395n 0 4395.3n {vdd} 4520n {vdd} 4520.3n 0 6395n 0 6395.3n {vdd} 8020n {vdd} 8020.3n 0 8395n 0 8395.3n {vdd} 10020n {vdd} 10020.3n 0 10395n 0 10395.3n {vdd})
RDPREST dprests dprest 200
VUPT upts 0 PWL(0n {vdd})
RUPT upts upt 200
VDPT dpts 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd} 2020n {vdd} 2020.3n 0 2395n 0 2395.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 6020n {vdd} 6020.3n 0 6395n 0 6395.3n {vdd} 8020n {vdd} 8020.3n 0 8395n 0 8395.3n {vdd} 10020n {vdd} 10020.3n 0 10395n 0 10395.3n {vdd})
RDPT dpts dpt 200
VUNB9 unb9s 0 PWL(0n {vdd} 520n {vdd} 520.3n 0 2020n 0 2020.3n {vdd} 6520n {vdd} 6520.3n 0 8020n 0 8020.3n {vdd})
RUNB9 unb9s unb9 200
VDNB9 dnb9s 0 PWL(0n {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd} 520n {vdd} 520.3n 0 2395n 0 2395.3n {vdd} 4020n {vdd} 4020.3n 0 4395n 0 4395.3n {vdd} 6020n {vdd} 6020.3n 0 6395n 0 6395.3n {vdd} 6520n {vdd} 6520.3n 0 8395n 0 8395.3n {vdd} 10020n {vdd} 10020.3n 0 10395n 0 10395.3n {vdd})
RDNB9 dnb9s dnb9 200
VUNREST unrests 0 PWL(0n 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 2520n 0 2520.3n {vdd} 4395n {vdd} 4395.3n 0 4520n 0 4520.3n {vdd} 6395n {vdd} 6395.3n 0 8020n 0 8020.3n {vdd} 8395n {vdd} 8395.3n 0 10020n 0 10020.3n {vdd} 10395n {vdd} 10395.3n 0)
RUNREST unrests unrest 200
VDNREST dnrests 0 PWL(0n 0 2520n 0 2520.3n {vdd} 4020n {vdd} 4020.3n 0 4520n 0 4520.3n {vdd} 6020n {vdd} 6020.3n 0)
RDNREST dnrests dnrest 200
VUNT unts 0 PWL(0n 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0 2020n 0 2020.3n {vdd} 2395n {vdd} 2395.3n 0 4020n 0 4020.3n {vdd} 4395n {vdd} 4395.3n 0 6020n 0 6020.3n {vdd} 6395n {vdd} 6395.3n 0 8020n 0 8020.3n {vdd} 8395n {vdd} 8395.3n 0 10020n 0 10020.3n {vdd} 10395n {vdd} 10395.3n 0)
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
XDRV refv vsup 0 uprest uprest uprest uprest uprest uprest uprest uprest uprest upb9 upt hi uprest
+ uprest uprest uprest uprest uprest uprest uprest uprest uprest uprest uprest uprest uprest uprest
+ uprest uprest uprest uprest uprest upb9 upb9 upb9 upb9 upb9 hi dprest dprest dprest dprest dprest
+ dprest dprest dprest dprest dpb9 dpt hi dprest dprest dprest dprest dprest dprest dprest dprest
+ dprest dprest dprest dprest dprest dprest dprest dprest dprest dprest dprest dprest dpb9 dpb9 dpb9
+ dpb9 dpb9 hi unrest unrest unrest unrest unrest unrest unrest unrest unrest unb9 unt hi unrest
+ unrest unrest unrest unrest unrest unrest unrest unrest unrest unrest unrest unrest unrest unrest
+ unrest unrest unrest unrest unrest unb9 unb9 unb9 unb9 unb9 hi dnrest dnrest dnrest dnrest dnrest
+ dnrest dnrest dnrest dnrest dnb9 dnt hi dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest
+ dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnrest dnb9 dnb9 dnb9
+ dnb9 dnb9 hi pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0
+ pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1
+ pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2 nr5_3
+ nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4
+ nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 refdrv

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

save vinp vinn vsup topp topn lsbp lsbn i(vrefs)
save xsmp.nwellp xsmp.pwellp xsmp.nwelln xsmp.pwelln
save pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5
save nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5
tran 0.1n 12000n 0 1n

* A run that stopped early reads as a miss.
let tend = time[length(time) - 1]
let complete = 1
if tend < 11999n
  let complete = 0
end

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
if complete = 0
  let worst = 10
  set where = "the transient stopped early"
end
let forward_mv = 1000*worst
echo "# worst junction: $where"
echo "forward_mv = $&forward_mv"

* current into VREF in each frame, averaged over tracking (SMP high) and over the conversion up to the
* next frame's input step
* A measure that fails keeps the value set before it, which reads as a miss.
let track = 0
let frame = 1
while frame <= 6
  let start = 20.3n + 2u*(frame - 1)
  let finish = start + 374.4n
  let ending = start + 999.7n
  let itrack = 1
  let iconv = 1
  meas tran itrack avg i(vrefs) from=$&start to=$&finish
  meas tran iconv avg i(vrefs) from=$&finish to=$&ending
  let itrack_ua = 1e6*itrack
  let iconv_ua = 1e6*iconv
  echo "# frame $&frame current into VREF uA: tracking $&itrack_ua, conversion $&iconv_ua"
  let track = max(track, abs(itrack))
  if complete = 0
    let track = 1
  end
  let frame = frame + 1
end
let vref_ua = 1e6*track
echo "vref_ua = $&vref_ua"
.endc

.end
