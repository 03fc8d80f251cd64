cdac charge-sharing weights, array alone

* sources
VREFS refv 0 {vref}
VCM vcm 0 0.5

* DC level of the floating nodes
* 1 Gohm sets TOPx and LSBx to 0.5 V at the operating point. It decays a step by about 3e-5
* in the 40 ns that each element takes, and averaging the up and down steps cancels most of it.
RDCTOPP topp vcm 1g
RDCTOPN topn vcm 1g
RDCLSBP lsbp vcm 1g
RDCLSBN lsbn vcm 1g

* array
XDAC topp topn lsbp lsbn pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pt ph pr5_0 pr5_1 pr5_2 pr5_3 pr5_4
+ pr6_0 pr6_1 pr6_2 pr6_3 pr6_4 pr7_0 pr7_1 pr7_2 pr7_3 pr7_4 pr8_0 pr8_1 pr8_2 pr8_3 pr8_4 pr9_0
+ pr9_1 pr9_2 pr9_3 pr9_4 pr9_5 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nt nh nr5_0 nr5_1 nr5_2
+ nr5_3 nr5_4 nr6_0 nr6_1 nr6_2 nr6_3 nr6_4 nr7_0 nr7_1 nr7_2 nr7_3 nr7_4 nr8_0 nr8_1 nr8_2 nr8_3
+ nr8_4 nr9_0 nr9_1 nr9_2 nr9_3 nr9_4 nr9_5 0 cdac

