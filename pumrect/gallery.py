"""Parameter points of each primitive that are signed off on their own."""

from __future__ import annotations

# the converter's and the active diode's own cells, listed here as well
from pumrect.blocks.parts import ad_switch, bulk_regulator, bypass, nvc_nmos, nvc_pmos
from pumrect.netlist import Built
from pumrect.primitives.device import Transistor, device
from pumrect.primitives.diffpair import diffpair
from pumrect.primitives.guardring import guard_ring
from pumrect.primitives.mirror import mirror
from pumrect.primitives.switch import switch
from pumrect.primitives.resistor import resistor


def ring_substrate() -> Built:
    return guard_ring("substrate", 5.0, 3.0)


def ring_substrate_long() -> Built:
    return guard_ring("substrate", 1.0, 30.0)


def ring_nwell() -> Built:
    return guard_ring("nwell", 5.0, 3.0)


def ring_nwell_wide() -> Built:
    return guard_ring("nwell", 40.0, 2.0)


def pair_pmos_gate() -> Built:
    return diffpair("pmos", 2.0, 2.0, 4.0, fingers=2, connection="gate")


def pair_pmos_gate_quad() -> Built:
    return diffpair("pmos", 2.0, 2.0, 4.0, fingers=4, connection="gate")


def pair_nmos_source() -> Built:
    return diffpair("nmos", 2.0, 2.0, 1.0, fingers=2, connection="source")


def pair_nmos_source_quad() -> Built:
    return diffpair("nmos", 1.0, 1.0, 0.45, fingers=4, connection="source")


def mirror_nmos_1to1() -> Built:
    return mirror("nmos", 2.0, 10.0, (1, 1))


def mirror_nmos_1to4() -> Built:
    return mirror("nmos", 2.0, 10.0, (1, 4))


def mirror_pmos_1to2to2() -> Built:
    return mirror("pmos", 1.0, 2.0, (1, 2, 2))


def mirror_nmos_two_rows() -> Built:
    return mirror("nmos", 0.5, 10.0, (4, 4, 4, 1), rows=2)


def device_pmos_long() -> Built:
    return device("pmos", Transistor(0.3, 10.0))


def device_nmos_pair() -> Built:
    return device("nmos", [Transistor(0.5, 0.5), Transistor(1.0, 10.0)])


def switch_nmos_small() -> Built:
    return switch("nmos", 4.0, 0.45, 8)


def switch_pmos_mid() -> Built:
    return switch("pmos", 5.0, 0.45, 16)


def res_rppd_short() -> Built:
    return resistor(0.5, 10.0, 8)


def res_rppd_long() -> Built:
    return resistor(0.5, 40.0, 48)


def res_rppd_bias() -> Built:
    return resistor(0.5, 40.0, 90)
