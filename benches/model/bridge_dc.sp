* Bridge pMOS resistance and nMOS body diode, extracted core

.include header.spice
.include cells.spice

.param vrect={vin-0.3}

* supplies at the running VRECT, host reference and logic rail through their resistance
VSUP VRECT 0 {vrect}
VHREF href 0 1.2
RREF href vref 1k
VLOG vlog 0 {vdd}
RLOG vlog VDD 10

* bias with its consumers
XBIAS VRECT 0 VDD vref IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias
XLL IBL IBL VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1

* controls: CAL and ACT low, so both switches are held open, reset code
VCAL CAL 0 0
VACT ACT 0 0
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

* AC1 takes a current from IAC1 or, for the diode, 1 mA x 10^(x/10) out of it through BDIO
* while VON is 1; AC2 is held by VA2, the pMOS and switch sources are apart
IAC1 0 AC1 0
VON on 0 0
VX x 0 0
BDIO AC1 0 I = v(on)*1m*pow(10, v(x)/10)
VA2 AC2 0 0
VSP VRECT SP 0
VS1 S1 0 0

XDUT AC1 AC2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 0 rect_core

* The direct Newton start rarely converges on this core; giving up early on it leaves more of
* the budget to gmin and source stepping.
.option itl1=50

.csparam vr={vrect}

.save v(AC1) v(SP) i(VSP) v(x)

.control
set num_threads=1

* pMOS MP1 from AC1 to VRECT, its gate AC2 at VSS, 20 and 60 mA into AC1
dc IAC1 20m 60m 40m
let vds = v(AC1) - v(SP)
let r_mp = (vds[1] - vds[0])/(i(VSP)[0] - i(VSP)[1])
echo "r_mp = $&r_mp"

* body diode of MN1: AC2 at VRECT, 1 to 100 mA out of AC1, ten points a decade
alter VA2 dc = vr
alter IAC1 dc = 0
alter VON dc = 1
dc VX 0 20 1
let k = 0
while k < 21
  let vd = -v(AC1)[k]
  let id = 1m*10^(k/10)
  echo "diode_v_$&k = $&vd"
  echo "diode_i_$&k = $&id"
  let k = k + 1
end
quit 0
.endc
.end
