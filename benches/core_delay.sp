* Comparator delay of the drawn core, rect_core

.param vrect={vin-0.25}
.param slew=0.196e9
.param tfall=20n
.param tlow={tfall+vrect/slew+0.3/slew+6n}

* supplies; the pads reach the core through the straps of ip/skorect.sp
VRS VRS 0 {vrect}
RRS VRS VRECT 0.2
CRECT VRECT 0 10n
RSP SP VRECT 0.0072
RS1 S1 0 0.0883
RS2 S2 0 0.0883
VDD VDD 0 {vdd}

* bias currents sunk from the core
IIB1 IB1 0 10u
IIB2 IB2 0 10u
IID1 ID1 0 2.7u
IID2 ID2 0 2.7u

* controls at VRECT level, reset trim code 16
VCAL CAL 0 0
VACT ACT 0 pwl(0 0 5n 0 6n {vrect})
VT10 T1_0 0 0
VT11 T1_1 0 0
VT12 T1_2 0 0
VT13 T1_3 0 0
VT14 T1_4 0 {vrect}
VT20 T2_0 0 0
VT21 T2_1 0 0
VT22 T2_2 0 0
VT23 T2_3 0 0
VT24 T2_4 0 {vrect}

* coil terminals, AC1 ramps through zero at the slew of a 2.3 Vp 13.56 MHz terminal
VA1 A1 0 pwl(0 {vrect} {tfall} {vrect} {tfall+vrect/slew+0.3/slew} -0.3 {tlow} -0.3 {tlow+0.3/slew+vrect/slew} {vrect})
RA1 A1 AC1P 0.5
RAC1 AC1P AC1 0.0620
VA2 A2 0 {vrect+0.05}
RA2 A2 AC2P 0.5
RAC2 AC2P AC2 0.0620

XDUT AC1 AC2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 S2 rect_core

.save v(AC1) v(xdut.g1) v(C1) v(VDD)

.option klu

.control
set num_threads=1

* static threshold at code 16
dc VA1 0.04 -0.04 -0.002
let c1n = v(C1)/v(VDD)
let vtrip = 1
meas dc vtrip find v(AC1) when c1n=0.5
if vtrip = 1
  echo "the threshold measure failed"
  quit 1
end
echo "threshold found"

* sense edges through the threshold, switch gate at 0.7 V
tran 20p 60n
let tx_on = 0
let tg_on = 0
let tx_off = 0
let tg_off = 0
meas tran tx_on when v(AC1)=0 fall=1 from=15n
meas tran tg_on when v(xdut.g1)=0.7 rise=1 from=15n
meas tran tx_off when v(AC1)=0 rise=last
meas tran tg_off when v(xdut.g1)=0.7 fall=last
if tx_on = 0 or tg_on = 0 or tx_off = 0 or tg_off = 0
  echo "a delay measure failed"
  quit 1
end

* refer both edges to the threshold, not to 0 V; the ramp is straight there
let trip_mv = dc1.vtrip*1000
let t_on_ns = (tg_on - tx_on)*1e9 + trip_mv/0.196e3
let t_off_ns = (tg_off - tx_off)*1e9 - trip_mv/0.196e3
print trip_mv t_on_ns t_off_ns
wrdata core_delay.txt v(AC1) v(xdut.g1) v(C1)
.endc
.end
