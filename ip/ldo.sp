* LDO regulator, 1.8 V from VRECT

.subckt ldo VRECT VREG VSNS VREF VSS IB EN

* bias input and mirrors
XMB0 IB IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1          $ takes the 5 uA from the bias block
XMB1 NB IB VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1          $ 1.25 uA to the nMOS side
XMB2 NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1              $ diode for the 1.25 uA of XMB1
XMB3 PG IB VRECT VRECT sg13_hv_pmos w=24u l=2u ng=6         $ 30 uA buffer pull-up

* symmetrical OTA, FB on the side that drives OUT up
XMT TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2             $ 8 x XMB2, 10 uA tail
XM1 D1 VRS TAIL VSS sg13_hv_nmos w=20u l=1u ng=2           $ wide for gm/I near weak inversion
XM2 D2 FB TAIL VSS sg13_hv_nmos w=20u l=1u ng=2             $ matches XM1
XM3 D1 D1 VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1         $ diode load, 5 uA at balance
XM4 D2 D2 VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1         $ matches XM3
XM5 D5 D1 VRECT VRECT sg13_hv_pmos w=8u l=0.5u ng=2          $ B = 2
XM6 OUT D2 VRECT VRECT sg13_hv_pmos w=8u l=0.5u ng=2          $ B = 2, short L holds the OTA gain near 40 dB
XM7 D5 D5 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1             $ mirror diode, 10 uA from XM5
XM8 OUT D5 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1           $ small drain to keep the OTA pole above 5 MHz

* source-follower buffer to the pass gate
* Tie the body to the source: the lowest VSG leaves room for the pass gate at 200 mV dropout.
XMF VSS OUT PG PG sg13_hv_pmos w=60u l=0.45u ng=6         $ 0.39 mS at 30 uA, pass-gate pole near 7 MHz

* dropout drive
* The follower cannot take the pass gate under its own VSG, about 0.7 V, so as VRECT falls under
* about 1.4 V the pass device turns off and only the quiescent current drains VRECT after a field
* loss. When the OTA is driven hard, with the FB side under an eighth of the tail, the pass gate is
* pulled to VSS and VREG follows VRECT down. The sink is a current, 40 uA against the 30 uA of
* XMB3, so the gate moves about 1 V/us and lets go as soon as the OTA comes back.
XMDS DS D2 VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1        $ a quarter of the FB-side current
XMDR DS NB VSS VSS sg13_hv_nmos w=1u l=8u ng=1              $ about 0.3 uA, an eighth of the tail through XMDS
XMDP DY DS VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1        $ inverter, DS to DY
XMDN DY DS VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1          $ half of XMDP
XMDG PG DY DA VSS sg13_hv_nmos w=4u l=0.45u ng=1            $ as XMDE, passes the sink in dropout
XMDE DA EN DB VSS sg13_hv_nmos w=4u l=0.45u ng=1           $ off with EN low, where XME1 holds the gate high
XMDI DB NB VSS VSS sg13_hv_nmos w=32u l=2u ng=4             $ 32 x XMB2, 40 uA

* pass device
* The loop crosses near 2 MHz at 10 mA, so the OTA gain is held low and the output pole dominates.
XMP VREG PG VRECT VRECT sg13_hv_pmos w=4500u l=0.4u ng=450 $ 10 mA at 200 mV and 1.0 V VSG at ss_cold, shortest L for less gate

* on-chip decoupling at VREG
* The 1 nH lead of the off-chip capacitor leaves VREG's edges to the on-chip capacitance. Near
* dropout (ss_hot, 10 mA, VRECT 1.83 V) the pass device is in triode and passes the VRECT edges of
* +130 and -85 mV: with 100 pF they took VREG 55 mV under its mean, with 1 nF 16 mV (ldo_edge
* replaying the VRECT of top at ss_hot on the extracted core). About 0.68 mm2 of MIM.
XCD VREG VSS cap_cmim w=260u l=260u m=10  $ 10 x 100 pF

* feedback divider, 1.8 V to 1.2 V, three equal units
XR1 VSNS FB VSS rhigh w=1u l=150u b=0                       $ 3 uA, above the pass leakage at ff_hot
XR2 FB FM VSS rhigh w=1u l=150u b=0                         $ as XR1
XR3 FM VSS VSS rhigh w=1u l=150u b=0                        $ as XR1

* enable
* With EN low both pull-ups hold the buffer and the pass gate at VRECT, so the pass device is off.
XME1 PG EN VRECT VRECT sg13_hv_pmos w=24u l=0.45u ng=4      $ lifts the 9 pF gate in a few ns
XME2 OUT EN VRECT VRECT sg13_hv_pmos w=2u l=0.45u ng=1      $ turns the follower off
XMEP ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.45u ng=1      $ EN inverter, small logic
XMEN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1        $ half of XMEP

* soft start
* The OTA sees VREF through an RC that EN low holds at VSS. Once enabled, the set point ramps up
* from zero, so VREG rises from below to 1.8 V and never overshoots; with no load only the
* divider would discharge an overshoot from the 220 nF. The RC also keeps VRECT's edges, coupled
* through the input pair, off the host reference. The ramp's tail sets how soon VREG stops moving,
* and rhigh nearly doubles at ss_cold, so the time constant is kept short.
XRS VREF VRS VSS rhigh w=1u l=112u b=0                      $ 150 kohm, 0.3 us with XCS
XCS VRS VSS cap_cmim w=36u l=36u                            $ 2 pF
XMES VRS ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1            $ long, so its leakage leaves VRS alone

* wire loads
XC1 PG VSS cparasitic c=50f                                 $ estimate, PG spans the wide pass device
XC2 OUT VSS cparasitic c=5f                                 $ estimate, OUT to the follower gate
XC3 FB VSS cparasitic c=5f                                  $ estimate, divider tap to XM2
XC4 ENB VSS cparasitic c=2f                                 $ estimate, ENB to XMES
.ends ldo
