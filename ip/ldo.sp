* LDO regulator, 1.8 V from VRECT

.subckt ldo VRECT VREG VSNS VREF VSS IB

* bias input and mirrors
XMB0 IB IB VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1          $ takes the 5 uA from the bias block
XMB1 NB IB VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1          $ 1.25 uA to the nMOS side
XMB2 NB NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMB3 PG IB VRECT VRECT sg13_hv_pmos w=24u l=2u ng=6         $ 30 uA buffer pull-up

* symmetrical OTA, FB on the side that drives OUT up
XMT TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2             $ 8 x XMB2, 10 uA tail
XM1 D1 VREF TAIL VSS sg13_hv_nmos w=20u l=1u ng=2          $ wide for gm/I near weak inversion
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

* wire loads
XC1 PG VSS cparasitic c=50f
XC2 OUT VSS cparasitic c=5f
XC3 FB VSS cparasitic c=5f
.ends ldo
