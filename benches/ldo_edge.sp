* LDO under the switching edges of VRECT

.param iload=0.01

* VRECT at its pin, replayed from a top run: two columns, time and voltage
* The file holds a settled stretch, so the LDO sees the rectifier's edges without the link.
AVR %vd([vrect 0]) wave
.model wave filesource (file="vrect_wave.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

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

* regulator, enabled from the start, and the off-chip capacitor as in top
XLDO vrect vreg vreg vref 0 ibl vrect ldo
CREG vreg n3 220n
RREG n3 n4 10m
LREG n4 0 1n
BLOAD vreg 0 I={iload*min(max(v(vreg),0)/1.7,1)}

.nodeset v(vreg)=1.8 v(xbias.vn)=0.7 v(xbias.st)=0
.save v(vrect) v(vreg) v(xldo.pg) v(xldo.out) v(vref) v(ibl) v(xldo.fb)
.option reltol=1e-4 method=gear
.tran 0.05n 3u

.control
set num_threads=1
run

* the last microsecond, after the loop has settled
meas tran vrect_avg avg v(vrect) from=2u to=3u
meas tran vrect_min min v(vrect) from=2u to=3u
meas tran vrect_max max v(vrect) from=2u to=3u
meas tran vreg_avg avg v(vreg) from=2u to=3u
meas tran vreg_min min v(vreg) from=2u to=3u
meas tran vreg_max max v(vreg) from=2u to=3u
let ripple_mv = (vreg_max - vreg_min) * 1e3
let err_low = abs(vreg_min - 1.8)
let err_high = abs(vreg_max - 1.8)
let vreg_err_pct = 100 * ((err_low gt err_high) * err_low + (err_low le err_high) * err_high) / 1.8
print vrect_avg vrect_min vrect_max vreg_avg vreg_min vreg_max ripple_mv vreg_err_pct
wrdata ldo_edge.txt v(vrect) v(vreg) v(xldo.pg) v(xldo.out) v(vref) v(xldo.fb)
.endc

.end
