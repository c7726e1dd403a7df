* Bias start-up and VRECT detector thresholds

* VRECT waveform: five corners of a PWL, set by each run below
.param ta=100u va=2.0 tb=1 vb=2.0 tc={1+1u} vc=0 td=2 vd=0 te=3 ve=0

* supplies through their source resistance
VSUP sup 0 pwl(0 0 {ta} {va} {tb} {vb} {tc} {vc} {td} {vd} {te} {ve})
RSUP sup vrect 10
VLOG vlog 0 {vdd}
RLOG vlog vdd 10
VHREF href 0 1.2
RREF href vref 1k

* bias under test
XBIAS vrect 0 vdd vref ib1 ib2 id1 id2 ibl rdyh rdy hi bias

* consumers: diode-connected pMOS to VRECT, IB1 through an ammeter
VAM1 nb1 ib1 0
XL1 nb1 nb1 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
* IB2 feeds a consumer sized to work at the off-threshold, so that its current shows the bias alone
VAM2 nb2 ib2 0
XL2 nb2 nb2 vrect vrect sg13_hv_pmos w=40u l=2u ng=4
XL3 id1 id1 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL4 id2 id2 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL5 ibl ibl vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XCD rdy 0 cparasitic c=5f
XCH hi 0 cparasitic c=5f
XCE rdyh 0 cparasitic c=50f

.save v(vrect) v(rdy) v(hi) v(rdyh) v(vdd) i(VAM1) i(VAM2) i(VSUP) @n.xbias.xm1.nsg13_hv_nmos[ids]

.control
set num_threads=1
* a measure that fails leaves its sentinel, and the figures below check for it
set failed = 0

* slow ramp: 100 us, then VRECT held at 2.0 V
* The bias has started when IB1 has settled at half its nominal or more (10 uA from the sizing of
* XMB1 in the bias). If it has not, the time to its start is at least the time left in the run
* after the 1.6 V crossing, which is what t_start_us reports, and the later sections are not run.
let ib1_nom = 10u
let started = 1
echo "bias_start: 100 us ramp"
tran 20n 130u
let t1_cross = -1
let i1_end = -1
let t1_half = -1
let t1_rdy = -1
let i1_rdy = -1
let iq1 = 1
meas tran t1_cross when v(vrect)=1.6 rise=1
meas tran i1_end avg i(VAM1) from=120u to=130u
meas tran iq1 avg i(VSUP) from=120u to=130u
if t1_cross < 0 | iq1 > 0
  echo "Error: a measure of the 100 us ramp failed"
  set failed = 1
end
if i1_end < 0.5 * ib1_nom
  let ib1_left_ua = i1_end * 1e6
  echo "bias_start: IB1 settled at $&ib1_left_ua uA on the 100 us ramp, under half its nominal: the bias did not start"
  let started = 0
  let d1 = (130u - t1_cross) * 1e6
  let r1 = 0
  let trip1 = 0
else
  let i1_half = 0.5 * i1_end
  meas tran t1_half when i(VAM1)=i1_half rise=1
  let rdyn = v(rdy) / v(vdd)
  meas tran t1_rdy when rdyn=0.5 rise=1
  meas tran i1_rdy find i(VAM1) at=t1_rdy
  if t1_half < 0 | t1_rdy < 0
    echo "Error: a measure of the 100 us ramp failed"
    set failed = 1
  end
  let d1 = (t1_half - t1_cross) * 1e6
  let r1 = t1_rdy - t1_cross
  let trip1 = 100 * i1_rdy / i1_end
end
let ib1_ua = i1_end * 1e6
* own draw of the bias: supply current less its five outputs (3.5 x IB1)
let iq_ua = -iq1 * 1e6 - 3.5 * ib1_ua
set d1 = "$&d1"
set r1 = "$&r1"
set trip1 = "$&trip1"
set ib1_ua = "$&ib1_ua"
set iq_ua = "$&iq_ua"
set started = "$&started"

