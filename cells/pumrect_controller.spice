* pumrect_controller: bias, comparator and the switch-gate driver
* The driver has its own supply pin VDRV, so its edge current never flows in the comparator's VOUT line.

.subckt pumrect_controller NVC VOUT VDRV VB GATE VSS
Xbias VOUT NBIAS READY VSS pumrect_bias
Xcomparator NVC VOUT VB NBIAS READY OUT VSS pumrect_comparator

* driver, tapered by four into the switch gate
XMD1P OUTB OUT VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XMD1N OUTB OUT VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMD2P1 GATE OUTB VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XMD2P2 GATE OUTB VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XMD2P3 GATE OUTB VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XMD2P4 GATE OUTB VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XMD2N1 GATE OUTB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMD2N2 GATE OUTB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
.ends
