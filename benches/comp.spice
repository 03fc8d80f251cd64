ciel-probe comparator: decision time after a full-scale decision, and input-referred noise

.options sparse

* Supplies and bias current
VDDS VDDSRC 0 {vdd}
RDDS VDDSRC vsup 1
VREFS VREFSRC 0 {vref}
RREFS VREFSRC refv 10
IBS IBIAS 0 7u
RBS IBIAS 0 1meg
* Measurement helpers
RH1 VDDSRC HALF 1meg
RH2 HALF 0 1meg

XBIAS IBIAS refv VCMT IB vsup vsup vsup 0 bias
XDUT INP INN CLK OUTP OUTN IB vsup 0 comparator

* Top-plate drive
* VD is the differential top-plate voltage. It changes 0.5 ns after CLK falls, as the logic sets the
* bottom plates. The 1 kohm stands for the drivers seen through the array. The dc value of 0 is the
* operating point of .ac and .noise.
VD VDIFF 0 dc 0 ac 1 pwl(0 -0.9 126n -0.9 127n 1.2m 251n 1.2m 252n 0.9 376n 0.9 377n -1.2m)
BP DRVP 0 v = v(VCMT) + 0.5*v(VDIFF)
BN DRVN 0 v = v(VCMT) - 0.5*v(VDIFF)
RSP DRVP INP 1k
RSN DRVN INN 1k
CTP INP 0 1.2p
CTN INN 0 1.2p

* Clock from a kit inverter
VCK CKIN 0 dc {vdd} pulse({vdd} 0 62.5n 1n 1n 61.5n 125n)
XCKP CLK CKIN vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN CLK CKIN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Logic input load
COP OUTP 0 5f
CON OUTN 0 5f

* Poly noise check
* The extracted netlist renames the loads, so a pair of the same poly resistors in the bench shows
* that the model makes noise in .noise.
VPN POLYIN 0 dc 0 ac 1
XRPA POLYIN POLYMID 0 sky130_fd_pr__res_high_po w=0.69 l=49.8
XRPB POLYMID 0 0 sky130_fd_pr__res_high_po w=0.69 l=49.8

* Latch noise probes
* The model bench reads this section and the latch estimate below. The current sources are idle except
* in the capacitance run.
BTK KELVIN 0 v = temper + 273.15
IXP 0 xdut.xp dc 0 ac 0
IXN 0 xdut.xn dc 0 ac 0

.control
set num_threads=1

* Decisions
* The latch integrates for 60 to 190 ps, so the step is held to 10 ps: at 50 ps its estimate came out
* 7% low at ff_hot and 125 C.
tran 0.05n 520n 0 0.01n
let pdiff = v(xdut.ap) - v(xdut.an)
meas tran tclk1 when v(clk)=v(half) rise=2
meas tran tclk2 when v(clk)=v(half) rise=4
meas tran start1 find v(outp) at=180n
meas tran peak1 max v(outp) from=180n to=250n
meas tran start2 find v(outn) at=430n
meas tran peak2 max v(outn) from=430n to=500n
meas tran high1 find v(outp) at=310n
meas tran low1 find v(outn) at=310n
meas tran high2 find v(outn) at=515n
meas tran low2 find v(outp) at=515n
meas tran preamp1 find pdiff when v(clk)=v(half) rise=2
meas tran preamp2 find pdiff when v(clk)=v(half) rise=4
meas tran supply_static find i(vdds) at=180n
meas tran supply_cycle integ i(vdds) from=180n to=251n
meas tran vref_current find i(vrefs) at=120n
meas tran ibias_node find v(ibias) at=120n
let rail = v(vddsrc)[0]
let held = (high1 gt 0.9*rail) and (high2 gt 0.9*rail) and (low1 lt 0.1*rail) and (low2 lt 0.1*rail)

* A crossing is measured only where the output starts low and rises past half the rail, so that a
* decision that never comes prints 1000 rather than voiding the run on a failed measure.
let decided = (start1 lt 0.5*rail) and (peak1 gt 0.5*rail) and (start2 lt 0.5*rail) and (peak2 gt 0.5*rail)
set decided = $&decided
let delay = 0
if $decided
  meas tran tout1 when v(outp)=v(half) rise=1 td=180n
  meas tran tout2 when v(outn)=v(half) rise=1 td=430n
  let delay = max(tout1 - tclk1, tout2 - tclk2)
end
let bias_ua = 1e6*(7u + ibias_node/1meg)
let preamp_ua = -1e6*supply_static - bias_ua
let latch_clock_ua = -1e6*(supply_cycle - 71n*supply_static)*10*500k
let divider_ua = -1e6*vref_current
set held = $&held
set delay = $&delay
set preamp1 = $&preamp1
set preamp2 = $&preamp2
print preamp_ua latch_clock_ua bias_ua divider_ua

