* Test-only rectifier: the converter followed by an ideal switch from NVC to VOUT in place of the
* active diode. The switch opens when NVC falls below VOUT + {turn_off} and closes again when NVC
* rises above VOUT + {turn_on}, so its turn-off offset is forced. A second switch of the same
* model pulls GATE low while the first one is closed.
.model forced sw(vt={(turn_on + turn_off) / 2} vh={(turn_on - turn_off) / 2} ron=15 roff=1G)

.subckt pumrect_rectifier INP INN VOUT VSS
Xnvc INP INN NVC VSS pumrect_nvc
Xdiode NVC VOUT VSS forced_diode
.ends

.subckt forced_diode NVC VOUT VSS
Sswitch NVC VOUT NVC VOUT forced
Sgate GATE VSS NVC VOUT forced
Rgate GATE VOUT 100k
.ends
