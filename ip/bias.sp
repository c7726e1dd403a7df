* Beta-multiplier bias with start-up and bias-good flag

.subckt bias VRECT VSS VDD IB1 IB2 ID1 ID2 IBL RDY

* beta-multiplier core, 5 uA a branch at tt
* Use rppd, not rhigh: with its near-zero TC, I x R and so the trim LSB (unit current over input gm)
* rise about 28 % from -20 to 85 C, against about 60 % with rhigh.
XM1 VN VN VSS VSS sg13_hv_nmos w=20u l=4u ng=2       $ strong inversion, long L for the mirrors
XM2 VP VN VS VSS sg13_hv_nmos w=80u l=4u ng=8        $ K = 4, same finger as XM1
XM3 VN VP VRECT VRECT sg13_hv_pmos w=10u l=4u ng=2
XM4 VP VP VRECT VRECT sg13_hv_pmos w=10u l=4u ng=2
XR1 VS VSS VSS rppd w=1u l=60u b=0                   $ about 16 kohm, sets 5 uA

* start-up
* XMS2 holds ST high until the core current through XMS3 pulls it down, which ends the kick.
XMS1 VP ST VN VSS sg13_hv_nmos w=1u l=1u ng=1        $ kick from the pMOS gate into the nMOS gate
XMS2 ST VSS VRECT VRECT sg13_hv_pmos w=0.5u l=40u ng=1  $ weak pull-up, 0.3 uA at 2.0 V
XMS3 ST VN VSS VSS sg13_hv_nmos w=10u l=4u ng=1      $ half of XM1, sinks several times what XMS2 gives

* mirrored outputs, sunk from the consumers
XMB1 IB1 VN VSS VSS sg13_hv_nmos w=40u l=4u ng=4     $ 2 x XM1, 10 uA
XMB2 IB2 VN VSS VSS sg13_hv_nmos w=40u l=4u ng=4     $ 2 x XM1, 10 uA
XMD1 ID1 VN VSS VSS sg13_hv_nmos w=20u l=4u ng=2     $ 1 x XM1, 5 uA
XMD2 ID2 VN VSS VSS sg13_hv_nmos w=20u l=4u ng=2     $ 1 x XM1, 5 uA
XMBL IBL VN VSS VSS sg13_hv_nmos w=20u l=4u ng=2     $ 1 x XM1, 5 uA

* bias-good detector
* Both sides follow VN alone: a pMOS side taken from VP would see XM3 in triode at low VRECT and trip early.
* The degenerated nMOS side is 16 times the pMOS copy, four times K, so it wins at low current.
XMG0 PD VN VSS VSS sg13_hv_nmos w=10u l=4u ng=1      $ half of XM1, 2.5 uA
XMG4 PD PD VRECT VRECT sg13_hv_pmos w=20u l=4u ng=2
XMG1 DET PD VRECT VRECT sg13_hv_pmos w=10u l=4u ng=1 $ a quarter of XM1, 1.25 uA
XMG2 DET VN GS VSS sg13_hv_nmos w=80u l=4u ng=8      $ 4 x XM1 against a quarter of it
XRG GS VSS VSS rppd w=1u l=455u b=0                  $ 7.6 x XR1, trips near 60 % of the nominal current
XMG3 DET ST VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1    $ holds DET low while the core is off

* buffer in the VRECT domain
XMI1P DETB DET VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
XMI1N DETB DET VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI2P OK DETB VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
XMI2N OK DETB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* inverter pair at VDD, low whenever OK is low or VRECT is gone
XMI3P OKB OK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMI3N OKB OK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI4P RDY OKB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ drives the logic input and its wire
XMI4N RDY OKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
XC1 VN VSS cparasitic c=20f
XC2 VP VSS cparasitic c=10f
XC3 ST VSS cparasitic c=2f
XC4 DET VSS cparasitic c=2f
XC5 PD VSS cparasitic c=2f
XC6 RDY VSS cparasitic c=10f
.ends bias