* Latch estimate
* The latch has no operating point worth reading (its pair is in triode with CLK high and its tail is off
* with CLK low), so its noise is the integration-phase estimate 4kT gamma / ((gm/Id) Cx Vx), taken from
* the two small decisions. Integration ends when the cross-coupled pair starts to conduct, which we take
* as DP and DN's common mode rising 2% of the rail above its low point. The search starts once CLKB has
* fallen through half the rail, because the clock edge first lifts DP and DN a little. Vx is the rise of
* XP and XN's common mode up to then. gm/Id is the rise of XP - XN over Vx and over the latch input at the
* clock edge, so kickback during integration counts against it, and the difference of the two decisions
* cancels any offset. Cx is XP's and XN's capacitance with CLK low, from a 10 MHz current. gamma stays
* 1.5, and the first estimate's typed gm/Id = 5, Cx = 20 fF and Vx = 0.5 V are printed beside it.
let kelvin = v(kelvin)[0]
let rail = v(vddsrc)[0]
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let xdiff = v(xdut.xp) - v(xdut.xn)
let dcm = (v(xdut.dp) + v(xdut.dn))/2
meas tran xfloor1 min xcm from=187.5n to=190n
meas tran dfloor1 min dcm from=187.5n to=190n
meas tran xfloor2 min xcm from=437.5n to=440n
meas tran dfloor2 min dcm from=437.5n to=440n
let dlevel1 = dfloor1 + 0.02*rail
let dlevel2 = dfloor2 + 0.02*rail
set dlevel1 = $&dlevel1
set dlevel2 = $&dlevel2
meas tran tclkb1 when v(xdut.clkb)=v(half) fall=1 td=187.5n
meas tran tclkb2 when v(xdut.clkb)=v(half) fall=1 td=437.5n
set tclkb1 = $&tclkb1
set tclkb2 = $&tclkb2
meas tran tend1 when dcm=$dlevel1 rise=1 td=$tclkb1
meas tran tend2 when dcm=$dlevel2 rise=1 td=$tclkb2
set tend1 = $&tend1
set tend2 = $&tend2
meas tran xend1 find xcm at=$tend1
meas tran xend2 find xcm at=$tend2
meas tran xdend1 find xdiff at=$tend1
meas tran xdend2 find xdiff at=$tend2
let latch_vx_v = (xend1 - xfloor1 + xend2 - xfloor2)/2
let latch_gm_id = (xdend1 - xdend2)/(latch_vx_v*($preamp1 - $preamp2))
print latch_gm_id latch_vx_v
set latch_vx_v = $&latch_vx_v
set latch_gm_id = $&latch_gm_id
set kelvin = $&kelvin
alter vd acmag = 0
alter ixp acmag = 1
ac lin 1 10meg 10meg
let cxp = imag(1/v(xdut.xp))/(2*pi*10meg)
set cxp = $&cxp
alter ixp acmag = 0
alter ixn acmag = 1
ac lin 1 10meg 10meg
let cxn = imag(1/v(xdut.xn))/(2*pi*10meg)
set cxn = $&cxn
alter ixn acmag = 0
alter vd acmag = 1
let latch_cx_ff = 1e15*($cxp + $cxn)/2
let latch_valid = ($latch_gm_id gt 0) and ($latch_vx_v gt 0) and (latch_cx_ff gt 0)
set latch_valid = $&latch_valid
let latch_input_uv = 0
if $latch_valid
  let latch_input_uv = 1e6*sqrt(4*1.380649e-23*$kelvin*1.5/($latch_gm_id*latch_cx_ff*1e-15*$latch_vx_v))
end
let latch_typed_uv = 1e6*sqrt(4*1.380649e-23*$kelvin*1.5/(5*20f*0.5))
set latch_input_uv = $&latch_input_uv
set latch_typed_uv = $&latch_typed_uv
print latch_cx_ff latch_input_uv latch_typed_uv

* Preamplifier gain and bandwidth, CLK low
ac dec 20 100k 10g
let pgain = mag(v(xdut.ap) - v(xdut.an))
meas ac gain find pgain at=100k
let g3db = gain/sqrt(2)
meas ac f3db when pgain=g3db fall=1
let bandwidth_mhz = f3db/1e6
let memory_mv = 1e3*max(abs($preamp1/gain - 1.2m), abs($preamp2/gain + 1.2m))
set gain = $&gain
print bandwidth_mhz memory_mv

* Noise estimate
* ngspice has no periodic noise analysis and its devices are silent in transient, so noise_mv is an
* estimate from .noise with CLK low. The preamplifier's output noise is integrated over its whole band and
* referred to the input by its DC gain. The latch integrates for well under 1 ns, whose window (over
* 1 GHz) is far wider than the preamplifier's pole, so the pole sets the bandwidth. The latch estimate
* above is referred to the input by the same gain.
noise v(polymid) VPN dec 10 1k 1meg 1
let poly_noise = onoise_total
set poly_noise = $&poly_noise
noise v(xdut.ap,xdut.an) VD dec 20 1k 20g 1
let preamp_noise_mv = 1e3*onoise_total/$gain
let latch_noise_mv = 1e-3*$latch_input_uv/$gain
let latch_typed_mv = 1e-3*$latch_typed_uv/$gain
print preamp_noise_mv latch_noise_mv latch_typed_mv

* Figures
if $decided and $held
  let delay_ns = 1e9*$delay
else
  echo "a decision did not come, or the outputs did not hold it while CLK was low"
  let delay_ns = 1000
end
print delay_ns
if $poly_noise le 0
  echo "poly resistors made no noise in .noise, so noise_mv is withheld"
else
  if $latch_valid
    let noise_mv = sqrt(preamp_noise_mv^2 + latch_noise_mv^2)
    print noise_mv
  else
    echo "the latch's integration phase gave no positive gm/Id, Vx or Cx, so noise_mv is withheld"
  end
end
.endc

.end
