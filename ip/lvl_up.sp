* Level shifter, VDD to VRECT

.subckt lvl_up IN OUT OUTB VDD VRECT VSS

* input inverter at VDD
* hv devices throughout; 1.08 V still turns the hv nMOS fully on
XMPI INB IN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1  $ sized for a 2:1 drive ratio
XMNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ half of XMPI

* cross-coupled latch at VRECT
* pull-downs 8x wider than the pMOS keepers so that 1.08 V on a gate flips a 2.9 V latch
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2  $ 8 x the keeper width, flips the latch
XMN2 OUT INB VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2  $ as XMN1
XMP1 OUTB OUT VRECT VRECT sg13_hv_pmos w=0.5u l=0.8u ng=1   $ long keeper, weak against the pull-down
XMP2 OUT OUTB VRECT VRECT sg13_hv_pmos w=0.5u l=0.8u ng=1  $ as XMP1

* wire loads
XC1 OUT VSS cparasitic c=2f                          $ estimated wire load
XC2 OUTB VSS cparasitic c=2f                         $ as XC1
.ends lvl_up
