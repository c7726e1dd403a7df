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
IID1 ID1 0 2.7u
IID2 ID2 0 2.7u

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

* straps between the core and the pins, as in the top level
RSP SP VRECT 0.0072
RS1 S1 0 0.0883
RS2 S2 0 0.0883

XDUT AC1 AC2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 S2 rect_core

* one comparator on its own supply, switching its nMOS switch at 13.56 MHz
* The terminal falls at 55 ns and one whole period lies between 50 ns and 123.75 ns.
.param period={1/13.56e6}
.param tedge={(vrect+0.3)/slew}
VRC VRC 0 {vrect}
RRC VRC VRC2 0.2
CRC VRC2 0 10n
VAMC VRC2 VRCM 0
IIB3 IB3 0 10u
IID3 ID3 0 2.7u
VA3 A3 0 pulse({vrect} -0.3 55n {tedge} {tedge} 10n {period})
RA3 A3 AC3 0.5
XCMP3 AC3 VRCM 0 VDD IB3 TRA3 TRB3 CAL ACT G3 C3 cmp_cg
XDAC3 VRC2 0 ID3 TRA3 TRB3 CAL T1_0 T1_1 T1_2 T1_3 T1_4 trim_dac
XMN3 AC3 G3 0 0 sg13_hv_nmos w=1200u l=0.45u ng=120

.save v(AC1) v(AC2) v(xdut.g1) v(C1) v(VDD) i(VRS) v(AC3) v(G3) i(VAMC)

.control
set num_threads=1

* find the static threshold at code 16 and at code 15
echo "cmp_delay: threshold at code 16 and 15"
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

* sense edges through the threshold, switch gate at 0.7 V
echo "cmp_delay: edges at the corner's VRECT"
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
if tx_on = 0 or tg_on = 0 or tx_off = 0 or tg_off = 0
  echo "Error: a delay measure failed at the corner's VRECT"
  quit 1
end

* supply of one comparator with its driver, static and over one period at 13.56 MHz
let g3_on = 0
meas tran g3_on when v(G3)=0.7 rise=1 from=50n
if g3_on = 0
  echo "Error: the 13.56 MHz comparator never closed its switch"
  quit 1
end
meas tran i_cmp_static avg i(VAMC) from=45n to=55n
meas tran i_cmp avg i(VAMC) from=50n to=123.75n

* refer both edges to the threshold, not to 0 V; the ramp is straight there
let trip_mv = dc1.vtrip*1000
let lsb_mv = (dc1.vtrip - dc2.vtrip15)*1000
let t_on_ns = (tg_on - tx_on)*1e9 + trip_mv/0.196e3
let t_off_ns = (tg_off - tx_off)*1e9 - trip_mv/0.196e3
let iq_core_ua = -i_static*1e6
let i_cmp_static_ua = i_cmp_static*1e6
let i_cmp_ua = i_cmp*1e6
wrdata cmp_delay.txt v(AC1) v(xdut.g1) v(C1)

* keep the figures as variables, since the next run opens a new plot
set trip_s = "$&trip_mv"
set lsb_s = "$&lsb_mv"
set t_on_s = "$&t_on_ns"
set t_off_s = "$&t_off_ns"
set iq_core_s = "$&iq_core_ua"
set i_cmp_static_s = "$&i_cmp_static_ua"
set i_cmp_s = "$&i_cmp_ua"

* repeat at VRECT 1.1 V, 50 mV under the lowest RDY off-threshold
* The operating point of a DC sweep does not converge there, so both edges are referred to the
* threshold found at the corner's VRECT; 1 mV of difference moves a delay by 5 ps.
echo "cmp_delay: edges at VRECT 1.1 V"
alterparam vrect=1.1
reset
tran 5p 140n
let tx_on = 0
let tg_on = 0
let tx_off = 0
let tg_off = 0
meas tran tx_on when v(AC1)=0 fall=1 from=50n
meas tran tg_on when v(xdut.g1)=0.7 rise=1 from=50n
meas tran tx_off when v(AC1)=0 rise=1 from=100n
meas tran tg_off when v(xdut.g1)=0.7 fall=1 from=100n
if tx_on = 0 or tg_on = 0 or tx_off = 0 or tg_off = 0
  echo "Error: a delay measure failed at VRECT 1.1 V"
  quit 1
end
let trip_mv = $trip_s
let t_on_low_ns = (tg_on - tx_on)*1e9 + trip_mv/0.196e3
let t_off_low_ns = (tg_off - tx_off)*1e9 - trip_mv/0.196e3
let lsb_mv = $lsb_s
let t_on_ns = $t_on_s
let t_off_ns = $t_off_s
let iq_core_ua = $iq_core_s
let i_cmp_static_ua = $i_cmp_static_s
let i_cmp_ua = $i_cmp_s
wrdata cmp_delay_low.txt v(AC1) v(xdut.g1) v(C1)

print trip_mv lsb_mv t_on_ns t_off_ns iq_core_ua i_cmp_static_ua i_cmp_ua t_on_low_ns t_off_low_ns
.endc
.end
