"""The common-gate comparator with turn-off hysteresis, from the pair, the bias mirror and two device rows."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks.channel import Drop, draw_channel, pins_of
from pumrect.blocks.channel import height as channel_height
from pumrect.netlist import Built, Device, Subckt
from pumrect.primitives.rows import Finger, Row, build_rows, with_dummies
from pumrect.primitives.diffpair import diffpair
from pumrect.primitives.mirror import mirror
from pumrect.tech import RULES

NAME = "pumrect_comparator"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

# Space between the bounding boxes of the two device rows
CELL_GAP = 2000

# Bias mirror ports to comparator nets, with X on the centre fingers
MIRROR_NETS = {"G": "IBIAS", "D1": "G", "D2": "X", "S": "VSS", "B": "VSS"}

# Pair pins to comparator nets, with the reference as device A and the input as B
PAIR_NETS = {"DA": "G", "SA": "VOUT", "G": "G", "B": "VB", "SB": "SI", "DB": "X"}

# Nets that rise over the pair from the lower channel straight into a pin of a device row
RISERS = ("G", "SI", "VOUT", "VB", "IBIAS", "VSS")

# Tracks of each channel from its floor up
LOWER_TRACKS = (("IBIAS",), ("G", "VSS"), ("VB",), ("SI",), ("VOUT",))
UPPER_TRACKS = (("NVC", "OUT"), (), ("YB",), (), ("Y",), (), ("X",))

# Ports that leave each channel at the block's edge
LOWER_EXITS = {"VOUT": "left", "VB": "left", "IBIAS": "right", "VSS": "right"}
UPPER_EXITS = {"NVC": "left", "OUT": "right"}


def read_schematic(path: Path = SCHEMATIC) -> Subckt:
    """The hand-written subcircuit: its ports and its kit devices."""
    subckt = None
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            subckt = Subckt(tokens[1], tokens[2:])
        elif tokens[0].lower() == ".ends":
            break
        elif subckt is not None and tokens[0][0] in "Xx":
            positional = [token for token in tokens[1:] if "=" not in token]
            pairs = [token.partition("=") for token in tokens[1:] if "=" in token]
            params = tuple((key, value) for key, _, value in pairs)
            subckt.devices.append(Device(tokens[0], positional[-1], tuple(positional[:-1]), params))
    if subckt is None or subckt.name != NAME:
        raise tech.LayoutError(f"{path} holds no subcircuit {NAME}")
    return subckt


def pmos_row(layout: db.Layout, kit: str = tech.KIT) -> Built:
    """The hysteresis switch, the starved inverter's pull-up and the buffer's PMOS in one row, X at its left end.

    The row is placed mirrored, so X faces the NMOS row.
    """
    fingers = [
        Finger("XMPS", 1000, 500, "X", "A", "Y", reversed=True),
        Finger("XMPL", 4000, 4000, "G", "VOUT", "A", reversed=True),
        Finger("XMP1", 1000, 500, "Y", "VOUT", "YB"),
        Finger("XMP2", 1000, 500, "YB", "VOUT", "OUT"),
        Finger("XMPD", 1000, 6000, "G", "NVC", "SI"),
        Finger("XMPH", 2000, 500, "OUT", "NVC", "SI"),
    ]
    ports = ["X", "Y", "YB", "OUT", "G", "SI", "VOUT", "VB", "NVC"]
    rows = [Row(with_dummies(fingers, 1, "VB"))]
    return build_rows(f"{NAME}_pmos", tech.device_kind("pmos", kit), rows, ports, "VB", layout=layout, generator=__name__,
                      spaced=["X", "SI"], pin_align="left", pin_side="bottom")


def nmos_row(layout: db.Layout, kit: str = tech.KIT) -> Built:
    """The starved inverter's pull-down and its current limit, and the buffer's NMOS in one row, X at its left end."""
    # XMNS has its source and drain swapped so that B reaches XMNL over the buffer fingers only.
    fingers = [
        Finger("XMNS", 300, 500, "X", "Y", "B"),
        Finger("XMN1", 500, 500, "Y", "VSS", "YB"),
        Finger("XMN2", 500, 500, "YB", "VSS", "OUT"),
        Finger("XMNL", 500, 10000, "IBIAS", "B", "VSS"),
    ]
    ports = ["X", "VSS", "Y", "YB", "OUT", "IBIAS"]
    rows = [Row(with_dummies(fingers, 1, "VSS"))]
    return build_rows(f"{NAME}_nmos", tech.device_kind("nmos", kit), rows, ports, "VSS", layout=layout, generator=__name__,
                      spaced=["X"], pin_align="left", pin_side="bottom")


def _place(cell: db.Cell, built: Built, x: int, y: int, flipped: bool = False, mirrored: bool = False) -> db.Trans:
    """Insert built with the left of its box at x and its bottom at y, upside down when flipped and
    left to right when mirrored."""
    box = built.cell.bbox()
    orientation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90, (True, True): db.Trans.R180}
    turned = db.Trans(orientation[flipped, mirrored], 0, 0)
    placed = box.transformed(turned)
    transform = db.Trans(orientation[flipped, mirrored], x - placed.left, y - placed.bottom)
    cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
    return transform


def comparator(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    """The comparator in three tiers: the bias mirror, the pair above its centre, and the two device rows.

    X runs straight up from the mirror's centre through the pair's drain pin to the rows, which face the
    pair with their X pins.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic()
    cell = layout.create_cell(NAME)

    bias = mirror("nmos", 1.0, 10.0, (2, 2, 2), layout=layout, kit=kit, facing=True)

    # The pair's ring is its only well tie, so no other well may come near the pair.
    pair = diffpair("pmos", width_a=2.0, width_b=1.7, length=4.0, fingers=2, layout=layout, kit=kit)
    pmos = pmos_row(layout, kit)
    nmos = nmos_row(layout, kit)

    # mirror at the bottom, pins up
    transform = _place(cell, bias, 0, 0)
    lower = pins_of(bias.cell, transform, MIRROR_NETS)
    column = next(drop.x for drop in lower if drop.net == "X")
    left, right = 0, bias.cell.bbox().width()
    lower_floor = bias.cell.bbox().height()
    lower_ceiling = lower_floor + channel_height(len(LOWER_TRACKS))

    # pair upside down above the channel, its X pin over the mirror's
    pair_box = pair.cell.bbox()
    drain = next(drop.x for drop in pins_of(pair.cell, db.Trans()) if drop.net == "DB")
    transform = _place(cell, pair, column - drain + pair_box.left, lower_ceiling, flipped=True)
    pair_pins = pins_of(pair.cell, transform, PAIR_NETS)
    lower += pair_pins
    upper_floor = lower_ceiling + pair_box.height()

    # device rows above the upper channel on either side of X, their pins facing down
    upper_ceiling = upper_floor + channel_height(len(UPPER_TRACKS))
    upper: list[Drop] = []
    transform = _place(cell, pmos, column - CELL_GAP // 2 - pmos.cell.bbox().width(), upper_ceiling, mirrored=True)
    upper += pins_of(pmos.cell, transform)
    transform = _place(cell, nmos, column + CELL_GAP // 2, upper_ceiling)
    upper += pins_of(nmos.cell, transform)

    # X and the risers cross the pair on Metal3, so they must keep clear of the pair's pin columns
    risers = [("X", column)] + [(drop.net, drop.x) for drop in upper if drop.net in RISERS]
    for net, x in risers:
        for pin in pair_pins:
            if pin.net != net and abs(pin.x - x) < RULES.track_pitch:
                raise tech.LayoutError(f"the riser of {net} runs into the pair's {pin.net} pin")
        lower.append(Drop(net, x, lower_ceiling))
        upper.append(Drop(net, x, upper_floor))
        route.vertical(cell, tech.METAL3, x, lower_ceiling, upper_floor)

    exits = {"left": left, "right": right}
    draw_channel(cell, lower, lower_floor, LOWER_TRACKS, {net: exits[side] for net, side in LOWER_EXITS.items()})
    draw_channel(cell, upper, upper_floor, UPPER_TRACKS, {net: exits[side] for net, side in UPPER_EXITS.items()})
    return Built(cell, schematic)
