* Comparator delay, switch resistance and gate charge at one trim code, extracted core

.include header.spice
.include cells.spice

.param vrect={vin-0.3}
.param code=16
* threshold at this code, from cmp_dc
.param trip=0
.param slew=0.196e9
.param tfall=20n
.param tlow={tfall+vrect/slew+0.3/slew+6n}
.param t20={tlow+6n}
.param t60={t20+6n}
.param trise={t60+4n}
.param tstop={trise+0.3/slew+vrect/slew+8n}

* supplies; the driver's own supply through VAMR, the pMOS sources apart, straps as in skorect
VRS VRS 0 {vrect}
RRS VRS VRECT 0.2
CRECT VRECT 0 10n
VAMR VRECT VRC 0
RSP SP VRECT 0.0072
VS1 S1M 0 0
RS1 S1 S1M 0.0883
RS2 S2 0 0.0883
VHREF href 0 1.2
RREF href vref 1k
VLOG vlog 0 {vdd}
RLOG vlog VDD 10

* bias with its consumers
XBIAS VRECT 0 VDD vref IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias
XLL IBL IBL VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1

* controls at VRECT level, ACT arms the latch while AC1 is high
VCAL CAL 0 0
VACT ACT 0 pwl(0 0 5n 0 6n {vrect})
VT10 T1_0 0 {vrect*(code - 2*floor(code/2))}
VT11 T1_1 0 {vrect*(floor(code/2) - 2*floor(code/4))}
VT12 T1_2 0 {vrect*(floor(code/4) - 2*floor(code/8))}
VT13 T1_3 0 {vrect*(floor(code/8) - 2*floor(code/16))}
VT14 T1_4 0 {vrect*floor(code/16)}
VT20 T2_0 0 0
VT21 T2_1 0 0
VT22 T2_2 0 0
VT23 T2_3 0 0
VT24 T2_4 0 {vrect}

* AC1 falls through zero at the slew of a 2.3 Vp terminal, is held at about 20 and 60 mA
* through the closed switch, and rises again
VA1 A1 0 pwl(0 {vrect} {tfall} {vrect} {tfall+vrect/slew+0.3/slew} -0.3 {tlow} -0.3
+ {tlow+0.5n} -0.05 {t20} -0.05 {t20+0.5n} -0.15 {t60} -0.15 {t60+0.5n} -0.3 {trise} -0.3
+ {trise+0.3/slew+vrect/slew} {vrect})
RA1 A1 AC1P 0.5
RAC1 AC1P AC1 0.0620
VA2 A2 0 {vrect+0.05}
RA2 A2 AC2P 0.5
RAC2 AC2P AC2 0.0620

XDUT AC1 AC2 VRC 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 S2 rect_core

* The direct Newton start rarely converges on this core; giving up early on it leaves more of
* the budget to gmin and source stepping.
.option itl1=50 klu

.csparam trip={trip}
.csparam slew_used={slew}
.csparam tlow={tlow}
.csparam t20={t20}
.csparam t60={t60}
.csparam trise={trise}
.csparam tstop={tstop}

.save v(AC1) v(S1) v(xdut.g1) v(xdut.xcmp1_out) v(VRC) i(VAMR) i(VS1)

.control
set num_threads=1

tran 20p $&tstop 0 40p

* delays from the sense crossing to the switch gate at 0.7 V, referred to the threshold
let tx_on = 0
let tg_on = 0
let tx_off = 0
let tg_off = 0
meas tran tx_on when v(AC1)=0 fall=1 from=15n
meas tran tg_on when v(xdut.g1)=0.7 rise=1 from=15n
meas tran tx_off when v(AC1)=0 rise=last
meas tran tg_off when v(xdut.g1)=0.7 fall=last
if tx_on = 0 | tg_on = 0 | tx_off = 0 | tg_off = 0
  echo "Error: a delay measure failed"
  quit 1
end
let t_on = tg_on - tx_on + trip/slew_used
let t_off = tg_off - tx_off - trip/slew_used
echo "t_on = $&t_on"
echo "t_off = $&t_off"

* switch resistance from AC1 to its source pin at the two currents
let vsw = v(AC1) - v(S1)
let va = 0
let vb = 0
let ia = 0
let ib = 0
let a1 = t20 - 2n
let b1 = t60 - 2n
meas tran va avg vsw from=$&a1 to=$&t20
meas tran vb avg vsw from=$&b1 to=$&t60
meas tran ia avg i(VS1) from=$&a1 to=$&t20
meas tran ib avg i(VS1) from=$&b1 to=$&t60
let r_mn = (vb - va)/(ib - ia)
let i_20 = -ia
let i_60 = -ib
echo "i_low = $&i_20"
echo "i_high = $&i_60"
echo "r_mn = $&r_mn"

* charge from the driver's supply over one turn-on and one turn-off, less the static draw
* on either side of each crossing
let i_pre = 0
let i_on = 0
let i_post = 0
let q_on = 0
let q_off = 0
let p0 = tx_on - 4n
let p1 = tx_on - 1n
let p2 = tx_on + 5n
let h0 = tlow - 2n
meas tran i_pre avg i(VAMR) from=$&p0 to=$&p1
meas tran i_on avg i(VAMR) from=$&h0 to=$&tlow
meas tran q_on integ i(VAMR) from=$&p1 to=$&p2
let h1 = trise - 2n
let f1 = tx_off - 1n
let f2 = tx_off + 6n
let e0 = tstop - 2n
meas tran i_hold avg i(VAMR) from=$&h1 to=$&trise
meas tran i_post avg i(VAMR) from=$&e0 to=$&tstop
meas tran q_off integ i(VAMR) from=$&f1 to=$&f2
let q_gate = q_on - i_pre*1n - i_on*5n + q_off - i_hold*1n - i_post*6n
let v_gate = 0
meas tran v_gate avg v(VRC) from=0 to=$&tstop
echo "q_gate = $&q_gate"
echo "v_gate = $&v_gate"
quit 0
.endc
.end
