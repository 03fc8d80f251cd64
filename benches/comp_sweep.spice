ciel-probe comparator: decision time against input, each after a full-scale decision of the other sign

.options sparse
.param amp = 1.2m

* Supplies and bias current
VDDS VDDSRC 0 {vdd}
RDDS VDDSRC vsup 1
VREFS VREFSRC 0 {vref}
RREFS VREFSRC refv 10
IBS IBIAS 0 7u
RBS IBIAS 0 1meg
RH1 VDDSRC HALF 1meg
RH2 HALF 0 1meg

XBIAS IBIAS refv VCMT IB vsup vsup vsup 0 bias
XDUT INP INN CLK OUTP OUTN IB vsup 0 comparator

* Top-plate drive, as in the comp bench: -0.9 V, then +amp
VD VDIFF 0 pwl(0 -0.9 126n -0.9 127n {amp})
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

COP OUTP 0 5f
CON OUTN 0 5f

.control
set num_threads=1

* input in mV; a decision that does not come within the clock's high phase prints 1000
let inputs = vector(11)
let inputs[0] = 0.01
let inputs[1] = 0.03
let inputs[2] = 0.1
let inputs[3] = 0.3
let inputs[4] = 1.2
let inputs[5] = 3
let inputs[6] = 10
let inputs[7] = 30
let inputs[8] = 100
let inputs[9] = 300
let inputs[10] = 900
let times = vector(11)
let n = 0
while n < 11
  let amp = const.inputs[const.n]*1e-3
  alterparam amp = $&amp
  reset
  tran 0.05n 260n
  meas tran tclk when v(clk)=v(half) rise=2
  meas tran start find v(outp) at=180n
  meas tran peak max v(outp) from=180n to=250n
  let rail = v(vddsrc)[0]
  let decided = (start lt 0.5*rail) and (peak gt 0.5*rail)
  set decided = $&decided
  if $decided
    meas tran tout when v(outp)=v(half) rise=1 td=180n
    let const.times[const.n] = 1e9*(tout - tclk)
  else
    let const.times[const.n] = 1000
  end
  destroy
  let n = const.n + 1
end
let input_mv = inputs
let decision_ns = times
print input_mv decision_ns
.endc

.end
