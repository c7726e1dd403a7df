* Bias start and VRECT detector thresholds for the model

.include header.spice
.include cells.spice

* VRECT waveform: a PWL of five corners, set by each run below
.param ta=100u va=2.0 tb=1 vb=2.0 tc={1+1u} vc=2.0 td=2 vd=2.0

* supplies through their source resistance
VSUP sup 0 pwl(0 0 {ta} {va} {tb} {vb} {tc} {vc} {td} {vd})
RSUP sup vrect 10
VLOG vlog 0 {vdd}
RLOG vlog vdd 10
VHREF href 0 1.2
RREF href vref 1k

* bias under test, its outputs into diode-connected consumers as in bias_start
XBIAS vrect 0 vdd vref ib1 ib2 id1 id2 ibl rdyh rdy hi bias
VAM1 nb1 ib1 0
XL1 nb1 nb1 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL2 ib2 ib2 vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XL3 id1 id1 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL4 id2 id2 vrect vrect sg13_hv_pmos w=2u l=2u ng=1
XL5 ibl ibl vrect vrect sg13_hv_pmos w=4u l=2u ng=1
XCD rdy 0 cparasitic c=5f
XCH hi 0 cparasitic c=5f
XCE rdyh 0 cparasitic c=50f

.save v(vrect) v(rdy) v(hi) v(vdd) i(VAM1)

.control
set num_threads=1

* slow ramp, 0 to 2.0 V in 100 us: VRECT where IB1 reaches half its settled value
tran 20n 130u
let i_end = 0
meas tran i_end avg i(VAM1) from=120u to=130u
if i_end < 2u
  echo "Error: the bias did not start on the 100 us ramp"
  quit 1
end
let i_half = 0.5*i_end
let v_start = -1
meas tran v_start find v(vrect) when i(VAM1)=$&i_half rise=1
if v_start < 0
  echo "Error: the start of the bias was not found on the 100 us ramp"
  quit 1
end
let ib1_a = i_end
set v_start = "$&v_start"
echo "v_bias_min = $&v_start"
echo "ib1_a = $&ib1_a"

* fast ramp, 0 to 2.0 V in 1 us: delay from that VRECT to the half current
alterparam ta=1u
reset
tran 2n 6u
let i_end = 0
meas tran i_end avg i(VAM1) from=5u to=6u
let i_half = 0.5*i_end
let t_cross = -1
let t_half = -1
meas tran t_cross when v(vrect)=$v_start rise=1
meas tran t_half when i(VAM1)=$&i_half rise=1
if t_cross < 0 | t_half < 0 | i_end < 2u
  echo "Error: the start of the bias was not found on the 1 us ramp"
  quit 1
end
let t_bias = t_half - t_cross
if t_bias < 0
  let t_bias = 0
end
echo "t_bias = $&t_bias"

* detector thresholds: up to 2.9 V and back to 0.9 V at 10 mV/us
alterparam ta=290u
alterparam va=2.9
alterparam tb=300u
alterparam vb=2.9
alterparam tc=500u
alterparam vc=0.9
alterparam td=1
alterparam vd=0.9
reset
tran 20n 500u
let rdyn = v(rdy)/v(vdd)
let hin = v(hi)/v(vdd)
let v_rdy_on = -1
let v_hi_on = -1
let v_rdy_off = -1
let v_hi_off = -1
meas tran v_rdy_on find v(vrect) when rdyn=0.5 rise=1
meas tran v_hi_on find v(vrect) when hin=0.5 rise=1
meas tran v_rdy_off find v(vrect) when rdyn=0.5 fall=1 from=300u
meas tran v_hi_off find v(vrect) when hin=0.5 fall=1 from=300u
if v_rdy_on < 0 | v_hi_on < 0 | v_rdy_off < 0 | v_hi_off < 0
  echo "Error: a detector threshold was not crossed"
  quit 1
end
echo "v_rdy_on = $&v_rdy_on"
echo "v_rdy_off = $&v_rdy_off"
echo "v_hi_on = $&v_hi_on"
echo "v_hi_off = $&v_hi_off"
quit 0
.endc
.end
