"""The common-gate comparator with turn-off hysteresis, from the pair, the bias mirror and two device rows."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import tech
from pumrect.blocks.channel import Drop, draw_channel, pins_of
from pumrect.netlist import Built, Device, Subckt
from pumrect.primitives import Finger, Row, build_rows, with_dummies
from pumrect.primitives.diffpair import diffpair
from pumrect.primitives.mirror import mirror

NAME = "pumrect_comparator"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

# Space between the bounding boxes of neighbouring cells
CELL_GAP = 2000

# Bias mirror fingers: XMB, XMNR, XMNI and XMNL by finger count
MIRROR_RATIO = (4, 4, 4, 1)
MIRROR_NETS = {"G": "IBIAS", "D1": "G", "D2": "X", "D3": "B", "S": "VSS", "B": "VSS"}

# Pair pins to comparator nets, with the reference as device A and the input as B
PAIR_NETS = {"DA": "G", "SA": "VOUT", "G": "G", "B": "VB", "SB": "SI", "DB": "X"}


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


def pmos_row(layout: db.Layout) -> Built:
    """The hysteresis switch, the starved inverter's pull-up and the buffer's PMOS in one row."""
    fingers = [
        Finger("XMPH", 2000, 500, "OUT", "NVC", "SI"),
        Finger("XMPD", 1000, 6000, "G", "NVC", "SI"),
        Finger("XMPL", 4000, 4000, "G", "VOUT", "A"),
        Finger("XMPS", 2000, 500, "X", "A", "Y"),
        Finger("XMP1", 1000, 500, "Y", "VOUT", "YB"),
        Finger("XMP2", 1000, 500, "YB", "VOUT", "OUT"),
    ]
    ports = ["NVC", "SI", "OUT", "G", "VOUT", "X", "Y", "YB", "VB"]
    rows = [Row(with_dummies(fingers, 1, "VB"))]
    return build_rows(f"{NAME}_pmos", "pmos", rows, ports, "VB", layout=layout, generator=__name__)


def nmos_row(layout: db.Layout) -> Built:
    """The starved inverter's pull-down and the buffer's NMOS in one row."""
    fingers = [
        Finger("XMNS", 1000, 500, "X", "B", "Y"),
        Finger("XMN1", 500, 500, "Y", "VSS", "YB"),
        Finger("XMN2", 500, 500, "YB", "VSS", "OUT"),
    ]
    ports = ["X", "B", "Y", "YB", "OUT", "VSS"]
    rows = [Row(with_dummies(fingers, 1, "VSS"))]
    return build_rows(f"{NAME}_nmos", "nmos", rows, ports, "VSS", layout=layout, generator=__name__)


def comparator(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    """The comparator with its cells in one line, tops aligned, under a channel that carries the ports."""
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic()

    # The NMOS row sits between the two n-well cells to keep the pair's well apart, because the pair's
    # ring must stay its only well tie.
    pair = diffpair("pmos", width_a=2.0, width_b=1.75, length=4.0, fingers=2, layout=layout, kit=kit)
    parts = [
        (mirror("nmos", 0.5, 10.0, MIRROR_RATIO, rows=2, layout=layout, kit=kit), MIRROR_NETS),
        (pair, PAIR_NETS),
        (nmos_row(layout), None),
        (pmos_row(layout), None),
    ]

    # cells in a line, tops aligned under the channel
    cell = layout.create_cell(NAME)
    floor = max(built.cell.bbox().height() for built, _ in parts)
    drops: list[Drop] = []
    cursor = 0
    for built, nets in parts:
        box = built.cell.bbox()
        transform = db.Trans(cursor - box.left, floor - box.top)
        cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
        drops += pins_of(built.cell, transform, nets)
        cursor += box.width() + CELL_GAP

    draw_channel(cell, drops, floor, schematic.ports)
    return Built(cell, schematic)