* one 0 -> VREF -> 0 step an element, P side then N side, 40 ns apart
VPB0 pb0s 0 PULSE(0 {vref} 50n 1n 1n 19n 10u)
RPB0 pb0s pb0 50
VPB1 pb1s 0 PULSE(0 {vref} 90n 1n 1n 19n 10u)
RPB1 pb1s pb1 50
VPB2 pb2s 0 PULSE(0 {vref} 130n 1n 1n 19n 10u)
RPB2 pb2s pb2 50
VPB3 pb3s 0 PULSE(0 {vref} 170n 1n 1n 19n 10u)
RPB3 pb3s pb3 50
VPB4 pb4s 0 PULSE(0 {vref} 210n 1n 1n 19n 10u)
RPB4 pb4s pb4 50
VPB5 pb5s 0 PULSE(0 {vref} 250n 1n 1n 19n 10u)
RPB5 pb5s pb5 50
VPB6 pb6s 0 PULSE(0 {vref} 290n 1n 1n 19n 10u)
RPB6 pb6s pb6 50
VPB7 pb7s 0 PULSE(0 {vref} 330n 1n 1n 19n 10u)
RPB7 pb7s pb7 50
VPB8 pb8s 0 PULSE(0 {vref} 370n 1n 1n 19n 10u)
RPB8 pb8s pb8 50
VPB9 pb9s 0 PULSE(0 {vref} 410n 1n 1n 19n 10u)
RPB9 pb9s pb9 50
VPT pts 0 PULSE(0 {vref} 450n 1n 1n 19n 10u)
RPT pts pt 50
VPH phs 0 PULSE(0 {vref} 490n 1n 1n 19n 10u)
RPH phs ph 50
VPR5_0 pr5_0s 0 PULSE(0 {vref} 530n 1n 1n 19n 10u)
RPR5_0 pr5_0s pr5_0 50
VPR5_1 pr5_1s 0 PULSE(0 {vref} 570n 1n 1n 19n 10u)
RPR5_1 pr5_1s pr5_1 50
VPR5_2 pr5_2s 0 PULSE(0 {vref} 610n 1n 1n 19n 10u)
RPR5_2 pr5_2s pr5_2 50
VPR5_3 pr5_3s 0 PULSE(0 {vref} 650n 1n 1n 19n 10u)
RPR5_3 pr5_3s pr5_3 50
VPR5_4 pr5_4s 0 PULSE(0 {vref} 690n 1n 1n 19n 10u)
RPR5_4 pr5_4s pr5_4 50
VPR6_0 pr6_0s 0 PULSE(0 {vref} 730n 1n 1n 19n 10u)
RPR6_0 pr6_0s pr6_0 50
VPR6_1 pr6_1s 0 PULSE(0 {vref} 770n 1n 1n 19n 10u)
RPR6_1 pr6_1s pr6_1 50
VPR6_2 pr6_2s 0 PULSE(0 {vref} 810n 1n 1n 19n 10u)
RPR6_2 pr6_2s pr6_2 50
VPR6_3 pr6_3s 0 PULSE(0 {vref} 850n 1n 1n 19n 10u)
RPR6_3 pr6_3s pr6_3 50
VPR6_4 pr6_4s 0 PULSE(0 {vref} 890n 1n 1n 19n 10u)
RPR6_4 pr6_4s pr6_4 50
VPR7_0 pr7_0s 0 PULSE(0 {vref} 930n 1n 1n 19n 10u)
RPR7_0 pr7_0s pr7_0 50
VPR7_1 pr7_1s 0 PULSE(0 {vref} 970n 1n 1n 19n 10u)
RPR7_1 pr7_1s pr7_1 50
VPR7_2 pr7_2s 0 PULSE(0 {vref} 1010n 1n 1n 19n 10u)
RPR7_2 pr7_2s pr7_2 50
VPR7_3 pr7_3s 0 PULSE(0 {vref} 1050n 1n 1n 19n 10u)
RPR7_3 pr7_3s pr7_3 50
VPR7_4 pr7_4s 0 PULSE(0 {vref} 1090n 1n 1n 19n 10u)
RPR7_4 pr7_4s pr7_4 50
VPR8_0 pr8_0s 0 PULSE(0 {vref} 1130n 1n 1n 19n 10u)
RPR8_0 pr8_0s pr8_0 50
VPR8_1 pr8_1s 0 PULSE(0 {vref} 1170n 1n 1n 19n 10u)
RPR8_1 pr8_1s pr8_1 50
VPR8_2 pr8_2s 0 PULSE(0 {vref} 1210n 1n 1n 19n 10u)
RPR8_2 pr8_2s pr8_2 50
VPR8_3 pr8_3s 0 PULSE(0 {vref} 1250n 1n 1n 19n 10u)
RPR8_3 pr8_3s pr8_3 50
VPR8_4 pr8_4s 0 PULSE(0 {vref} 1290n 1n 1n 19n 10u)
RPR8_4 pr8_4s pr8_4 50
VPR9_0 pr9_0s 0 PULSE(0 {vref} 1330n 1n 1n 19n 10u)
RPR9_0 pr9_0s pr9_0 50
VPR9_1 pr9_1s 0 PULSE(0 {vref} 1370n 1n 1n 19n 10u)
RPR9_1 pr9_1s pr9_1 50
VPR9_2 pr9_2s 0 PULSE(0 {vref} 1410n 1n 1n 19n 10u)
RPR9_2 pr9_2s pr9_2 50
VPR9_3 pr9_3s 0 PULSE(0 {vref} 1450n 1n 1n 19n 10u)
RPR9_3 pr9_3s pr9_3 50
VPR9_4 pr9_4s 0 PULSE(0 {vref} 1490n 1n 1n 19n 10u)
RPR9_4 pr9_4s pr9_4 50
VPR9_5 pr9_5s 0 PULSE(0 {vref} 1530n 1n 1n 19n 10u)
RPR9_5 pr9_5s pr9_5 50
VNB0 nb0s 0 PULSE(0 {vref} 1570n 1n 1n 19n 10u)
RNB0 nb0s nb0 50
VNB1 nb1s 0 PULSE(0 {vref} 1610n 1n 1n 19n 10u)
RNB1 nb1s nb1 50
VNB2 nb2s 0 PULSE(0 {vref} 1650n 1n 1n 19n 10u)
RNB2 nb2s nb2 50
VNB3 nb3s 0 PULSE(0 {vref} 1690n 1n 1n 19n 10u)
RNB3 nb3s nb3 50
VNB4 nb4s 0 PULSE(0 {vref} 1730n 1n 1n 19n 10u)
RNB4 nb4s nb4 50
VNB5 nb5s 0 PULSE(0 {vref} 1770n 1n 1n 19n 10u)
RNB5 nb5s nb5 50
VNB6 nb6s 0 PULSE(0 {vref} 1810n 1n 1n 19n 10u)
RNB6 nb6s nb6 50
VNB7 nb7s 0 PULSE(0 {vref} 1850n 1n 1n 19n 10u)
RNB7 nb7s nb7 50
VNB8 nb8s 0 PULSE(0 {vref} 1890n 1n 1n 19n 10u)
RNB8 nb8s nb8 50
VNB9 nb9s 0 PULSE(0 {vref} 1930n 1n 1n 19n 10u)
RNB9 nb9s nb9 50
VNT nts 0 PULSE(0 {vref} 1970n 1n 1n 19n 10u)
RNT nts nt 50
VNH nhs 0 PULSE(0 {vref} 2010n 1n 1n 19n 10u)
RNH nhs nh 50
VNR5_0 nr5_0s 0 PULSE(0 {vref} 2050n 1n 1n 19n 10u)
RNR5_0 nr5_0s nr5_0 50
VNR5_1 nr5_1s 0 PULSE(0 {vref} 2090n 1n 1n 19n 10u)
RNR5_1 nr5_1s nr5_1 50
VNR5_2 nr5_2s 0 PULSE(0 {vref} 2130n 1n 1n 19n 10u)
RNR5_2 nr5_2s nr5_2 50
VNR5_3 nr5_3s 0 PULSE(0 {vref} 2170n 1n 1n 19n 10u)
RNR5_3 nr5_3s nr5_3 50
VNR5_4 nr5_4s 0 PULSE(0 {vref} 2210n 1n 1n 19n 10u)
RNR5_4 nr5_4s nr5_4 50
VNR6_0 nr6_0s 0 PULSE(0 {vref} 2250n 1n 1n 19n 10u)
RNR6_0 nr6_0s nr6_0 50
VNR6_1 nr6_1s 0 PULSE(0 {vref} 2290n 1n 1n 19n 10u)
RNR6_1 nr6_1s nr6_1 50
VNR6_2 nr6_2s 0 PULSE(0 {vref} 2330n 1n 1n 19n 10u)
RNR6_2 nr6_2s nr6_2 50
VNR6_3 nr6_3s 0 PULSE(0 {vref} 2370n 1n 1n 19n 10u)
RNR6_3 nr6_3s nr6_3 50
VNR6_4 nr6_4s 0 PULSE(0 {vref} 2410n 1n 1n 19n 10u)
RNR6_4 nr6_4s nr6_4 50
VNR7_0 nr7_0s 0 PULSE(0 {vref} 2450n 1n 1n 19n 10u)
RNR7_0 nr7_0s nr7_0 50
VNR7_1 nr7_1s 0 PULSE(0 {vref} 2490n 1n 1n 19n 10u)
RNR7_1 nr7_1s nr7_1 50
VNR7_2 nr7_2s 0 PULSE(0 {vref} 2530n 1n 1n 19n 10u)
RNR7_2 nr7_2s nr7_2 50
VNR7_3 nr7_3s 0 PULSE(0 {vref} 2570n 1n 1n 19n 10u)
RNR7_3 nr7_3s nr7_3 50
VNR7_4 nr7_4s 0 PULSE(0 {vref} 2610n 1n 1n 19n 10u)
RNR7_4 nr7_4s nr7_4 50
VNR8_0 nr8_0s 0 PULSE(0 {vref} 2650n 1n 1n 19n 10u)
RNR8_0 nr8_0s nr8_0 50
VNR8_1 nr8_1s 0 PULSE(0 {vref} 2690n 1n 1n 19n 10u)
RNR8_1 nr8_1s nr8_1 50
VNR8_2 nr8_2s 0 PULSE(0 {vref} 2730n 1n 1n 19n 10u)
RNR8_2 nr8_2s nr8_2 50
VNR8_3 nr8_3s 0 PULSE(0 {vref} 2770n 1n 1n 19n 10u)
RNR8_3 nr8_3s nr8_3 50
VNR8_4 nr8_4s 0 PULSE(0 {vref} 2810n 1n 1n 19n 10u)
RNR8_4 nr8_4s nr8_4 50
VNR9_0 nr9_0s 0 PULSE(0 {vref} 2850n 1n 1n 19n 10u)
RNR9_0 nr9_0s nr9_0 50
VNR9_1 nr9_1s 0 PULSE(0 {vref} 2890n 1n 1n 19n 10u)
RNR9_1 nr9_1s nr9_1 50
VNR9_2 nr9_2s 0 PULSE(0 {vref} 2930n 1n 1n 19n 10u)
RNR9_2 nr9_2s nr9_2 50
VNR9_3 nr9_3s 0 PULSE(0 {vref} 2970n 1n 1n 19n 10u)
RNR9_3 nr9_3s nr9_3 50
VNR9_4 nr9_4s 0 PULSE(0 {vref} 3010n 1n 1n 19n 10u)
RNR9_4 nr9_4s nr9_4 50
VNR9_5 nr9_5s 0 PULSE(0 {vref} 3050n 1n 1n 19n 10u)
RNR9_5 nr9_5s nr9_5 50

