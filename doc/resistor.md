# rppd resistor

`pumrect.primitives.resistor.resistor(width, length, segments)` draws a large rppd resistor as a string of straight segments in series. Every segment is the kit's rppd PCell with no bends (b=0), width x length um, and the segments stand side by side 0.18 um apart (Gat.b, the PCell's own minimum stripe space). Their contact pads are joined on Metal1, at the top and the bottom in turn, so the string folds like a serpentine without any poly bend. A substrate ring around the string ties the bulk of every segment to B.

We use unbent segments because the PCell's own serpentine (b of 2 or more, stripes closer than 0.4 um) pushes its contacts out and shortens the stripes, and the model then only estimates what each bend adds. A straight segment has exactly the w and l that its netlist line gives, and both Magic and the kit's KLayout deck extract it that way.

For example, `resistor(0.5, 40.0, 48)` gives `pumrect_res_rppd_w0p5_l40_s48`, about 1 Mohm.

## Ports

| Port | Description |
|---|---|
| PLUS | First segment's bottom end, a Metal3 pin on the ring's bottom side |
| MINUS | Last segment's free end, on the bottom side for an even segment count and on the top side for an odd one |
| B | Bulk of every segment, the substrate ring, with a Metal3 pin on the ring's left side and the label on its top Metal1 |

The bulk of an rppd is the substrate under its body, which both extractors connect to the p-well. Only the ring ties it to B, and without the ring LVS reports B as open.

## Netlist

The SPICE view has one line per segment and never uses m. Segment k runs from net N(k-1) to Nk, with PLUS and MINUS at the ends:

```
XR1 PLUS N1 B rppd w=0.5u l=40u b=0
XR2 N1 N2 B rppd w=0.5u l=40u b=0
...
XR48 N47 MINUS B rppd w=0.5u l=40u b=0
```

## Sizing

At tt (res_typ, 260 ohm per square) and 27 C a segment simulates as

R = 260 * l / (w + 0.012) + 70 / w ohm (w and l in um),

where the model widens the body by 12 nm and each contact head adds 35 ohm um / w. The PCell's own label widens it by only 6 nm, so it reads about 1.2 % higher. The res_bcs and res_wcs sections move the sheet resistance to 234 and 286 ohm per square.

A cell of N segments is N (w + 0.18) + 3.02 um wide and l + 4.02 um tall. The string itself takes N (w + 0.18) + 0.22 um by l + 1.22 um, and the ring, its 1 um clearance and the pSD around the ring add 1.4 um on every side.

| Cell | Simulated at tt | Hand estimate (kit's CbResCalc) | Area | Area per Mohm |
|---|---|---|---|---|
| pumrect_res_rppd_w0p5_l10_s8 | 41.75 kohm | 42.23 kohm | 118.6 um2 | 2840 um2 |
| pumrect_res_rppd_w0p5_l40_s48 | 981.7 kohm | 993.3 kohm | 1570 um2 | 1600 um2 |

Inside the ring a string of 0.5 um x 40 um segments costs about 1380 um2 per Mohm, so a larger resistor tends to that figure. For example, 96 such segments (1.96 Mohm) take 68.3 um x 44.0 um, or 1530 um2 per Mohm.

## Sign-off

Both gallery cells pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/rectifier.toml --only drc,lvs,pex,lef,rebuilt` on commit d53a5a0. Magic extracts each segment's body as a net of its own, which floats in the extracted netlist (signoff ties it down through 1e15 ohm) and takes part of the wiring capacitance, about 1 fF to B for a 10 um segment. That share hardly loads PLUS, MINUS or the joins, and the r3_cmc model holds the body's own capacitance to the substrate. The extracted long cell simulates at the same 981.7 kohm as its schematic.
