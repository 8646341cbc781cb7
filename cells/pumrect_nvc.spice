* pumrect_nvc: cross-coupled negative-voltage converter, each input gating the other side's switches

.subckt pumrect_nvc INP INN NVC VSS
* the low input is grounded
XMNP INP INN VSS VSS pumrect_switch_nmos_w10_l0p45_f10
XMNN INN INP VSS VSS pumrect_switch_nmos_w10_l0p45_f10

* the high input is passed to NVC, the highest node of the stage and so the PMOS well
XMPP INP INN NVC NVC pumrect_switch_pmos_w10_l0p45_f30_r3
XMPN INN INP NVC NVC pumrect_switch_pmos_w10_l0p45_f30_r3
.ends
