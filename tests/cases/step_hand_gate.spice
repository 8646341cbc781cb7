* Test-only rectifier: the near-ideal bridge with a switch gate set by a piecewise-linear source. In the last period of
* the step bench (1762.5 us to 1812.5 us) the gate falls at 1765 us and 1775 us, rises between them,
* and rises again at 1795 us, in the second half-period.
.model near_ideal d(is=1e-15 n=0.01)

.subckt pumrect_rectifier INP INN VOUT VSS
D1 INP VOUT near_ideal
D2 INN VOUT near_ideal
D3 VSS INP near_ideal
D4 VSS INN near_ideal
Xdiode VOUT VSS hand_gate
.ends

.subckt hand_gate VOUT VSS
Vshape SHAPE VSS pwl(0 1 1765u 1 1765.01u 0 1770u 0 1770.01u 1 1775u 1 1775.01u 0 1795u 0 1795.01u 1)
Bgate GATE VSS v = v(VOUT) * v(SHAPE)
.ends
