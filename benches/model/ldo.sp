* LDO figures for the model

.include header.spice
.include cells.spice

.param vrect={vin-0.3}
.param vline={min(vin+0.1, 2.9)}

* VRECT held directly, host reference through its resistance
VSUP vrect 0 {vrect}
VHREF href 0 1.2
RREF href vref 1k
VLOG vlog 0 {vdd}
RLOG vlog vdd 10

* bias with its other consumers
XBIAS vrect 0 vdd vref ib1 ib2 id1 id2 ibl rdyh rdy hi bias
XL1 ib1 ib1 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL2 ib2 ib2 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL3 id1 id1 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL4 id2 id2 vrect vrect sg13_hv_pmos w=2u l=2u ng=1

* regulator through an ammeter, enabled, Kelvin sense tied at VREG
VAM vrect vrl 0
XLDO vrl vreg vreg vref 0 ibl vrect ldo
* load current set by VIL in volts, constant above 1.7 V and resistive below, as in ldo_dc: an
* ideal 10 mA sink stopped the operating point at ss_cold
VIL il 0 1m
BLOAD vreg 0 I = v(il)*min(max(v(vreg), 0)/1.7, 1)
* VREG is held at 1.0 V only for the current limit
VHOLD hold 0 1.0
RHOLD vreg hold 1e12

.csparam vr={vrect}
.csparam vl={vline}

.save v(vrect) v(vreg) v(il) i(VAM) i(VAM) i(VHOLD) v(xldo.pg)

.control
set num_threads=1

* own draw, and VREG against the load at the running VRECT, from no load up
alter VIL dc = 0
dc VIL 0 10m 0.1m
let i_q = i(VAM)[0]
let r_load = (v(vreg)[1] - v(vreg)[100])/9.9m
echo "i_q = $&i_q"
echo "r_load = $&r_load"

* 1 mA at the running VRECT and at the line point
alter VIL dc = 1m
dc VSUP $&vl $&vr -0.05
let n = length(v(vreg)) - 1
let v_reg = v(vreg)[n]
let dv = v(vrect)[0] - v(vrect)[n]
let line = (v(vreg)[0] - v_reg)/dv
echo "v_reg = $&v_reg"
echo "line = $&line"
echo "v_line_ref = $&vr"

* dropout at 10 mA, VRECT swept down to 1.7 V
dc VSUP $&vr 1.7 -0.05
let n = length(v(vreg)) - 1
let v_do = v(vreg)[n]
let pg_do = v(xldo.pg)[n]
let r_drop = (v(vrect)[n] - v_do)/(10m*min(v_do/1.7, 1))
echo "pg_dropout = $&pg_do"
echo "r_drop = $&r_drop"

* current limit: VREG held at 1.0 V, no load
alter VIL dc = 0
alter RHOLD 1m
op
let i_max = i(VHOLD)
let pg_max = v(xldo.pg)
echo "pg_max = $&pg_max"
echo "i_max = $&i_max"
quit 0
.endc
.end
