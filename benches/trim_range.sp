* Trim range of the comparators, rect_core

.include ../ip/skorect.sp

* Each run starts from 0 V under uic: the operating points of this circuit at a fixed terminal
* fell through gmin and source stepping to a transient start, which stopped on 'timestep too
* small' in some of them. Each terminal then ramps down and back up through its threshold at
* 20 mV/us, and the mean of the two trips cancels the comparator's delay. Each code has runs
* of its own, because runs that switched the bits stopped on 'timestep too small' at the shifters'
* edges, and the step is held to 5 ns, because at 50 ns runs at tt stopped the same way at a trip.
* The logic rail carries 1 nF of the host's decoupling and VRECT rises over 2 us: with 100 pF
* and 1 us a run at ff with wcs passives stopped the same way while the bias started.
.option method=gear reltol=1e-3
.param vr=1.75
.param code=0
.param t_up=2u
.param t_settle=5u
.param t_case=9u
.param t_park=0.2u
.param t_hold=1u
.param t_ramp=3.5u
.param v_near=10m
.param v_far=60m

* comparator 1 from t1, comparator 2 from t2; the window lies on the side of zero where the
* threshold of the code is
.param t1={t_settle}
.param t2={t_settle+t_case}
.param t_end={t_settle+2*t_case}
.param v_top={v_near+(v_far-v_near)*code/31}
.param v_bottom={-v_far+(v_far-v_near)*code/31}
.param t_sw={t_park+t_hold}
.param t_dn={t_sw+t_ramp}
.param t_back={t_dn+t_ramp}

* supplies, host reference and logic rail through their resistance
VSUP VRECT 0 pwl(0 0 {t_up} {vr})
VHREF href 0 1.2
RREF href vref 1k
VLOG vlog 0 {vdd}
RLOG vlog VDD 10
CLOG VDD 0 1n
CREF vref 0 10p

* bias with its consumers; the LDO's input diode takes IBL
XBIAS VRECT 0 VDD vref IB1 IB2 ID1 ID2 IBL RDYH RDY HI bias
XLB0 IBL IBL VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1

* trim bits, CAL and ACT from the logic rail through their shifters, as the top level wires them
* Every bit is high at code 31.
VCAL CALL 0 0
VACT ACTL 0 0
VBIT BITS 0 {vdd*code/31}
RBIT BITS BIT 100
XUCAL CALL CAL CALB VDD VRECT 0 lvl_up
XUACT ACTL ACT ACTB VDD VRECT 0 lvl_up
XUT10 BIT T1_0 T1_0B VDD VRECT 0 lvl_up
XUT11 BIT T1_1 T1_1B VDD VRECT 0 lvl_up
XUT12 BIT T1_2 T1_2B VDD VRECT 0 lvl_up
XUT13 BIT T1_3 T1_3B VDD VRECT 0 lvl_up
XUT14 BIT T1_4 T1_4B VDD VRECT 0 lvl_up
XUT20 BIT T2_0 T2_0B VDD VRECT 0 lvl_up
XUT21 BIT T2_1 T2_1B VDD VRECT 0 lvl_up
XUT22 BIT T2_2 T2_2B VDD VRECT 0 lvl_up
XUT23 BIT T2_3 T2_3B VDD VRECT 0 lvl_up
XUT24 BIT T2_4 T2_4B VDD VRECT 0 lvl_up

* coil terminals through the drive resistance and the straps of the top level
* The terminal that is not swept waits at VRECT, so the pMOS of the swept leg stays off.
VA1 A1 0 pwl(0 0 {t_up} {vr}
+ {t1} {vr} {t1+t_park} {v_top} {t1+t_sw} {v_top} {t1+t_dn} {v_bottom} {t1+t_back} {v_top} {t1+t_back+t_park} {vr})
RA1 A1 AC1P 0.5
XRAC1 AC1P ACD1 Rparasitic r=0.0620
VA2 A2 0 pwl(0 0 {t_up} {vr}
+ {t2} {vr} {t2+t_park} {v_top} {t2+t_sw} {v_top} {t2+t_dn} {v_bottom} {t2+t_back} {v_top} {t2+t_back+t_park} {vr})
RA2 A2 AC2P 0.5
XRAC2 AC2P ACD2 Rparasitic r=0.0620
XRVRECT SP VRECT Rparasitic r=0.0072
XRVSS1 S1 0 Rparasitic r=0.0883
XRVSS2 S2 0 Rparasitic r=0.0883

XDUT ACD1 ACD2 VRECT 0 VDD IB1 IB2 ID1 ID2 CAL ACT T1_0 T1_1 T1_2 T1_3 T1_4
+ T2_0 T2_1 T2_2 T2_3 T2_4 C1 C2 SP S1 S2 rect_core

.csparam t_1={t1}
.csparam t_2={t2}
.csparam t_stop={t_end}
.csparam t_sw_={t_sw}
.csparam t_dn_={t_dn}
.csparam t_back_={t_back}

.save v(ACD1) v(ACD2) v(C1) v(C2) v(VDD) v(VRECT)

.control
set num_threads=1
let worst0 = -1e3
let worst31 = 1e3
let lsb_lo = 1e3
let lsb_hi = 0

* thresholds at codes 0 and 31, each comparator, across the running VRECT
foreach vr 1.75 2.0 2.6
  let th0 = vector(2)
  let th31 = vector(2)
  foreach code 0 31
    alterparam vr = $vr
    alterparam code = $code
    reset
    tran 5n $&t_stop 0 5n uic
    let vdd_mean = mean(v(VDD))
    foreach comp 1 2
      if $comp = 1
        let ts = t_1
      else
        let ts = t_2
      end
      let w1 = ts + t_sw_
      let w2 = ts + t_dn_
      let w3 = ts + t_back_
      set w1 = "$&w1"
      set w2 = "$&w2"
      set w3 = "$&w3"

      * the terminal at the output's trips on the way down and on the way back up
      let cn = v(C$comp)/vdd_mean
      let vdn = 1
      let vup = 1
      meas tran vdn find v(ACD$comp) when cn=0.5 rise=1 from=$w1 to=$w2
      meas tran vup find v(ACD$comp) when cn=0.5 fall=1 from=$w2 to=$w3
      if vdn = 1 | vup = 1
        echo "Error: no trip, comparator $comp, code $code, VRECT $vr V"
        quit 1
      end
      let k = $comp - 1
      if $code = 0
        let th0[k] = (vdn + vup)/2*1000
      else
        let th31[k] = (vdn + vup)/2*1000
      end
    end
  end

  * keep the narrowest range and the extreme steps
  foreach comp 1 2
    let k = $comp - 1
    let c0 = th0[k]
    let c31 = th31[k]
    let step = (c31 - c0)/31
    echo "VRECT $vr V, comparator $comp: code 0 at $&c0 mV, code 31 at $&c31 mV, $&step mV a code"
    if c0 > worst0
      let worst0 = c0
    end
    if c31 < worst31
      let worst31 = c31
    end
    if step < lsb_lo
      let lsb_lo = step
    end
    if step > lsb_hi
      let lsb_hi = step
    end
  end
end

* An offset up to range_up_mv that raises the threshold, or up to range_down_mv that lowers it,
* still leaves a code on the other side of zero.
let range_up_mv = -worst0
let range_down_mv = worst31
let lsb_min_mv = lsb_lo
let lsb_max_mv = lsb_hi
print range_up_mv range_down_mv lsb_min_mv lsb_max_mv
quit 0
.endc
.end
