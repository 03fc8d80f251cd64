sampler tracking and Ron C

* supplies and references
* VCMT comes through 73 kohm and 10 pF, softer than the bias block's leg (6.2 kohm while TPS or TPSL
* is high), so the reset errors here are an upper bound.
VDD vsup 0 {vdd}
VREFS refs 0 {vref}
RREF refs refv 2
VCMS cms 0 0.5
RCM cms vcmt 73k
CCM vcmt 0 10p

* input sources, 500 ohm a side
* DC values serve the Ron C sweep, where the control below moves them and the AC drive is
* differential so that the VCMT node carries no signal current.
VIP vinps 0 DC 0.9 AC 1
VIN vinns 0 DC 0.3 AC -1
RIP vinps vinp 500
RIN vinns vinn 500

* logic levels through 200 ohm, 0.3 ns edges
* Cycle 0 starts at 20 ns. TPS falls on the falling edge of cycle 2 and SMP on the rising edge
* of cycle 3 (395 ns), where the drivers take the first trial code. Before 20 ns they hold the
* last conversion's levels. The DC values give the tracking state for the sweep.
VHI hi 0 {vdd}
VLO lo 0 0
VTPS tpss 0 DC {vdd} PULSE(0 {vdd} 20n 0.3n 0.3n 312.2n 1)
VSMP smps 0 DC {vdd} PULSE(0 {vdd} 20n 0.3n 0.3n 374.7n 1)
RTPS tpss tps 200
RSMP smps smp 200
* driver gates, named by the last level and the trial level (u10 was at VREF and goes to ground)
VU00 u00s 0 DC {vdd} PWL(0 {vdd} 20n {vdd} 20.3n {vdd} 395n {vdd} 395.3n {vdd})
VD00 d00s 0 DC 0 PWL(0 {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n {vdd})
RU00 u00s u00 200
RD00 d00s d00 200
VU01 u01s 0 DC {vdd} PWL(0 {vdd} 20n {vdd} 20.3n {vdd} 395n {vdd} 395.3n 0)
VD01 d01s 0 DC 0 PWL(0 {vdd} 20n {vdd} 20.3n 0 395n 0 395.3n 0)
RU01 u01s u01 200
RD01 d01s d01 200
VU10 u10s 0 DC {vdd} PWL(0 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n {vdd})
VD10 d10s 0 DC 0 PWL(0 0 20n 0 20.3n 0 395n 0 395.3n {vdd})
RU10 u10s u10 200
RD10 d10s d10 200
VU11 u11s 0 DC {vdd} PWL(0 0 20n 0 20.3n {vdd} 395n {vdd} 395.3n 0)
VD11 d11s 0 DC 0 PWL(0 0 20n 0 20.3n 0 395n 0 395.3n 0)
RU11 u11s u11 200
RD11 d11s d11 200

* converter blocks
XSMP vinp vinn vcmt tps tps smp smp lo lo lo lo lo smp lo lo lo lo lo smp lo lo lo lo lo smp lo lo lo lo
+ lo smp lo smp lo lo lo lo lo smp lo lo lo lo lo smp lo lo lo lo lo smp lo lo lo lo lo smp lo topp
+ topn lsbp lsbn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt pr5_0 pr5_1 pr5_2 pr5_3 pr5_4 pr6_0
+ pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0 pr9_1
+ pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nr5_0 nr5_1 nr5_2 nr5_3 nr5_4
+ nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3 nr8_4 nr9_0
+ nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 smph smpl tpsh tpslh body bodyb vsup 0 sampler
XDAC topp topn lsbp lsbn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4
+ pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0
+ pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2
+ nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3
+ nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 0 cdac
XDRV refv vsup 0 u10 u10 u00 u00 u10 u00 u10 u10 u00 u11 u00 hi u00 hi hi hi hi hi u10 hi hi hi hi hi u10
+ hi hi hi hi hi u00 hi hi hi hi hi u11 hi d10 d10 d00 d00 d10 d00 d10 d10 d00 d11 d00 hi d00 hi hi
+ hi hi hi d10 hi hi hi hi hi d10 hi hi hi hi hi d00 hi hi hi hi hi d11 hi u01 u01 u11 u11 u01 u11
+ u01 u01 u11 u00 u00 hi u11 hi hi hi hi hi u01 hi hi hi hi hi u01 hi hi hi hi hi u11 hi hi hi hi hi
+ u00 hi d01 d01 d11 d11 d01 d11 d01 d01 d11 d00 d00 hi d11 hi hi hi hi hi d01 hi hi hi hi hi d01 hi
+ hi hi hi hi d11 hi hi hi hi hi d00 hi pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1
+ pr5_2 pr5_3 pr5_4 pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2
+ pr8_3 pr8_4 pr9_0 pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh
+ nr5_0 nr5_1 nr5_2 nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0
+ nr8_1 nr8_2 nr8_3 nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 refdrv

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

* plates left by the last conversion: LSB nodes 0.15 V off VCMT
.ic v(lsbp)=0.65 v(lsbn)=0.35 v(topp)=0.501 v(topn)=0.499

.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1

* tracking from the last conversion's state
save topp topn lsbp lsbn vcmt pb9 vinp vinps pb0 tps vsup vinn
save xsmp.nwellp xsmp.pwellp xsmp.nwelln xsmp.pwelln
tran 0.1n 520n 0 0.5n
let half = v(vsup)[0]/2
meas tran tpsedge when v(tps)=$&half fall=1
let tfall = tpsedge - 0.15n
meas tran etp find v(topp) at=$&tfall
meas tran etn find v(topn) at=$&tfall
meas tran elp find v(lsbp) at=$&tfall
meas tran eln find v(lsbn) at=$&tfall
meas tran ecm find v(vcmt) at=$&tfall
meas tran pl9 find v(pb9) at=$&tfall
meas tran vi find v(vinp) at=$&tfall
let reset_err_top_mv = 1000*max(abs(etp - ecm), abs(etn - ecm))
let reset_err_lsb_mv = 1000*max(abs(elp - ecm), abs(eln - ecm))
let track_err_mv = 1000*abs(pl9 - vi)
echo "reset_err_top_mv = $&reset_err_top_mv"
echo "reset_err_lsb_mv = $&reset_err_lsb_mv"
echo "track_err_mv = $&track_err_mv"

* first decision: top-plate settling 50 ns after the drivers switch, against its final value
let dtop = v(topp) - v(topn)
meas tran d50 find dtop at=445n
meas tran dend find dtop at=520n
let drv_settle_mv = 1000*abs(d50 - dend)
echo "drv_settle_mv = $&drv_settle_mv"

* Ron C of the B9 and B0 switches over the input range, from the plate's AC lag at 1 MHz
* tau = Im(1/H)/w is the Elmore delay of the plate behind the source: Ron C with the
* source at the pin, (Rs + Ron) C of the whole side with 500 ohm in series.
setplot const
let levels = vector(33)
let n = 0
while n < 16
  let levels[n] = 0.05*n
  let n = n + 1
end
while n < 28
  let levels[n] = 0.76 + 0.02*(n - 16)
  let n = n + 1
end
while n < 33
  let levels[n] = 1.0 + 0.05*(n - 28)
  let n = n + 1
end
let omega = 2*pi*1e6
let ronc9 = vector(33)
let ronc0 = vector(33)
let settle9 = vector(33)
let settle0 = vector(33)
let welldev = vector(33)
let n = 0
while n < 33
  let vp = const.levels[const.n]
  let vn = 1.2 - vp
  alter vip dc = $&vp
  alter vin dc = $&vn
  alter rip = 1m
  alter rin = 1m
* wells at the input in the sweep's operating point
  op
  let const.welldev[const.n] = max(max(abs(v(xsmp.nwellp) - v(vinp)), abs(v(xsmp.pwellp) - v(vinp))), max(abs(v(xsmp.nwelln) - v(vinn)), abs(v(xsmp.pwelln) - v(vinn))))
  destroy
  ac lin 1 1meg 1meg
  let const.ronc9[const.n] = imag(v(vinps)/v(pb9))/const.omega
  let const.ronc0[const.n] = imag(v(vinps)/v(pb0))/const.omega
  destroy
  alter rip = 500
  alter rin = 500
  ac lin 1 1meg 1meg
  let const.settle9[const.n] = imag(v(vinps)/v(pb9))/const.omega
  let const.settle0[const.n] = imag(v(vinps)/v(pb0))/const.omega
  destroy
  let const.n = const.n + 1
end
setplot const
let ronc_max_ns = 1e9*max(vecmax(ronc9), vecmax(ronc0))
let ronc_min_ns = 1e9*min(vecmin(ronc9), vecmin(ronc0))
let ronc_spread_ns = 1e9*max(vecmax(ronc9) - vecmin(ronc9), vecmax(ronc0) - vecmin(ronc0))
let settle_tau_ns = 1e9*max(vecmax(settle9), vecmax(settle0))
let ronc9_ns = 1e9*ronc9
let ronc0_ns = 1e9*ronc0
let settle9_ns = 1e9*settle9
print levels ronc9_ns ronc0_ns settle9_ns
echo "ronc_max_ns = $&ronc_max_ns"
echo "ronc_min_ns = $&ronc_min_ns"
echo "ronc_spread_ns = $&ronc_spread_ns"
echo "settle_tau_ns = $&settle_tau_ns"
let well_dc_err_mv = 1000*vecmax(welldev)
echo "well_dc_err_mv = $&well_dc_err_mv"
.endc

.end
