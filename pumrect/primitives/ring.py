"""Tie rings of p+ on the substrate or n+ in an n-well, drawn around a box."""

from __future__ import annotations

import klayout.db as db

from pumrect import route, tech
from pumrect.tech import RULES

RING_KINDS = ("substrate", "nwell")


def ring_kind(device: tech.DeviceKind) -> str:
    return {"nmos": "substrate", "pmos": "nwell"}[device.name]


def _contacts(start: int, stop: int, margin: int) -> list[int]:
    """Contact centres spread evenly between start and stop, margin clear of each end."""
    pitch = RULES.cont + RULES.cont_space
    span = stop - start - 2 * margin
    count = max(1, (span - RULES.cont) // pitch + 1)
    first = tech.snap_down((start + stop - (count - 1) * pitch) // 2)
    return [first + index * pitch for index in range(count)]


def draw_ring(cell: db.Cell, inner: db.Box, kind: str, net: str, thick: bool = True, label: bool = True) -> db.Box:
    """Draw a closed tie ring whose active starts at the edge of inner, and label net on its top Metal1.

    Returns the outer edge of the ring's active. The n-well ring fills the whole ring with NWell, so the
    devices inside sit in the same well. Without label the ring takes its net from the metal that the
    caller joins to it.
    """
    if kind not in RING_KINDS:
        raise tech.LayoutError(f"unknown ring kind '{kind}' ({' or '.join(RING_KINDS)})")
    route.check_grid(inner)
    width = RULES.ring_activ
    outer = inner.enlarged(width, width)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        route.draw(cell, tech.ACTIV, side)
        route.draw(cell, tech.METAL1, side)

    # contacts along the centre line, the corners with the horizontal sides
    half = width // 2
    corner_margin = RULES.cont_space + RULES.cont // 2
    for y in (outer.bottom + half, outer.top - half):
        for x in _contacts(outer.left, outer.right, RULES.cont_in_activ):
            route.draw(cell, tech.CONT, route.centred(x, y, RULES.cont, RULES.cont))
    for x in (outer.left + half, outer.right - half):
        for y in _contacts(inner.bottom, inner.top, corner_margin):
            route.draw(cell, tech.CONT, route.centred(x, y, RULES.cont, RULES.cont))

    if kind == "substrate":
        grow = RULES.psd_over_tie
        ring = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
        shapes = cell.shapes(cell.layout().layer(*tech.PSD))
        for polygon in ring.each():
            shapes.insert(polygon)
    else:
        route.draw(cell, tech.NWELL, outer.enlarged(RULES.nwell_over_tie, RULES.nwell_over_tie))
    if thick:
        route.draw(cell, tech.THICKGATEOX, outer.enlarged(RULES.tgo_over_activ, RULES.tgo_over_activ))

    if label:
        route.pin(cell, "Metal1", sides[1], net)
    return outer
