* pumrect_active_diode: PMOS switch from NVC to VOUT with its controller, bulk regulator and bypass

.subckt pumrect_active_diode NVC VOUT VSS
* switch, drain at NVC and source at VOUT
XMS NVC GATE VOUT VB pumrect_ad_switch

* The well rests on VOUT through the second device, whose gate is at VSS. The first, gated from VOUT,
* pulls towards NVC only weakly, so from a VOUT of 1.4 V up the well stays within 0.1 V of VOUT while
* the bypass conducts. A pair gated by each other's side left the well floating while the switch
* conducted, where the switch's gate edge pulled it 0.3 V below VOUT.
XMB VB VOUT NVC VB VSS VOUT VB pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1

* bypass diode from NVC to VOUT, which charges VOUT until the controller runs
XMY VOUT VOUT NVC VB pumrect_switch_pmos_w5_l0p45_f8

* The driver is fed from VOUT beside the comparator's own VOUT line. The comparator's well is tied to
* VOUT, not to VB, because every gate edge of the switch moves VB by about 0.3 V.
Xcontroller NVC VOUT VOUT VOUT GATE VSS pumrect_controller
.ends