* fast ramp: 1 us, then VRECT removed at 10 us to check that RDY falls
echo "bias_start: 1 us ramp"
alterparam ta=1u
alterparam tb=10u
alterparam tc=10.1u
alterparam td=1
reset
tran 2n 14u
let t2_cross = -1
let i2_end = -1
let t2_half = -1
let t2_rdy = -1
let i2_rdy = -1
let rdy_off_v = 9
let ib1_nom = 10u
let started = $started
meas tran t2_cross when v(vrect)=1.6 rise=1
meas tran i2_end avg i(VAM1) from=8u to=10u
meas tran rdy_off_v find v(rdy) at=14u
if t2_cross < 0 | rdy_off_v > 8
  echo "Error: a measure of the 1 us ramp failed"
  set failed = 1
end
if i2_end < 0.5 * ib1_nom
  let ib1_left_ua = i2_end * 1e6
  echo "bias_start: IB1 settled at $&ib1_left_ua uA on the 1 us ramp, under half its nominal: the bias did not start"
  let started = 0
  let d2 = (10u - t2_cross) * 1e6
  let r2 = 0
  let trip2 = 0
else
  let i2_half = 0.5 * i2_end
  meas tran t2_half when i(VAM1)=i2_half rise=1
  let rdyn = v(rdy) / v(vdd)
  meas tran t2_rdy when rdyn=0.5 rise=1
  meas tran i2_rdy find i(VAM1) at=t2_rdy
  if t2_half < 0 | t2_rdy < 0
    echo "Error: a measure of the 1 us ramp failed"
    set failed = 1
  end
  let d2 = (t2_half - t2_cross) * 1e6
  let r2 = (t2_rdy - t2_cross) * 1e6
  let trip2 = 100 * i2_rdy / i2_end
end
set started = "$&started"
let i2_end_keep = i2_end
set i2_end = "$&i2_end_keep"

* start time from the 1.6 V crossing, zero if the current was already up
let d1 = $d1
if d1 < 0
  let d1 = 0
end
if d2 < 0
  let d2 = 0
end
let t_start_us = d1
if d2 > d1
  let t_start_us = d2
end
let r1 = $r1 * 1e6
if r1 < 0
  let r1 = 0
end
if r2 < 0
  let r2 = 0
end
let t_rdy_us = r1
if r2 > r1
  let t_rdy_us = r2
end

* current when RDY rises, in percent of the settled current, lower of the two ramps
let trip1 = $trip1
let i_at_rdy_pct = trip1
if trip2 < trip1
  let i_at_rdy_pct = trip2
end
let ib1_fast_ua = i2_end * 1e6
let ib1_ua = $ib1_ua
let iq_ua = $iq_ua
if $failed = 1
  let t_start_us = 1e9
end
print t_start_us d1 d2 t_rdy_us i_at_rdy_pct ib1_ua ib1_fast_ua iq_ua rdy_off_v
set t_start_us = "$&t_start_us"

* the thresholds and the off-threshold currents, only on a bias that started
if $started = 1
* thresholds: up to 2.9 V at 10 mV/us, hold, down to 0.9 V at 10 mV/us
  echo "bias_start: threshold ramps"
  alterparam ta=290u
  alterparam va=2.9
  alterparam tb=300u
  alterparam vb=2.9
  alterparam tc=500u
  alterparam vc=0.9
  alterparam td=1
  alterparam vd=0.9
  reset
  tran 20n 500u
  let t_on = -1
  let t_hi = -1
  let t_off = -1
  let t_hi_off = -1
  let rdy_top_v = -1
  let hi_top_v = -1
  let rdyn = v(rdy) / v(vdd)
  let hin = v(hi) / v(vdd)
  meas tran t_on when rdyn=0.5 rise=1
  meas tran t_hi when hin=0.5 rise=1
  meas tran t_off when rdyn=0.5 fall=1 td=300u
  meas tran t_hi_off when hin=0.5 fall=1 td=300u
  meas tran rdy_top_v min v(rdy) from=290u to=300u
  meas tran hi_top_v min v(hi) from=290u to=300u
  if t_on < 0 | t_hi < 0 | t_off < 0 | t_hi_off < 0 | rdy_top_v < 0 | hi_top_v < 0
    echo "Error: a threshold was not crossed on the ramps"
    set failed = 1
  end
  let vrect_on_v = 2.9 * t_on / 290u
  let vrect_hi_v = 2.9 * t_hi / 290u
  let vrect_off_v = 2.9 - 2.0 * (t_off - 300u) / 200u
  let vrect_hi_off_v = 2.9 - 2.0 * (t_hi_off - 300u) / 200u
