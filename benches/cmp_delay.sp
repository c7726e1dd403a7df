* Comparator delay, rect_core

.param vrect={vin-0.25}
.param slew=0.196e9
.param tfall=100n
.param code4=1 code0to3=0
.param tlow={tfall+vrect/slew+0.3/slew+6n}
.param trise={tlow}

* supplies
VRS VRS 0 {vrect}
RRS VRS VRECT 0.2
CRECT VRECT 0 10n
VDD VDD 0 {vdd}

* bias currents sunk from the core
IIB1 IB1 0 10u
IIB2 IB2 0 10u
IID1 ID1 0 5u
IID2 ID2 0 5u

* controls at VRECT level, reset trim code 16
VCAL CAL 0 0
VACT ACT 0 pwl(0 0 40n 0 41n {vrect})
VT10 T1_0 0 {vrect*code0to3}
VT11 T1_1 0 {vrect*code0to3}
VT12 T1_2 0 {vrect*code0to3}
VT13 T1_3 0 {vrect*code0to3}
VT14 T1_4 0 {vrect*code4}
VT20 T2_0 0 0
VT21 T2_1 0 0
VT22 T2_2 0 0
VT23 T2_3 0 0
VT24 T2_4 0 {vrect}

* coil terminals, AC1 ramps through zero at the slew of a 2.3 Vp 13.56 MHz terminal
VA1 A1 0 pwl(0 {vrect} {tfall} {vrect} {tfall+vrect/slew+0.3/slew} -0.3 {tlow} -0.3 {tlow+0.3/slew+vrect/slew} {vrect})
RA1 A1 AC1 0.5
VA2 A2 0 {vrect+0.05}
RA2 A2 AC2 0.5

XDUT AC1 AC2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 rect_core

.save v(AC1) v(AC2) v(xdut.g1) v(C1) v(VDD) i(VRS)

.control
set num_threads=1

* find the static threshold at code 16 and at code 15
dc VA1 0.06 -0.06 -0.0005
let c1n = v(C1)/v(VDD)
meas dc vtrip find v(AC1) when c1n=0.5
alterparam code4=0
alterparam code0to3=1
reset
dc VA1 0.06 -0.06 -0.0005
let c1n = v(C1)/v(VDD)
meas dc vtrip15 find v(AC1) when c1n=0.5
alterparam code4=1
alterparam code0to3=0
reset
echo "threshold found"
* sense edges through the threshold, switch gate at 0.7 V
tran 5p 140n
let tx_on = 0
let tg_on = 0
let tx_off = 0
let tg_off = 0
meas tran tx_on when v(AC1)=0 fall=1 from=50n
meas tran tg_on when v(xdut.g1)=0.7 rise=1 from=50n
meas tran tx_off when v(AC1)=0 rise=1 from=100n
meas tran tg_off when v(xdut.g1)=0.7 fall=1 from=100n
meas tran i_static avg i(VRS) from=70n to=95n

* refer both edges to the threshold, not to 0 V; the ramp is straight there
let trip_mv = dc1.vtrip*1000
let lsb_mv = (dc1.vtrip - dc2.vtrip15)*1000
let t_on_ns = (tg_on - tx_on)*1e9 + trip_mv/0.196e3
let t_off_ns = (tg_off - tx_off)*1e9 - trip_mv/0.196e3
let iq_core_ua = -i_static*1e6
if tx_on = 0 or tg_on = 0 or tx_off = 0 or tg_off = 0
  echo "a delay measure failed"
  quit 1
end
print trip_mv lsb_mv t_on_ns t_off_ns iq_core_ua
wrdata cmp_delay.txt v(AC1) v(xdut.g1) v(C1)
.endc
.end
