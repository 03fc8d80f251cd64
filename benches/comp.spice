ciel-probe comparator: decision time after a full-scale decision, and input-referred noise

.options sparse

* Supplies and bias current
VDDS VDDSRC 0 {vdd}
RDDS VDDSRC vsup 1
VREFS VREFSRC 0 {vref}
RREFS VREFSRC refv 10
IBS IBIAS 0 10u
RBS IBIAS 0 1meg
* Measurement helpers
RH1 VDDSRC HALF 1meg
RH2 HALF 0 1meg
BTK KELVIN 0 v = temper + 273.15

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

.control
set num_threads=1

* Decisions
tran 0.05n 520n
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
let bias_ua = 1e6*(10u + ibias_node/1meg)
let preamp_ua = -1e6*supply_static - bias_ua
let latch_clock_ua = -1e6*(supply_cycle - 71n*supply_static)*10*500k
let divider_ua = -1e6*vref_current
let kelvin = v(kelvin)[0]
set held = $&held
set delay = $&delay
set preamp1 = $&preamp1
set preamp2 = $&preamp2
set kelvin = $&kelvin
print preamp_ua latch_clock_ua bias_ua divider_ua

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
* 1 GHz) is far wider than the preamplifier's pole, so the pole sets the bandwidth.
* The latch has no operating point to analyse (with CLK high it settles with its pair in triode), so its
* own input noise is the integration-phase charge estimate 4kT gamma / ((gm/Id) Cx Vx), with gamma = 1.5,
* gm/Id = 5, Cx = 20 fF and Vx = 0.5 V taken low, and it is referred to the input by the same gain.
noise v(polymid) VPN dec 10 1k 1meg 1
let poly_noise = onoise_total
set poly_noise = $&poly_noise
noise v(xdut.ap,xdut.an) VD dec 20 1k 20g 1
let preamp_noise_mv = 1e3*onoise_total/$gain
let latch_noise_mv = 1e3*sqrt(4*1.380649e-23*$kelvin*1.5/(5*20f*0.5))/$gain
print preamp_noise_mv latch_noise_mv

* Figures
if $decided and $held
  let delay_ns = 1e9*$delay
else
  echo "a decision did not come, or the outputs did not hold it while CLK was low"
  let delay_ns = 1000
end
print delay_ns
if $poly_noise gt 0
  let noise_mv = sqrt(preamp_noise_mv^2 + latch_noise_mv^2)
  print noise_mv
else
  echo "poly resistors made no noise in .noise, so noise_mv is withheld"
end
.endc

.end
