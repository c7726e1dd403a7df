* Bias start-up on a slow and a fast VRECT ramp

.param tramp=100u toff=1

* supplies through their source resistance
VSUP sup 0 pwl(0 0 {tramp} 2.0 {toff} 2.0 {toff+1u} 0)
RSUP sup vrect 10
VLOG vlog 0 {vdd}
RLOG vlog vdd 10

* bias under test
XBIAS vrect 0 vdd ib1 ib2 id1 id2 ibl rdy bias

* consumers: diode-connected pMOS to VRECT, IB1 through an ammeter
VAM1 nb1 ib1 0
XL1 nb1 nb1 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL2 ib2 ib2 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL3 id1 id1 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL4 id2 id2 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL5 ibl ibl vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XCR rdy 0 cparasitic c=5f

.save v(vrect) v(rdy) i(VAM1) i(VSUP)

.control
set num_threads=1

* slow ramp: 100 us, then VRECT held at 2.0 V
tran 20n 130u
meas tran t1_cross when v(vrect)=1.6 rise=1
meas tran i1_end avg i(VAM1) from=120u to=130u
let i1_half = 0.5 * i1_end
meas tran t1_half when i(VAM1)=i1_half rise=1
meas tran t1_rdy when v(rdy)=0.5 rise=1
meas tran i1_rdy find i(VAM1) at=t1_rdy
meas tran iq1 avg i(VSUP) from=120u to=130u
let d1 = (t1_half - t1_cross) * 1e6
let r1 = t1_rdy - t1_cross
let trip1 = 100 * i1_rdy / i1_end
let ib1_ua = i1_end * 1e6
* own draw of the bias: supply current less its five outputs (3.5 x IB1)
let iq_ua = -iq1 * 1e6 - 3.5 * ib1_ua
set d1 = "$&d1"
set r1 = "$&r1"
set trip1 = "$&trip1"
set ib1_ua = "$&ib1_ua"
set iq_ua = "$&iq_ua"

* fast ramp: 1 us, then VRECT removed at 10 us to check that RDY falls
alterparam tramp=1u
alterparam toff=10u
reset
tran 2n 14u
meas tran t2_cross when v(vrect)=1.6 rise=1
meas tran i2_end avg i(VAM1) from=8u to=10u
let i2_half = 0.5 * i2_end
meas tran t2_half when i(VAM1)=i2_half rise=1
meas tran t2_rdy when v(rdy)=0.5 rise=1
meas tran rdy_off_v find v(rdy) at=14u
meas tran i2_rdy find i(VAM1) at=t2_rdy

* start time from the 1.6 V crossing, zero if the current was already up
let d1 = $d1
let d2 = (t2_half - t2_cross) * 1e6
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
let r2 = (t2_rdy - t2_cross) * 1e6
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
let trip2 = 100 * i2_rdy / i2_end
let i_at_rdy_pct = trip1
if trip2 < trip1
  let i_at_rdy_pct = trip2
end
let ib1_fast_ua = i2_end * 1e6
let ib1_ua = $ib1_ua
let iq_ua = $iq_ua
print t_start_us d1 d2 t_rdy_us i_at_rdy_pct ib1_ua ib1_fast_ua iq_ua rdy_off_v
.endc

.end