* The floating top plates drift by tens of microvolts at the default reltol, a large part of
* a 1 mV unit step, so the tolerances are tight.
.option reltol=1e-6 vntol=1e-9


.control
set num_threads=1
save topp topn refv
tran 0.2n 3100n 0 1n

* weights in element index order, P side 0..37 then N side
* A failed measure would keep the last value, so each starts from 1e30 and spoils e_pct instead.
let vr = v(refv)[0]
let dtop = v(topp) - v(topn)
let w = vector(76)
let i = 0
while i < 76
  let ta = 50n + 40n*i - 2n
  let tb = ta + 20n
  let tc = ta + 40n
  let da = 1e30
  let db = 1e30
  let dc = 1e30
  meas tran da find dtop at=$&ta
  meas tran db find dtop at=$&tb
  meas tran dc find dtop at=$&tc
  let w[i] = (2*db - da - dc)/(2*vr)
  let i = i + 1
end
let wp = w[0,37]
let wn = -1*w[38,75]

* sums per side
let lsb_p = wp[0] + wp[1] + wp[2] + wp[3] + wp[4] + wp[10]
let lsb_n = wn[0] + wn[1] + wn[2] + wn[3] + wn[4] + wn[10]
let msb_p = wp[5] + wp[6] + wp[7] + wp[8] + wp[9]
let msb_n = wn[5] + wn[6] + wn[7] + wn[8] + wn[9]
let full_p = lsb_p + msb_p
let full_n = lsb_n + msb_n
let u_p = lsb_p/32
let u_n = lsb_n/32
let e_p_pct = 100*(32*(lsb_p/32)/(msb_p/31) - 1)
let e_n_pct = 100*(32*(lsb_n/32)/(msb_n/31) - 1)
let e_pct = 100*(32*((lsb_p + lsb_n)/64)/((msb_p + msb_n)/62) - 1)
let lsb_v = (full_p + full_n)/1024
echo "e_pct = $&e_pct"
echo "e_p_pct = $&e_p_pct"
echo "e_n_pct = $&e_n_pct"

