"""Switch and device cells that the converter and the active diode place, each at its one size."""

from __future__ import annotations

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built
from pumrect.primitives.device import Transistor, device
from pumrect.primitives.switch import switch


def ad_switch(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    """The active diode's switch, 400 um at 0.45 um, as two rows of twenty 10 um fingers.

    D is the NVC side, S the VOUT side and B the bulk regulator's node.
    """
    return switch("pmos", 10.0, 0.45, 40, rows=2, name="pumrect_ad_switch", layout=layout, kit=kit)


def nvc_nmos(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    return switch("nmos", 10.0, 0.45, 10, layout=layout, kit=kit)


def nvc_pmos(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    return switch("pmos", 10.0, 0.45, 30, rows=3, layout=layout, kit=kit)


def bypass(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    return switch("pmos", 5.0, 0.45, 8, layout=layout, kit=kit)


def bulk_regulator(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    return device("pmos", [Transistor(2.0, 0.45), Transistor(2.0, 0.45)], layout=layout, kit=kit)
