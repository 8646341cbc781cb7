"""Substrate (p+) and n-well (n+) guard rings."""

from __future__ import annotations

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built, Subckt
from pumrect.primitives.ring import RING_KINDS, draw_ring
from pumrect.primitives.rows import Finger, Row, build_rows
from pumrect.tech import RULES


def guard_ring(
    kind: str,
    width: float,
    height: float,
    net: str | None = None,
    dummy: bool = True,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
) -> Built:
    """A ring cell around a box of at least width x height um, with its one port.

    By default a tied-off minimum dummy of the ring's device kind sits inside, so that the cell holds a
    device whose bulk only the ring ties. Without it the cell is for DRC only.
    """
    tech.kit_root(kit)
    if kind not in RING_KINDS:
        raise tech.LayoutError(f"unknown ring kind '{kind}' ({' or '.join(RING_KINDS)})")
    inner_width = tech.on_grid(width, "ring width")
    inner_height = tech.on_grid(height, "ring height")
    smallest = 2 * RULES.cont
    if inner_width < smallest or inner_height < smallest:
        raise tech.LayoutError(f"a ring must enclose at least {tech.um(smallest)} in each direction")
    net = net or ("VSS" if kind == "substrate" else "B")
    name = name or f"pumrect_ring_{kind}_{tech.tag(inner_width)}x{tech.tag(inner_height)}"
    layout = tech.new_layout(kit) if layout is None else layout

    if dummy:
        device = tech.device_kind("nmos" if kind == "substrate" else "pmos", kit)
        finger = Finger("", device.min_width, device.min_length, net, net, net, dummy=True)
        return build_rows(name, device, [Row([finger])], [net], net, layout=layout,
                          generator="pumrect.primitives.guardring", inner_size=(inner_width, inner_height))

    cell = layout.create_cell(name)
    draw_ring(cell, db.Box(0, 0, inner_width, inner_height), kind, net)
    return Built(cell, Subckt(name, [net], generator="pumrect.primitives.guardring"))