* untrimmed error of each MSB, and the trim it needs once the lower MSBs are trimmed exactly
let lower_p = lsb_p
let lower_n = lsb_n
let err_p5 = (wp[5] - lower_p)/lsb_v
let err_n5 = (wn[5] - lower_n)/lsb_v
let need_p5 = (1*lsb_p - wp[5])/u_p
let need_n5 = (1*lsb_n - wn[5])/u_n
echo "err_p5_lsb = $&err_p5"
echo "err_n5_lsb = $&err_n5"
echo "needed_trim_p5_u = $&need_p5"
echo "needed_trim_n5_u = $&need_n5"
let lower_p = lower_p + wp[5]
let lower_n = lower_n + wn[5]
let err_p6 = (wp[6] - lower_p)/lsb_v
let err_n6 = (wn[6] - lower_n)/lsb_v
let need_p6 = (2*lsb_p - wp[6])/u_p
let need_n6 = (2*lsb_n - wn[6])/u_n
echo "err_p6_lsb = $&err_p6"
echo "err_n6_lsb = $&err_n6"
echo "needed_trim_p6_u = $&need_p6"
echo "needed_trim_n6_u = $&need_n6"
let lower_p = lower_p + wp[6]
let lower_n = lower_n + wn[6]
let err_p7 = (wp[7] - lower_p)/lsb_v
let err_n7 = (wn[7] - lower_n)/lsb_v
let need_p7 = (4*lsb_p - wp[7])/u_p
let need_n7 = (4*lsb_n - wn[7])/u_n
echo "err_p7_lsb = $&err_p7"
echo "err_n7_lsb = $&err_n7"
echo "needed_trim_p7_u = $&need_p7"
echo "needed_trim_n7_u = $&need_n7"
let lower_p = lower_p + wp[7]
let lower_n = lower_n + wn[7]
let err_p8 = (wp[8] - lower_p)/lsb_v
let err_n8 = (wn[8] - lower_n)/lsb_v
let need_p8 = (8*lsb_p - wp[8])/u_p
let need_n8 = (8*lsb_n - wn[8])/u_n
echo "err_p8_lsb = $&err_p8"
echo "err_n8_lsb = $&err_n8"
echo "needed_trim_p8_u = $&need_p8"
echo "needed_trim_n8_u = $&need_n8"
let lower_p = lower_p + wp[8]
let lower_n = lower_n + wn[8]
let err_p9 = (wp[9] - lower_p)/lsb_v
let err_n9 = (wn[9] - lower_n)/lsb_v
let need_p9 = (16*lsb_p - wp[9])/u_p
let need_n9 = (16*lsb_n - wn[9])/u_n
echo "err_p9_lsb = $&err_p9"
echo "err_n9_lsb = $&err_n9"
echo "needed_trim_p9_u = $&need_p9"
echo "needed_trim_n9_u = $&need_n9"

* test half unit and trims against their nominal weight in u
let h_p_u = wp[11]/u_p
let h_n_u = wn[11]/u_n
echo "h_p_u = $&h_p_u"
echo "h_n_u = $&h_n_u"

* trims 12..31 are MSBs 5 to 8 (five bits each), 32..37 are MSB 9 (six bits)
let dev = 0
let j = 12
while j < 38
  if j < 32
    let nominal = 0.5*2^((j - 12) % 5)
  else
    let nominal = 0.5*2^(j - 32)
  end
  let dp = abs(wp[j]/u_p/nominal - 1)
  let dn = abs(wn[j]/u_n/nominal - 1)
  if dp > dev
    let dev = dp
  end
  if dn > dev
    let dev = dn
  end
  let j = j + 1
end
let trim_dev_pct = 100*dev
echo "trim_dev_pct = $&trim_dev_pct"
let top_lsb_mv = 1000*lsb_v*vr
echo "top_lsb_mv = $&top_lsb_mv"
.endc

.end
