* Test-only rectifier: the near-ideal bridge with a current into VOUT that overflows from 200 us on,
* so that ngspice gives up on the transient long before its stop time
.model near_ideal d(is=1e-15 n=0.01)

.subckt pumrect_rectifier INP INN VOUT VSS
D1 INP VOUT near_ideal
D2 INN VOUT near_ideal
D3 VSS INP near_ideal
D4 VSS INN near_ideal
Bstop VOUT VSS I = time > 200u ? exp(1e4 * v(VOUT)) : 0
Xdiode VOUT VSS resting_gate
.ends

.subckt resting_gate VOUT VSS
Rgate GATE VOUT 100k
.ends
