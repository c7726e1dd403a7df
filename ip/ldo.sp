* LDO regulator, 1.8 V from VRECT

.subckt ldo VRECT VREG VSNS VREF VSS IB EN

* bias input and mirrors
XMB0 IB IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1          $ takes the 5 uA from the bias block
XMB1 NB IB VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1          $ 1.25 uA to the nMOS side
XMB2 NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMB3 PG IB VRECT VRECT sg13_hv_pmos w=24u l=2u ng=6         $ 30 uA buffer pull-up

* symmetrical OTA, FB on the side that drives OUT up
XMT TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2             $ 8 x XMB2, 10 uA tail
XM1 D1 VRS TAIL VSS sg13_hv_nmos w=20u l=1u ng=2           $ wide for gm/I near weak inversion
XM2 D2 FB TAIL VSS sg13_hv_nmos w=20u l=1u ng=2
XM3 D1 D1 VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1
XM4 D2 D2 VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1
XM5 D5 D1 VRECT VRECT sg13_hv_pmos w=8u l=0.5u ng=2          $ B = 2
XM6 OUT D2 VRECT VRECT sg13_hv_pmos w=8u l=0.5u ng=2          $ B = 2, short L holds the OTA gain near 40 dB
XM7 D5 D5 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
XM8 OUT D5 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1           $ small drain to keep the OTA pole above 5 MHz

* source-follower buffer to the pass gate
* Tie the body to the source: the lowest VSG leaves room for the pass gate at 200 mV dropout.
XMF VSS OUT PG PG sg13_hv_pmos w=60u l=0.45u ng=6         $ 0.39 mS at 30 uA, pass-gate pole near 7 MHz

* pass device
* The loop crosses near 2 MHz at 10 mA, so the OTA gain is held low and the output pole dominates.
XMP VREG PG VRECT VRECT sg13_hv_pmos w=4500u l=0.4u ng=450 $ 10 mA at 200 mV and 1.0 V VSG at ss_cold, shortest L for less gate

* on-chip decoupling at VREG
* The 1 nH lead of the off-chip capacitor lets each switching edge of the rectifier reach VREG
* through the pass device as a spike of about 80 mV and 1 ns. 100 pF on chip absorbs it.
XCD1 VREG VSS cap_cmim w=130u l=130u  $ 25 pF
XCD2 VREG VSS cap_cmim w=130u l=130u
XCD3 VREG VSS cap_cmim w=130u l=130u
XCD4 VREG VSS cap_cmim w=130u l=130u

* feedback divider, 1.8 V to 1.2 V, three equal units
XR1 VSNS FB VSS rhigh w=1u l=150u b=0                       $ 3 uA, above the pass leakage at ff_hot
XR2 FB FM VSS rhigh w=1u l=150u b=0
XR3 FM VSS VSS rhigh w=1u l=150u b=0

* enable
* With EN low both pull-ups hold the buffer and the pass gate at VRECT, so the pass device is off.
XME1 PG EN VRECT VRECT sg13_hv_pmos w=24u l=0.45u ng=4      $ lifts the 9 pF gate in a few ns
XME2 OUT EN VRECT VRECT sg13_hv_pmos w=2u l=0.45u ng=1      $ turns the follower off
XMEP ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.45u ng=1
XMEN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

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
XC1 PG VSS cparasitic c=50f
XC2 OUT VSS cparasitic c=5f
XC3 FB VSS cparasitic c=5f
XC4 ENB VSS cparasitic c=2f
.ends ldo
