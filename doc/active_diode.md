# Active diode

The active diode passes the converter's output NVC to VOUT while NVC is higher. A 400 um PMOS switch does the work, driven by the controller. A diode-connected bypass PMOS charges VOUT from zero until the controller runs. In the bulk regulator the switch's well rests on VOUT through the second device, gated from VSS, and the first device takes it towards NVC when NVC is a threshold above VOUT. The schematic is `cells/pumrect_active_diode.spice` and the layout comes from `pumrect.blocks.active_diode.active_diode()`, which refuses a schematic other than the one it draws.

## Ports

| Port | Layer | Description |
|---|---|---|
| NVC | Metal4 | Input from the converter, strap along the top edge |
| VOUT | Metal4 | Rectified output and the controller's supply, strap across the block between the controller and the row of switches |
| VSS | Metal4 | Ground and substrate, strap along the bottom edge |

Every strap runs the full width of the block, so the rectifier can join it from either side.

## Devices

| Instance | Cell | Size | Nets |
|---|---|---|---|
| XMS | pumrect_ad_switch | 400 um / 0.45 um, 2 rows of 20 fingers | D NVC, G GATE, S VOUT, B VB |
| XMB | pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1 | two 2 um / 0.45 um | D1 VB, G1 VOUT, S1 NVC, D2 VB, G2 VSS, S2 VOUT, B VB |
| XMY | pumrect_switch_pmos_w5_l0p45_f8 | 40 um / 0.45 um, 8 fingers | D VOUT, G VOUT, S NVC, B VB |
| Xcontroller | pumrect_controller | see doc/controller.md | NVC NVC, VOUT VOUT, VDRV VOUT, VB VOUT, GATE GATE, VSS VSS |

## Layout

```
 NVC   ==========================================   Metal4
       [bulk regulator] [bypass] [    switch    ]    n-well rings on VB, joined at the bottom
 VOUT  ==========================================   Metal4
       channel: NVC sense, VOUT sense, GATE and VSS
       [               controller               ]
 VSS   ==========================================   Metal4
```

The controller sits at the bottom and the three PMOS cells stand in one row above it, right-aligned, so that the switch is next to the controller's GATE pin. The controller is placed from its own bounding box and pins, so a change inside it moves the rest of the block with it (`test_a_larger_controller_moves_the_rest`).

Each PMOS cell carries its own n-well ring. The rings stand 0.3 um apart with their wells overlapping, and a Metal1 bridge joins the bottom sides, so the three rings form one VB net. The bulk regulator is placed upside down with its pins facing the VOUT strap. Its VB pins sit on a Metal2 line over the ring side, its VOUT pins drop to the strap, and its NVC pin takes a short Metal2 track to a column that rises to the NVC strap. Its G2 pin drops past the VOUT strap to the top track of the channel, which it shares with GATE, and the track runs left to a Metal3 column outside the controller's left pins that goes down to the VSS strap. G2 carries no current, so the whole route is minimum width. The only NMOS devices are in the controller, inside their own substrate rings.

The switch and the bypass each carry up to 3 mA, so their Metal3 straps are 1.5 um wide and every Via3 junction onto the Metal4 straps has nine cuts, as in the converter. The switch's drain strap rises to the NVC strap and its source strap comes down its left side to the VOUT strap. The bypass drains down to VOUT and its source rises to NVC. The bypass gate, the bulk regulator's VOUT pins and NVC column, the VSS column and the controller's two VOUT supplies are narrow lines with three Via3 cuts each. VSS comes down from the controller's Metal2 strap to the Metal4 strap at both ends and in the middle.

GATE leaves the controller's right edge, runs up a column beside it to the top track of the channel, and rises at the middle of the switch to taps on both gate buses. The Metal3 over the switch joins the two taps directly.

## Sensing

The controller reads NVC and VOUT at the switch itself. Each sense line leaves its strip at the strip's lower end, through a Via2 of its own, and the power strap joins the same strip only from 0.8 um above that end. The lines run down into the channel and along it to Metal3 columns left of the controller, about 110 um (NVC) and 140 um (VOUT) in all. At the kit's typical 103 mohm per square that is about 38 and 48 ohm. The VOUT line carries the bias generator's and the comparator's own current, well under 1 uA, so it drops less than 50 uV.

The driver's supply VDRV rises straight from the controller's top edge to the VOUT strap, and the comparator's well VB comes down from the strap's left end. Neither touches the VOUT sense line, so the driver's edge current never flows in it. `test_sense_lines_meet_the_other_currents_only_at_the_switch_strips` cuts both strips out of the metal and checks that the sense inputs then fall away from the straps while VDRV and VB stay on VOUT.

## Figures

The figures are from `signoff run --only drc,lvs,pex,lef` on a configuration that lists the active diode and every cell its schematic tree instantiates, on commit d36d67f, with G2 of the bulk regulator on VSS. DRC, LVS, PEX and the LEF check passed.

| Figure | Value |
|---|---|
| Size | 93.60 x 153.36 um (14354 um2), of which the controller takes 90.30 x 120.54 um |
| Wiring, whole cell | 1017.8 fF, of which 833.3 fF is inside the controller and 104.3 fF inside the switch |
| Wiring on GATE | 71.4 fF |
| Wiring on NVC, VOUT and VB | 107.1, 226.7 and 44.7 fF |
| Wiring, NVC to VOUT | 67.0 fF |

The wiring figures on single nets are the sums of every extracted capacitance that touches the net, inside the cells as well as between them.
