* LDO loop gain, broken between VREG and the divider top

.param iload=1e-2

* VRECT from a 2.2 V source through its resistance and the 100 nF network
VSUP sup 0 2.2
RSUP sup vrect 10
CIN vrect cin1 100n
RIN cin1 cin2 10m
LIN cin2 0 1n

* logic rail and host reference
VLOG vlog 0 {vdd}
RLOG vlog vdd 10
VHREF href 0 1.2
RREF href vref 1k

* bias with its other consumers
XBIAS vrect 0 vdd vref ib1 ib2 id1 id2 ibl rdyh rdy hi bias
XL1 ib1 ib1 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL2 ib2 ib2 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL3 id1 id1 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL4 id2 id2 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XCR rdy 0 cparasitic c=5f

* regulator, output capacitor with ESR and ESL, load
XLDO vrect vreg vsns vref 0 ibl vrect ldo
COUT vreg cout1 220n
ROUT cout1 cout2 10m
LOUT cout2 0 1n
* constant above 1.7 V, resistive below, as in top, so that no operating point has VREG negative
BLOAD vreg 0 I={iload*min(max(v(vreg),0)/1.7,1)}

* loop break: DC closed through 1 GH, AC injected through 1 F
LBRK vreg vsns 1G
CBRK vinj vsns 1
VINJ vinj 0 dc 0 ac 1

* start the operating point near regulation and with the bias running, away from its zero-current state
.nodeset v(vreg)=1.8 v(vsns)=1.8 v(xbias.vn)=0.7 v(xbias.st)=0 v(xldo.vrs)=1.2 v(xldo.enb)=0 v(xldo.ds)=2 v(xldo.dy)=0

.save v(vreg) v(vsns) v(vrect)

.control
set num_threads=1
op
set vreg_op = "$&v(vreg)"
set vrect_op = "$&v(vrect)"
ac dec 40 1 1g
let t = -v(vreg) / v(vsns)
let mag = abs(t)
let ph = 180 / pi * cph(t)
meas ac dc_gain_db find vdb(t) at=1
meas ac fu when mag=1 fall=1
meas ac ph_u find ph at=fu
let pm_deg = 180 + ph_u

* highest loop gain above 3 x the crossing: a second crossing near the ESL resonance would show here
let f3 = 3 * fu
meas ac t_hf max mag from=$&f3 to=1e9
let hf_peak_db = 20 * log10(t_hf)
let ugf_mhz = fu / 1e6
let vreg_v = $vreg_op
let vrect_v = $vrect_op
print pm_deg ugf_mhz dc_gain_db hf_peak_db vreg_v vrect_v

* loop gain and phase for the datasheet
let gain_db = vdb(t)
wrdata ldo_loop_gain.txt gain_db ph
.endc

.end
