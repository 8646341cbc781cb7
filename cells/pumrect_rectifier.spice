* pumrect_rectifier: two-stage active rectifier, NVC followed by the active diode

.subckt pumrect_rectifier INP INN VOUT VSS
Xnvc INP INN NVC VSS pumrect_nvc
Xdiode NVC VOUT VSS pumrect_active_diode
.ends
