* Common-gate comparator with gate driver

.subckt cmp_cg SENSE VRECT VSS VDD IB TRA TRB CAL ACT GATE C

* bias mirror
XMPB IB IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1  $ 10 uA in, VSG near 0.9 V
XMPA TRA IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1  $ 10 uA, reference branch
XMPL TRB IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1  $ 10 uA, sense branch load
XMPX CLG IB VRECT VRECT sg13_hv_pmos w=0.4u l=2u ng=1  $ 1 uA for the clamp level

* CAL complement
XMPC CALB CAL VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XMNC CALB CAL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* input short
* The reference side gets the same switch as the sense side, always on, so both sources see one
* on-resistance in running and in CAL. The off dummy matches the leakage of the opened sense switch.
XSS SENSE CALB SI VSS sg13_hv_nmos w=8u l=0.45u ng=1  $ 250 ohm, little degeneration of the input surge
XSC SI CAL VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1  $ matches XSS
XSR REF VRECT VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1  $ matches XSS
XSD REF VSS VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1  $ off dummy, matches XSC

* common-gate input pair
XMA TRA TRA REF VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ near weak inversion at 16 uA, so the LSB follows kT/q
XMB TRB TRA SI VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ matches XMA

* hold the gate line
* Without it the gate-source capacitance of the input devices drags TRA along with the sense
* edge and halves the overdrive.
XCA1 TRA VSS cap_cmim w=16u l=16u  $ 0.38 pF, 6 times the input Cgs

* clamps on the first-stage output
* TRB swings only from about TRA - 0.4 V to 0.9 V, so it crosses back to the trip point in a
* fraction of a nanosecond at either edge instead of slewing from a rail.
XMX CLG CLG TRA VSS sg13_hv_nmos w=4u l=0.45u ng=1  $ clamp level, TRA plus one VGS
XMCL VRECT CLG TRB VSS sg13_hv_nmos w=4u l=0.45u ng=1  $ 1 uA at balance, tens of uA 0.2 V below
XMCH TRB TRB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ holds TRB near 0.8 V while the sense is high

* push-pull second stage
* A copy of XMB drives a pMOS mirror, so the output pulls up with the input surge
* instead of a fixed bias current.
XMB2 D TRA SI VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ matches XMB
XMPD D D VRECT VRECT sg13_hv_pmos w=4u l=0.4u ng=1  $ short, so D recovers fast at turn-off
XMKA D TRA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ 2.7 uA keeps D near its trip level while the sense is high
XMPO OUT D VRECT VRECT sg13_hv_pmos w=2u l=0.4u ng=1  $ 1:2, about 15 uA at balance
XMN5 OUT TRB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1  $ takes the XMPO balance current 30 mV above TRA

* gain inverters
XMP6 CMPB OUT VRECT VRECT sg13_hv_pmos w=4u l=0.4u ng=1
XMN6 CMPB OUT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP7 CMP CMPB VRECT VRECT sg13_hv_pmos w=8u l=0.4u ng=1
XMN7 CMP CMPB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* enable latch, EN = ACT and (EN or not CMP)
* It sets only while the comparator output is low, so the first active turn-on is a real crossing.
XMP8A ENB ACT VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XMP8B PEN EN VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XMP8C ENB CMPB PEN VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XMN8A ENB EN NACT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN8B ENB CMPB NACT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN8C NACT ACT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP9 EN ENB VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XMN9 EN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* turn-off lead
* While the switch is on under ACT, 3 uA more into TRB lowers the threshold by about 10 mV and
* speeds the TRB edge, so the switch opens ahead of the current reversal. CAL never sees it.
XMPLD LD IB VRECT VRECT sg13_hv_pmos w=1.2u l=2u ng=1  $ 3 uA
XMSLD TRB PG LD VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1

* pull-up predriver, PG = not (CMP and EN)
XMP10A PG CMP VRECT VRECT sg13_hv_pmos w=8u l=0.4u ng=1
XMP10B PG EN VRECT VRECT sg13_hv_pmos w=8u l=0.4u ng=1
XMN10A PG CMP N10 VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMN10B N10 EN VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2

* pull-down predriver, NG = not CMP and EN
XMP11A NN CMPB VRECT VRECT sg13_hv_pmos w=4u l=0.4u ng=1
XMP11B NN EN VRECT VRECT sg13_hv_pmos w=4u l=0.4u ng=1
XMN11A NN CMPB N11 VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMN11B N11 EN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMP12 NG NN VRECT VRECT sg13_hv_pmos w=24u l=0.4u ng=2
XMN12 NG NN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1

* output stage, off while EN is low
XMPF GATE PG VRECT VRECT sg13_hv_pmos w=160u l=0.4u ng=16  $ 2.2 pF to 0.7 V in 0.3 ns at tt
XMNF GATE NG VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10  $ 2.2 pF from VRECT to 0.7 V in 0.3 ns at tt

* hold the switch off while the latch is clear
* A passive drive from the opposite terminal closed this switch while the cross-coupled pMOS
* of the other leg still conducted, and 15 mA flowed back out of VRECT at tt. Until the latch
* arms, the switch stays off and its body diode carries the passive current.
XMNT GATE ENB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2  $ 75 ohm, holds 2.2 pF against the coupling of the drain edge

* down-shift to VDD
XMP13 CD CMP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMN13 CD CMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP14 C CD VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN14 C CD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
XCSI SI VSS cparasitic c=3f
XCA TRA VSS cparasitic c=3f
XCB TRB VSS cparasitic c=3f
XCO OUT VSS cparasitic c=1f
XCPG PG VSS cparasitic c=5f
XCNG NG VSS cparasitic c=5f
XCG GATE VSS cparasitic c=10f
XCC C VSS cparasitic c=2f
.ends cmp_cg
