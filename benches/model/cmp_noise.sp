* Comparator input-referred noise at its trip point, extracted core

.include header.spice
.include cells.spice

.param vrect={vin-0.3}
.param code=16

* supplies at the running VRECT, host reference and logic rail through their resistance
VSUP VRECT 0 {vrect}
VHREF href 0 1.2
RREF href vref 1k
VLOG vlog 0 {vdd}
RLOG vlog VDD 10

* bias with its consumers; IBL feeds the LDO's input diode
XBIAS VRECT 0 VDD vref IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias
XLL IBL IBL VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1

* controls at VRECT level: CAL and ACT low, both comparators at the reset code
VCAL CAL 0 0
VACT ACT 0 0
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

* sense of comparator 1 from VA1, the other terminal and the pMOS sources at VRECT
VA1 A1 0 0 ac 1
RA1 A1 AC1 0.5
VA2 A2 0 {vrect}
RA2 A2 AC2 0.5

XDUT AC1 AC2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 VRECT 0 0 rect_core

.control
set num_threads=1

* find the trip point as cmp_dc does: a 2 mV sweep, then 0.05 mV around its crossing
dc VA1 0.1 -0.1 -2m
let c1n = v(C1)/v(VDD)
let coarse = 1
meas dc coarse find v(A1) when c1n=0.5 cross=1
if coarse = 1
  echo "Error: no trip point"
  quit 1
end
let hi = coarse + 2m
let lo = coarse - 2m
set hi = "$&hi"
set lo = "$&lo"
dc VA1 $hi $lo -0.05m
let c1n = v(C1)/v(VDD)
let trip = 1
let vth_fine = 1
let trb_trip = -1
meas dc trip find v(A1) when c1n=0.5 cross=1
meas dc vth_fine find v(AC1) when c1n=0.5 cross=1
meas dc trb_trip find v(xdut.trb1) when c1n=0.5 cross=1
if trip = 1 | vth_fine = 1 | trb_trip < 0
  echo "Error: no fine trip point"
  quit 1
end
echo "vth_fine = $&vth_fine"
set trb_trip = "$&trb_trip"

* hold the sense at the trip and check that the operating point lands on it
* This operating point converges only through the transient start, which settles the
* first stage but leaves the gain chain after it at a rail, so only TRB is compared.
alter VA1 dc = trip
op
let trb_op = v(xdut.trb1)
echo "trb_op = $&trb_op"
if abs(trb_op - $trb_trip) > 2m
  echo "Error: the operating point is off the trip point"
  quit 1
end

* run .noise into TRB, the first-stage output that drives the second stage
noise v(xdut.trb1) VA1 dec 20 1 10g
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let gain_dc = gain[0]
let half = gain_dc/sqrt(2)

* find the first stage's -3 dB frequency, interpolated on the log scale
let points = length(gain)
let k = 1
while k < points
  if gain[k] < half
    break
  end
  let k = k + 1
end
if k >= points
  echo "Error: the gain into TRB has no -3 dB point below 10 GHz"
  quit 1
end
let f = frequency
let share = (gain[k-1] - half)/(gain[k-1] - gain[k])
let f_pole = f[k-1]*(f[k]/f[k-1])^share

* integrate the input-referred density from 1 Hz up to the pole
* Noise past the first stage's pole never reaches the decision on TRB. The band starts at
* 1 Hz because the trim is held while the field is on; flicker adds only a few percent.
let area = integ(inoise_spectrum^2)
let power = area[k-1] + (area[k] - area[k-1])*(f_pole - f[k-1])/(f[k] - f[k-1])
if power <= 0
  echo "Error: the integrated noise is not positive"
  quit 1
end
let cmp_noise_v = sqrt(power)
echo "gain_dc = $&gain_dc"
echo "f_pole = $&f_pole"
echo "cmp_noise_v = $&cmp_noise_v"
quit 0
.endc
.end
