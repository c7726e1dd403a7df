* Rectifier bridge

* The coil, VRECT and VSS straps are the kit's Rparasitic resistors at the top level (ip/skorect.sp), between
* the pads and the core; the ports here are their inner ends.
.subckt rect_bridge AC1 AC2 SP S1 S2 VSS G1 G2

* cross-coupled pMOS to SP
XMP1 AC1 AC2 SP SP sg13_hv_pmos w=9600u l=0.4u ng=480  $ 0.96 ohm at ss_hot, VSG 2.05 V (9.2 ohm mm); four rows of 120 fingers
XMP2 AC2 AC1 SP SP sg13_hv_pmos w=9600u l=0.4u ng=480  $ as MP1

* on-chip decoupling at the pMOS sources
* It carries the fast edges of the switch current, which the 1 nH lead of the off-chip capacitor
* would otherwise turn into 0.2 V spikes on VRECT. Units of 5400 um2 stay under the 5625 um2 that
* the kit allows one MIM, and 24 of them give 196 pF, twelve beside each leg.
XCD1 SP VSS cap_cmim w=75u l=72u  $ 8.2 pF
XCD2 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD3 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD4 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD5 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD6 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD7 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD8 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD9 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD10 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD11 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD12 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD13 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD14 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD15 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD16 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD17 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD18 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD19 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD20 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD21 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD22 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD23 SP VSS cap_cmim w=75u l=72u  $ as XCD1
XCD24 SP VSS cap_cmim w=75u l=72u  $ as XCD1

* nMOS switches
XMN1 AC1 G1 S1 VSS sg13_hv_nmos w=1200u l=0.45u ng=120  $ 2.27 ohm at ss_hot, VGS 2.05 V; 2.2 pF of gate
XMN2 AC2 G2 S2 VSS sg13_hv_nmos w=1200u l=0.45u ng=120  $ as MN1
.ends rect_bridge
