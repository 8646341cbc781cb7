# Rectifier layout

The rectifier is the converter and the active diode joined by straps on Metal4 and Metal5, inside one substrate ring. The schematic is `cells/pumrect_rectifier.spice` and the layout comes from `pumrect.blocks.rectifier.rectifier()`, which refuses a schematic other than the converter followed by the active diode.

## Floorplan

```
        VSS (Metal5, pin)  ==================
  INP   ===============    [  converter    ]  INN
  (Metal5, pin)            [ upside down   ]  (Metal5, pin)
                           ===== NVC =======
   |                       NVC (Metal5) ====
   | VSS column            [reg][byp][switch]
   | (Metal5)              VOUT (Metal5, pin)
   |   [          controller              ]
   |   [                                   ]
  VSS (Metal5) ======================================
  substrate ring round everything, tied under the bottom strap
```

The active diode sits at the origin with its controller at the bottom and its row of PMOS cells above. The converter stands upside down over the right end of that row, so its NVC strap faces the active diode's NVC strap across a 1.5 um gap, right over the switch's drain. The gap is filled with Metal4, which makes one NVC strap 4.5 um tall, and it keeps the converter's wells (on NVC) 3 um from the switch's well (on VB), where NW.b1 asks for 1.8 um. The converter's inputs leave at its sides, INP to the left edge of the block and INN to the right edge.

The piezo current runs from INP through the converter's PMOS switch into NVC, through the active diode's switch into the VOUT strap and out at the VOUT pin, and back from the load through the VSS pin over the converter and its NMOS switch to INN. Every piece of that loop is a few microns of strap, except INP, which crosses the empty corner over the controller to reach the left edge. The corner is empty because the converter is as tall as the PMOS row and the channel together, and it is left free so that the converter can stand right over the switch.

The controller's ground is the active diode's VSS strap along the bottom edge. A Metal5 column left of the converter joins it to the VSS strap at the top. It carries only the controller's current and the gate driver's edges, so the load current never flows under the controller. The comparator senses the switch at its own strips inside the active diode, and the gate driver takes its supply from the VOUT strap (see the active diode page, Sensing), which the rectifier leaves as it is.

A substrate ring of p+ on VSS runs 2.5 um outside both blocks. It is tied to VSS by a stack of Metal1 to Metal5 with vias at every level along its bottom side, under the bottom VSS strap. Each block keeps its own rings inside.

## Straps

The piezo current peaks at 2 pi f Cp vin, 3.1 mA at a 2.5 V source. Every Metal5 strap is sized for 6 mA at the 2 mA/um of the kit's tech LEF (3 um or more), and every Via4 junction onto the Metal4 under it holds at least eight cuts at 0.4 mA a cut. The Metal4 straps inside the blocks are 1.5 um wide (3 mA at 2 mA/um).

| Net | Strap | Size | Current |
|---|---|---|---|
| INP | Metal5 over Metal4, left edge to the converter's INP strap | 55.5 x 6 um | 3.1 mA peak |
| INN | Metal5 over Metal4, over the converter's INN strap at the right edge | 3.4 x 6 um | 3.1 mA peak |
| NVC | Metal4 fill between the two NVC straps, Metal5 over them and the upper half of the PMOS row | 31.1 x 10.5 um | 3.1 mA peak |
| VOUT | Metal5 over the active diode's VOUT strap, from the converter's left edge to the right edge | 31.1 x 7.5 um | 3.1 mA peak into the load capacitor, 0.11 mA mean into the load |
| VSS, top | Metal5 over the converter's VSS strap, from the column to the right edge | 36.1 x 3 um | 3.1 mA peak of load return |
| VSS, column | Metal5 beside the converter, bottom strap to top strap | 3 x 206 um | controller and gate driver only |
| VSS, bottom | Metal5 over the active diode's VSS strap and the ring's tie | 93.6 x 7.3 um | controller and gate driver only |

At the kit's 0.103 ohm per square for Metal4 and Metal5, the INP strap is about 1 ohm and each of the others well under that, against the 14 to 26 ohm of the switch. The VSS column is about 7 ohm, but only the driver's edge current of a few hundred microamperes crosses it.

## Ports

| Port | Layer | Place |
|---|---|---|
| INP | Metal5 | left edge, at the converter's height |
| INN | Metal5 | right edge, at the converter's height |
| VOUT | Metal5 | right edge, over the active diode's VOUT strap |
| VSS | Metal5 | top edge, over the converter |

## Figures

From `signoff run signoff/rectifier.toml --only drc,lvs,pex,lef` on commit 2013ddb: DRC, LVS and the LEF check passed, and LVS matched 139 devices and 4 ports.

| Figure | Value |
|---|---|
| Size | 99.40 x 211.85 um (21058 um2), ring included |
| Wiring, whole cell | 1287 fF |
| Transistors in the extracted netlist | 182 fingers, 39 transistors once merged |

The rows simulate Magic's netlist with the parallel fingers of each transistor merged into one multi-finger device (`pumrect.extracted`). Magic writes each gate finger as a transistor, and PSP103 gives each seven inner nodes, so the merged netlist has about a fifth of the matrix. Its wiring capacitors are Magic's, unchanged. A tt rect run on the merged netlist gave VCE 89.50 %, PCE 93.09 % and 0.125 % reverse charge against 89.51 %, 93.40 % and 0.123 % on the unmerged one, both with KLU, in 69 s and 193 s of processor time.
