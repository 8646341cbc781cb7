* pumrect_active_diode, cut off part way through XMB and missing the rest of the deck

.subckt pumrect_active_diode NVC VOUT VSS
XMS NVC GATE pumrect_ad_switch
XMB VB VOUT NVC
