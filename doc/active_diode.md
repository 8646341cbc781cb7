# Active diode

The active diode passes the converter's output NVC to VOUT while NVC is higher. A 400 um PMOS switch does the work, driven by the controller. A diode-connected bypass PMOS charges VOUT from zero until the controller runs. The switch's well VB is held by a bulk regulator of two small PMOS devices. The second device, gated from VSS, ties VB to VOUT, and the first, gated from VOUT with its source on NVC, pulls against it only weakly, so from a VOUT of about 1.4 V up the well stays within 0.1 V of VOUT even while the bypass conducts. Only at lower VOUT, where the second device has little gate drive, does the well rise part of the way towards NVC (see The well during bypass conduction). The schematic is `cells/pumrect_active_diode.spice` and the layout comes from `pumrect.blocks.active_diode.active_diode()`, which refuses a schematic other than the one it draws.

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

## The well during bypass conduction

The switch is off with its gate at VOUT during start-up, and in each half-period until the controller's slow turn-on edge closes it. NVC then rises above VOUT until the bypass carries the piezo current, and the switch conducts beside it as a second diode, since its gate is at VOUT as well. The regulator's second device has the whole of VOUT as gate drive while the first has only NVC - VOUT, so the second wins and VB stays close to VOUT. The NVC-side diffusions of the switch, the bypass and the first device are then forward biased against the well by nearly the whole drop. The well at VOUT also gives the switch and the bypass a forward body bias, which lowers their threshold and lets them pass several times more current at the same drop (see A resized regulator).

| Corner | VOUT | NVC | VB - VOUT | Junction current | Share of conducted current | Regulator current | Conducted current |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.2 V | 2.8 V | 25 mV | 32 nA | 0.002 % | 7.3 uA | 1.48 mA |
| ff, 125 C | 2.2 V | 2.8 V | 72 mV | 6.8 uA | 0.24 % | 20 uA | 2.78 mA |
| ss, -40 C | 1.0 V | 1.6 V | 38 mV | 25 pA | below 0.0001 % | 2.5 uA | 0.52 mA |

The figures are from `.venv/bin/python -m pytest -rP tests/test_well.py` on commit be55a4a. The test runs the active diode's schematic at its operating point, with the controller replaced by a 0 V source from GATE to VOUT and NVC held 0.6 V above VOUT. The junction current is read in a 0 V source between VB and the bulk pins of the three PMOS cells, so it holds what the diffusions inject into the well and nothing of the regulator's channel current. The regulator current is that of the second device into VOUT, and the conducted current is everything that NVC delivers. A sweep of VOUT with the same deck, not kept in the repository, gave VB within 0.1 V of VOUT from 1.4 V up at all three corners, and 260 to 280 mV above VOUT at 0.5 V.

The regulator current (2.5 to 20 uA, 0.5 to 0.7 % of the conducted current) is the figure that design review finding R20 gives as the current into the well. It flows from NVC through the first device's channel into VB and on through the second device to VOUT, so it reaches the output and is not lost. The junction current itself is 32 nA at tt, 6.8 uA at ff and 125 C, and negligible at ss and -40 C. In silicon the holes injected into the well mostly reach the substrate through the vertical PNP formed by the P+ diffusion, the n-well and the substrate. The kit's MOS model has no such device, so no bench sees that substrate current.

The junction current follows the diode equation with the kit's JUNCAP2 parameters for the HV PMOS, which are referred to 21 C. The bottom area has a saturation current density of 3.06e-8 A/m2 and a bandgap parameter of 1.064 V, and the STI edge has 3.61e-15 A/m and 1.395 V. The NVC side holds 85.8 um2 of diffusion and 31.5 um of STI edge, as the kit sets them for the three devices by default. At the forward bias of each run this gives 31 nA at tt, 6.5 uA at ff and 125 C and 24 pA at ss and -40 C, within 5 % of the simulation, and `test_junction_current_by_hand` holds each within a factor of two. The STI edge carries about 5 % of the current at tt but more than half at 125 C, because of its larger bandgap.

### A resized regulator

For the first device to win, it was made 10 um / 0.45 um and the second 0.3 um / 10 um, on the schematic only. The figures come from `test_resized_regulator_takes_the_well_to_nvc` (NVC 0.6 V above VOUT) and `test_resized_regulator_raises_the_bypass_drop` (1 mA into NVC) in the same run.

| Corner | VB - VOUT | Junction current | Conducted current at 0.6 V, now and resized | Drop at 1 mA, now and resized |
|---|---|---|---|---|
| tt, 27 C | 552 mV | below 1 nA | 1.48 mA and 76 uA | 561 and 845 mV |
| ff, 125 C | 592 mV | below 1 nA (reverse) | 2.78 mA and 485 uA | 458 and 699 mV |
| ss, -40 C | 422 mV | below 1 nA | 519 uA and 13 uA | 658 and 957 mV |

The regulator's gate area grows from 1.8 um2 to 7.5 um2. The resized cell was not drawn. In a sweep with the same deck, not kept in the repository, a 2 um / 0.45 um first device against the 0.3 um / 10 um second one (3.9 um2) already brought the junction current below 1 nA at all three corners, with VB 179 mV below NVC at tt. Widening the first device to 40 um still left VB 100 mV below NVC at ss and -40 C.

The regulator stays as drawn for now, and the junction current and its cost are recorded here. The resize removes a junction current below 0.25 % of the conducted current, which flows only while the bypass conducts. It also removes the forward body bias from the switch and the bypass, so at 1 mA their drop rises by 240 to 300 mV. That comes straight off the start-up margin, because the bypass alone must bring VOUT to the 1.4 V from which the controller starts (Controller, Operation). The return of VB to VOUT through a 0.3 um / 10 um device after each turn-on would also need a transient run, which was not made.
