# Negative-voltage converter

The converter folds the piezo voltage into one polarity. Two NMOS switches ground whichever input is low, and two PMOS switches pass whichever input is high to NVC. Each gate is driven by the other input, so the stage needs no control. The schematic is `cells/pumrect_nvc.spice` and the layout comes from `pumrect.blocks.nvc.nvc()`, which refuses a schematic other than the one it draws.

## Ports

| Port | Layer | Description |
|---|---|---|
| INP | Metal4 | Piezo terminal, strap from the left edge |
| INN | Metal4 | Piezo terminal, strap from the right edge |
| NVC | Metal4 | Output to the active diode and the PMOS wells, strap along the top edge |
| VSS | Metal4 | Ground and substrate, strap along the bottom edge |

## Devices

| Instance | Cell | Size | D | G | S and B |
|---|---|---|---|---|---|
| XMNP | pumrect_switch_nmos_w10_l0p45_f10 | 100 um / 0.45 um, 10 fingers | INP | INN | VSS |
| XMNN | pumrect_switch_nmos_w10_l0p45_f10 | 100 um / 0.45 um, 10 fingers | INN | INP | VSS |
| XMPP | pumrect_switch_pmos_w10_l0p45_f30_r3 | 300 um / 0.45 um, 3 rows of 10 fingers | INP | INN | NVC |
| XMPN | pumrect_switch_pmos_w10_l0p45_f30_r3 | 300 um / 0.45 um, 3 rows of 10 fingers | INN | INP | NVC |

## Layout

The block has one column for each input, INP on the left and INN on the right. Each column holds the NMOS switch at the bottom and the PMOS switch above it, both of which drain to the column's input, so one Metal3 strap over both drain strips joins them. The NMOS sources run down on Metal3 to the VSS strap and the PMOS sources up to the NVC strap. Each source strap also takes Via1 and Via2 down to the top or bottom side of its switch's ring, so the NMOS rings are tied to VSS and the PMOS n-well rings to NVC.

The gates cross over in a channel between the NMOS and the PMOS row. Each switch has a tap on the gate bus that faces the channel, and two Metal2 tracks take INN from the right column's drain strap to the left column's gates and INP the other way. The channel is 1.5 um high, which also keeps the PMOS well 0.88 um from the NMOS rings (NW.f1 asks for 0.62 um) and the thick-oxide layers 0.96 um apart (TGO.e, 0.86 um).

The rings of a row stand 0.3 um apart and are not merged. A shared side would need the contacts of both rings on one line, and the primitive spreads them evenly over its own width, so they would come closer than Cnt.b allows. The n-wells and the thick oxide of the PMOS rings overlap across the gap, and a pSD fill joins the implant of the NMOS rings.

Every strap that carries the peak is 1.5 um wide, which holds 3 mA at 2 mA/um on Metal2 to Metal4, and every Via3 junction has nine cuts (3.6 mA at 0.4 mA a cut). The gate taps and tracks carry only gate charge and are of the narrow width. Metal5 is left free for the rectifier's straps over the block.

## Figures

The figures are from `signoff run --only drc,lvs,pex,lef` on a configuration that lists the converter and its two switch cells, on commit d95e1e9. DRC, LVS, PEX and the LEF check passed.

| Figure | Value |
|---|---|
| Size | 31.14 x 51.19 um (1594 um2) |
| Wiring, whole cell | 237.4 fF |
| Wiring, INP and INN to NVC | 74.7 and 73.5 fF |
| Wiring, INP and INN to VSS | 28.0 and 29.6 fF |
| Wiring, INP to INN | 31.5 fF |

Nearly all of the wiring capacitance is inside the switch cells, which have 29.4 fF (NMOS) and 89.5 fF (PMOS) on their own, so the block's routing adds little.
