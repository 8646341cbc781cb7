* Test-only controller: the switch gate rests at VSS through a resistor, and from 20 us on a current
* into a node fed from VOUT grows faster than any voltage can carry it away, so the transient has no
* solution and ngspice gives up on it long before its stop time
.subckt pumrect_controller NVC VOUT VDRV VB GATE VSS
Rgate GATE VSS 100k
Rfeed VOUT STOP 1k
Cstop STOP VSS 1p
Bstop VSS STOP I = time > 20u ? exp(1e4 * v(STOP)) : 0
.ends
