# Bias generator

The bias generator makes the controller's reference current from VOUT alone. It is a beta multiplier with an rppd resistor, and a small start-up circuit tells the comparator through READY when the current is up. The schematic is `cells/pumrect_bias.spice` and the layout comes from `pumrect.blocks.bias.bias()`.

## Ports

| Port | Description |
|---|---|
| VOUT | Supply, and the n-well of every PMOS |
| NBIAS | Gate of the generator's NMOS diode, which the comparator's sinks mirror |
| READY | Low at power-up, high at VOUT once the generator runs |
| VSS | Ground and substrate |

## Operation

XM1 is a diode-connected NMOS of 1 um / 10 um. XM2 is four such devices in parallel (XM2A to XM2D) with the same gate, and its source is degenerated to VSS by the resistor pumrect_res_rppd_w0p5_l40_s90 (90 segments of 0.5 um x 40 um in series). The PMOS mirror XM4 (diode, on P) and XM3 forces the same current into both branches. With four times the width at the same current, XM2 needs less gate-source voltage than XM1, and the resistor has to take up the difference. The current settles where I R equals Vgs(XM1) minus Vgs(XM2). In weak inversion that difference is n UT ln 4, so the current then depends only on the resistor and rises with temperature.

The loop has a second stable state in which no current flows, with NBIAS at VSS and P at VOUT. The start-up circuit moves it out of that state. At power-up READY is held at VSS by XMC, an NMOS of 2 um / 4 um used as a gate capacitor to VSS. With its gate low, XMS (1 um / 1 um) is on and injects current from VOUT into NBIAS. This turns on XM1 and XM2, P falls, and the PMOS mirror starts to conduct. XMR is a third copy of XM4 and so carries the generator's current. It charges XMC until READY reaches VOUT, which turns XMS off.

XMS was 0.3 um / 2 um until the comparator's branch sinks grew to 240 um2 of gate on NBIAS (comparator, Turn-off over mismatch). READY is coupled up to about 0.65 V while VOUT rises, so at ss -40 C with VOUT at 1.4 V the small injector had only about 0.75 V of gate drive, and NBIAS had reached only 0.54 V 34 us after power-up on the extracted controller (a rerun of the ramp bench's run at ss -40 C, 1.4 V and 2.7 mV/us with NBIAS, READY and GATE printed every 5 us, on a working copy with the new sinks and the old XMS that was not committed). The ramp bench then found the switch still off when its ramp began and printed no figure. With the wider and shorter XMS the same bench gave an opening of -254 ns on that working copy.

Once the generator runs, nothing flows in the start-up circuit. XMS has no gate drive, XMC is a capacitor, and XMR sits in triode with its drain at VOUT. In the comparator READY holds the starved inverter's output high through XMPU until the bias is ready.

## Layout

The block is drawn in three tiers and takes 85.18 um x 65.86 um (5610 um2), of which the resistor alone takes 2827 um2. The resistor sits at the bottom, placed upside down so that its PLUS and MINUS pins face up. Above it is the NMOS row in its substrate ring (VSS), and the PMOS row in its n-well ring (VOUT) is on top.

The NMOS row holds the matched group in common centroid between two dummies, with XMC beyond the right-hand dummy:

```
MDUM1 XM2A XM2B XM1 XM2C XM2D MDUM2 XMC
```

Every finger of the group is 1 um / 10 um and drawn the same way round, with its source on the left. The PMOS row holds the pair between its dummies, then XMR and XMS:

```
MDUM1 XM3 XM4 MDUM2 XMR XMS
```

The lower channel holds R and VSS on one Metal2 track. R comes from the NMOS row's pin on Metal3, straight down across the row, and meets PLUS at the resistor's left end. VSS joins MINUS, the resistor's ring and the NMOS row's ring at the resistor's right end. The PMOS row is placed with its NBIAS pin over the NMOS row's, so NBIAS, P and READY cross the upper channel in straight Metal3 columns. Only NBIAS and READY run out along the channel's track to the block's edges.

| Pin | Edge | Metal | Shape |
|---|---|---|---|
| VOUT | top | Metal2 | strap of the block's full width and 1 um tall, with vias onto the PMOS ring |
| VSS | bottom | Metal2 | strap of the block's full width and 1 um tall, with vias onto the resistor's ring |
| NBIAS | left | Metal2 | end of the upper channel's track |
| READY | right | Metal2 | end of the upper channel's track |

The resistor's own B pin is not used. Its ring is tied to VSS by the bottom strap and by the stack next to MINUS.