* check that both flags hold at the top of the range
  let top_ok = (rdy_top_v gt 0.9 * v(vdd)[0]) & (hi_top_v gt 0.9 * v(vdd)[0])
  if top_ok = 0
    echo "Error: RDY or HI was not high at 2.9 V"
    set failed = 1
  end
  if $failed = 1
    let vrect_on_v = 0
    let vrect_off_v = 0
    let vrect_hi_v = 0
  end
  print vrect_on_v vrect_off_v vrect_hi_v vrect_hi_off_v rdy_top_v hi_top_v
  set vrect_off_v = "$&vrect_off_v"

* hold VRECT 50 mV over the off-threshold, then 50 mV under it
* RDY must stay high on the first step and fall on the second, where the currents are measured
  echo "bias_start: VRECT 50 mV either side of the off-threshold"
  let vabove = $vrect_off_v + 0.05
  let vlow = $vrect_off_v - 0.05
  if vlow < 0.5
    let vlow = 0.5
  end
  set vabove = "$&vabove"
  set vlow = "$&vlow"
  alterparam ta=1u
  alterparam va=2.0
  alterparam tb=10u
  alterparam vb=2.0
  alterparam tc=12u
  alterparam vc=$vabove
  alterparam td=30u
  alterparam vd=$vabove
  alterparam te=31u
  alterparam ve=$vlow
  reset
  tran 10n 50u
  let icore = @n.xbias.xm1.nsg13_hv_nmos[ids]
  let i3_high = -1
  let i3_low = -1
  let i3b_high = -1
  let i3b_low = -1
  let ic3_high = -1
  let ic3_low = -1
  let rdy_above_v = -1
  let rdy_below_v = 9
  meas tran i3_high avg i(VAM2) from=8u to=10u
  meas tran i3_low avg i(VAM2) from=45u to=50u
  meas tran i3b_high avg i(VAM1) from=8u to=10u
  meas tran i3b_low avg i(VAM1) from=45u to=50u
  meas tran ic3_high avg icore from=8u to=10u
  meas tran ic3_low avg icore from=45u to=50u
  meas tran rdy_above_v min v(rdy) from=12u to=30u
  meas tran rdy_below_v max v(rdy) from=40u to=50u
  if i3_high <= 0 | i3_low <= 0 | i3b_high <= 0 | i3b_low < 0 | ic3_high <= 0 | ic3_low <= 0
    echo "Error: the bias currents were not measured around the off-threshold"
    set failed = 1
  end
  if rdy_above_v < 0.9 * v(vdd)[0] | rdy_below_v > 0.1 * v(vdd)[0]
    echo "Error: RDY did not hold above the off-threshold or did not fall under it"
    set failed = 1
  end
  let vrect_low_v = $vlow
* output into a consumer that works there, the core alone, and the comparator-like consumer on IB1
  let ib_low_pct = 100 * i3_low / i3_high
  let icore_low_pct = 100 * ic3_low / ic3_high
  let ib1_low_pct = 100 * i3b_low / i3b_high
  if $failed = 1
    let ib_low_pct = 0
    let icore_low_pct = 0
  end
else
  echo "bias_start: thresholds and off-threshold currents not measured, since the bias did not start"
end
let t_start_us = $t_start_us
if $failed = 1
  let t_start_us = 1e9
end
if $started = 1
  print vrect_low_v ib_low_pct icore_low_pct ib1_low_pct rdy_above_v rdy_below_v t_start_us
else
  print t_start_us
end
.endc

.end
