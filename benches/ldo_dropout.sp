* LDO dropout drive: VRECT swept down from 2.95 V to 1.1 V with 10 mA, as after a field loss.
* Prints the VRECT at which the dropout drive (DY) comes on, VREG there, and VRECT less VREG
* at 1.4 V and 1.12 V, where the load must still discharge VRECT to RDY's off-threshold.

.param iload=10m

* VRECT swept directly, host reference and logic rail through their resistance
VSUP vrect 0 2.05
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
XCR rdy 0 cparasitic c=5f

* regulator through an ammeter, Kelvin sense tied at VREG
VAM vrect vrl 0
XLDO vrl vreg vreg vref 0 ibl vrect ldo
* constant current above 1.7 V, resistive below, as in top: a constant 10 mA at a VREG pulled
* under 1.7 V in dropout stopped the sweep at ss_cold
BLOAD vreg 0 I={iload*min(max(v(vreg),0)/1.7,1)}

.control
set num_threads=1
* from high to low VRECT so that each point starts from the last, as in ldo_dc
dc VSUP 2.95 1.1 -0.01
let gap = v(vrect) - v(vreg)
meas dc dy182 find v(xldo.dy) at=1.82
meas dc v_on when v(xldo.dy)=0.6 rise=1
meas dc vreg_on find v(vreg) at=v_on
meas dc gap_140 find gap at=1.4
meas dc gap_112 find gap at=1.12
let vreg_on_pct = 100 * (vreg_on - 1.8) / 1.8
let gap_140_mv = gap_140 * 1000
let gap_112_mv = gap_112 * 1000
print dy182 v_on vreg_on_pct gap_140_mv gap_112_mv
.endc

.end
