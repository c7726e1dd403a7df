* Rectifier bridge

* metal wire resistance
* This copies the kit's Rparasitic (aluminium tempco, res_rpara corner factor). signoff does not
* resolve Rparasitic in a schematic, so the bridge carries its own; the element stays R1 for probes.
.subckt wire_res 1 2 r=0
R1 1 2 r={r*res_rpara} tc1=3.53e-3
.ends wire_res

.subckt rect_bridge AC1 AC2 VRECT VSS G1 G2

* coil legs, pad to drains
* TopMetal2 at 11 mohm/sq, 20 um wide and 240 um long (12 sq, 0.13 ohm), plus vias: 0.15 ohm
XRAC1 AC1 D1 wire_res r=0.15
XRAC2 AC2 D2 wire_res r=0.15

* cross-coupled pMOS to VRECT
XMP1 D1 D2 SP SP sg13_hv_pmos w=9600u l=0.4u ng=480  $ 0.96 ohm at ss_hot, VSG 2.05 V (9.2 ohm mm)
XMP2 D2 D1 SP SP sg13_hv_pmos w=9600u l=0.4u ng=480  $ as MP1

* on-chip decoupling at the pMOS sources
* It carries the fast edges of the switch current, which the 1 nH lead of the off-chip capacitor
* would otherwise turn into 0.2 V spikes on VRECT.
XCD1 SP VSS cap_cmim w=180u l=180u  $ 49 pF
XCD2 SP VSS cap_cmim w=180u l=180u
XCD3 SP VSS cap_cmim w=180u l=180u
XCD4 SP VSS cap_cmim w=180u l=180u

* VRECT strap, both pMOS sources to the pad
* TopMetal2, 40 um wide and 360 um long (9 sq, 0.10 ohm); it carries both halves
XRVRECT SP VRECT wire_res r=0.1

* nMOS switches
XMN1 D1 G1 S1 VSS sg13_hv_nmos w=1200u l=0.45u ng=120  $ 2.27 ohm at ss_hot, VGS 2.05 V; 2.2 pF of gate
XMN2 D2 G2 S2 VSS sg13_hv_nmos w=1200u l=0.45u ng=120  $ as MN1

* VSS straps, one per switch
* TopMetal1 at 18 mohm/sq, 30 um wide and 150 um long (5 sq, 0.09 ohm), plus vias: 0.1 ohm
XRVSS1 S1 VSS wire_res r=0.1
XRVSS2 S2 VSS wire_res r=0.1

* wire loads
XCAC1 D1 VSS cparasitic c=60f
XCAC2 D2 VSS cparasitic c=60f
XCSP SP VSS cparasitic c=80f
XCG1 G1 VSS cparasitic c=15f
XCG2 G2 VSS cparasitic c=15f
.ends rect_bridge
