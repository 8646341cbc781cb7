* Test-only rectifier: a bridge of near-ideal diodes in place of pumrect_rectifier, with a switch
* gate that rests at VOUT
.model near_ideal d(is=1e-15 n=0.01)

.subckt pumrect_rectifier INP INN VOUT VSS
D1 INP VOUT near_ideal
D2 INN VOUT near_ideal
D3 VSS INP near_ideal
D4 VSS INN near_ideal
Xdiode VOUT VSS resting_gate
.ends

.subckt resting_gate VOUT VSS
Rgate GATE VOUT 100k
.ends
