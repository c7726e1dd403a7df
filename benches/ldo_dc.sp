* LDO DC regulation, quiescent current and dropout

.param iload=0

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
let worst = 0
foreach i 0 1e-3 1e-2
  alterparam iload=$i
  reset
  * sweep from high to low VRECT so that each point starts from the last; an operating point
  * solved first at 1.7 V failed to converge at ss_cold (the bias also has a zero-current state)
  dc VSUP 2.95 1.7 -0.05
  let err = 100 * (v(vreg) - 1.8) / 1.8
  meas dc e205 find err at=2.05
  meas dc e290 find err at=2.9
  echo "iload $i A: vreg error $&e205 % at 2.05 V, $&e290 % at 2.9 V"
  if abs(e205) > worst
    let worst = abs(e205)
  end
  if abs(e290) > worst
    let worst = abs(e290)
  end
  set worst = "$&worst"
  if $i = 0
    let iq = (i(VAM)) * 1e6
    meas dc iq205 find iq at=2.05
    set iq_ua = "$&iq205"
  end
  if $i = 1e-2
    meas dc vdrop when err=-1 cross=1
    meas dc vregdo find v(vreg) at=vdrop
    let dropout = (vdrop - vregdo) * 1000
    set dropout_mv = "$&dropout"
  end
  let worst = $worst
end
let vreg_err_pct = $worst
let iq_ua = $iq_ua
let dropout_mv = $dropout_mv
print vreg_err_pct iq_ua dropout_mv
.endc

.end
