# Power switch

The power switch is one HV transistor drawn from the kit's own multi-finger PCell, so neighbouring fingers share their source and drain diffusion. `pumrect.primitives.switch` takes the device kind, the finger width and length, the finger count and the number of rows, and places one PCell with an even share of the fingers in each row. Every row then starts and ends with a source column, which is also what the kit's model assumes for the junction areas of an even `ng`. The schematic is a single instance such as `XM1 D G S B sg13_hv_pmos w=400u l=0.45u ng=40`.

The active diode's switch, `pumrect_ad_switch`, is a 400 um / 0.45 um PMOS in two rows of twenty 10 um fingers. Its drain is the NVC side, its source the VOUT side, and its bulk the bulk regulator's node.

## Ports

| Port | Layer | Description |
|---|---|---|
| D | Metal2 | Drain strip at the right of the rows |
| S | Metal2 | Source strip at the left of the rows |
| G | Metal1 | Gate bus below the first row and above the last, joined on Metal1 |
| B | Metal1 | Bulk, the top side of the guard ring (n-well ring for PMOS, substrate ring for NMOS) |

## Layout

Each row has a Metal2 drain bar over the lower half of its active and a source bar over the upper half. Every diffusion column has its own Metal1 strap over the whole finger and Via1 cuts only under the bar of its net, so the Metal1 of a column carries no more than what its far half collects. The source bars run left into the S strip and the drain bars right into the D strip.

The gate fingers end in poly bands below and above every row, so the rows share the bands between them. Each band has a row of contacts and a Metal1 bus, and the buses meet in Metal1 straps at both ends of the rows. The G pin is therefore one metal net, labelled on the lowest and the highest bus.

The straps are sized for a peak current of 3 mA shared evenly by the fingers, against the maximum current densities of the SG13G2 Process Specification (section 2.15, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 and 0.4 mA a Via1. The generator refuses a size whose finger pitch or finger width cannot hold the straps, and the `peak` argument sets another design current.

| Strap | Carries | pumrect_ad_switch |
|---|---|---|
| S and D strips | the whole peak | 1.5 um |
| Bars | the row's share | 4.85 um (1.5 mA needs 0.75 um) |
| Column Metal1 | far half of two fingers | 0.26 um (0.08 mA) |
| Via1 a column | two fingers | 12 cuts (0.15 mA) |

## Figures

On-resistance is simulated on the committed schematic at tt and 27 C, with the bulk on the source and 10 mV across the switch (`tests/cases/switch_ron.sp`). The hand figure uses the square law with a k' of 27 uA/V², which follows from the process specification's 240 uA/um saturation current of a 10 x 0.4 um HV PMOS, and a threshold of -0.65 V.

| Vgs | Simulated | Hand |
|---|---|---|
| -3.3 V | 13.3 ohm | 15.5 ohm |
| -2.8 V | 15.0 ohm | |
| -2.2 V | 18.4 ohm | 26.6 ohm |
| -1.4 V | 31.8 ohm | |

The hand figure is high because the saturation current that k' comes from is already cut by velocity saturation, and more so at -2.2 V, where the model's mobility loss to the gate field is smaller. The switch is inside the 15 to 30 ohm window of the plan from about -1.5 to -2.8 V and a little below it at -3.3 V. By hand, the straps add well under 1 ohm (88 mohm/sq on Metal2, 115 mohm/sq on Metal1).

The gate takes 2.6 pC from 3.3 V to 0 V with both diffusions at 3.3 V, which is 0.78 pF on average, before wiring. The layout figures below are from `signoff run signoff/rectifier.toml --only drc,lvs,pex,lef,rebuilt` on commit 8bae18c.

| Cell | Size | Area | Wiring |
|---|---|---|---|
| pumrect_ad_switch | 24.34 x 25.64 um | 624 um2 | 104.3 fF |
| pumrect_switch_pmos_w5_l0p45_f16 | 21.02 x 9.92 um | 209 um2 | 27.8 fF |
| pumrect_switch_nmos_w4_l0p45_f8 | 13.68 x 8.22 um | 112 um2 | 13.9 fF |
