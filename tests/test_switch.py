"""Geometry, netlist and on-resistance of the power switch."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from pumrect import gallery, tech, views
from pumrect.netlist import Built, Device
from pumrect.primitives.switch import PEAK, straps, switch
from spice import ROOT, run

RON = (ROOT / "tests/cases/switch_ron.sp").read_text()

# SG13G2 Process Specification, section 2.15, in mA/um and mA a cut
METAL1_DENSITY = 1.0
METAL2_DENSITY = 2.0
CONT_CURRENT = 0.3
VIA1_CURRENT = 0.4


@pytest.fixture(scope="module")
def ad() -> Built:
    return gallery.ad_switch()


@pytest.fixture(scope="module")
def small() -> Built:
    return gallery.switch_nmos_small()


def region(built: Built, layer: tech.Layer, top_only: bool = False) -> db.Region:
    index = built.layout.layer(*layer)
    shapes = built.cell.shapes(index) if top_only else built.cell.begin_shapes_rec(index)
    return db.Region(shapes).merged()


def texts(built: Built, layer: tech.Layer) -> list[tuple[str, db.Point]]:
    shapes = built.cell.shapes(built.layout.layer(*layer))
    return [(shape.text_string, shape.text_pos) for shape in shapes.each() if shape.is_text()]


def row_actives(built: Built) -> list[db.Box]:
    index = built.layout.layer(*tech.ACTIV)
    boxes = [instance.cell.bbox_per_layer(index).transformed(instance.trans) for instance in built.cell.each_inst()]
    return sorted(boxes, key=lambda box: box.bottom)


def test_one_instance_of_all_fingers(ad: Built, tmp_path: Path) -> None:
    assert ad.subckt.ports == ["D", "G", "S", "B"]
    assert ad.subckt.devices == [Device("M1", "sg13_hv_pmos", ("D", "G", "S", "B"), (("w", "400u"), ("l", "0.45u"), ("ng", "40")))]
    views.write_spice(ad.subckt, tmp_path / "switch.spice")
    text = (tmp_path / "switch.spice").read_text()
    assert "XM1 D G S B sg13_hv_pmos w=400u l=0.45u ng=40\n" in text
    assert " m=" not in text


def test_rows_of_one_pcell_share_their_diffusion(ad: Built) -> None:
    instances = list(ad.cell.each_inst())
    assert [instance.pcell_parameter("ng") for instance in instances] == ["20", "20"]
    gates = region(ad, tech.GATPOLY) & region(ad, tech.ACTIV)
    assert gates.count() == 40
    # two row actives and the ring
    assert region(ad, tech.ACTIV).count() == 3


@pytest.mark.parametrize("name, fingers, rows", [("small", 8, 1), ("ad", 40, 2)])
def test_straps_carry_the_peak(name: str, fingers: int, rows: int, request: pytest.FixtureRequest) -> None:
    built = request.getfixturevalue(name)
    pins = {shape.text_string: shape for shape in built.cell.shapes(built.layout.layer(*tech.METAL2_LABEL)).each()}
    strips = [polygon.bbox() for polygon in region(built, tech.METAL2_PIN, top_only=True).each()]
    assert set(pins) == {"S", "D"} and len(strips) == 2
    assert all(strip.width() >= PEAK / METAL2_DENSITY * 1000 for strip in strips)

    metal1 = region(built, tech.METAL1, top_only=True)
    metal2 = region(built, tech.METAL2, top_only=True)
    vias = db.Region(built.cell.shapes(built.layout.layer(*tech.VIA1)))
    column_current = 2 * PEAK / fingers
    for active in row_actives(built):
        bars = [polygon.bbox() for polygon in (metal2 & db.Region(active)).each()]
        assert len(bars) == 2
        assert all(bar.height() >= PEAK / rows / METAL2_DENSITY * 1000 for bar in bars)
        far = column_current * (active.height() - min(bar.height() for bar in bars)) / active.height()
        across = db.Region(db.Box(built.cell.bbox().left, active.bottom, built.cell.bbox().right, active.top))
        columns = [polygon.bbox() for polygon in (metal1 & across).interacting(db.Region(active)).each()]
        assert len(columns) == fingers // rows + 1
        for column in columns:
            assert column.width() >= far / METAL1_DENSITY * 1000
            assert vias.interacting(db.Region(column)).count() * VIA1_CURRENT >= column_current


@pytest.mark.parametrize("width", [1.0, 2.0, 4.0, 10.0])
def test_contacts_outlast_the_vias(width: float) -> None:
    # the vias of each column bind, so the generator checks them alone
    layout = tech.new_layout()
    cell = tech.pcell(layout, "pmosHV", w=tech.um(round(2 * width * 1000)), l="0.45u", ng="2")
    contacts = db.Region(cell.shapes(layout.layer(*tech.CONT))).count() // 3
    vias = straps(round(width * 1000), 450, 2, 1, 0.01).vias
    assert contacts * CONT_CURRENT >= vias * VIA1_CURRENT


@pytest.mark.parametrize("name", ["small", "ad"])
def test_gate_pins_at_both_ends(name: str, request: pytest.FixtureRequest) -> None:
    built = request.getfixturevalue(name)
    gates = sorted(point.y for text, point in texts(built, tech.METAL1_LABEL) if text == "G")
    actives = row_actives(built)
    assert len(gates) == 2
    assert gates[0] < actives[0].bottom and gates[1] > actives[-1].top


@pytest.mark.parametrize("name", ["small", "ad"])
def test_pins_on_metal(name: str, request: pytest.FixtureRequest, tmp_path: Path) -> None:
    built = request.getfixturevalue(name)
    found = set()
    for metal in ("Metal1", "Metal2"):
        drawing, _, label = tech.METALS[metal]
        for text, point in texts(built, label):
            assert region(built, drawing).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
            found.add(text)
    assert found == {"D", "G", "S", "B"}
    assert views.write_lef(built.layout, built.cell, tmp_path / "switch.lef") == ["B", "D", "G", "S"]


def test_rings(ad: Built, small: Built) -> None:
    for built in (ad, small):
        ring = region(built, tech.ACTIV, top_only=True)
        assert ring.count() == 1 and ring.holes().count() == 1
        inside = db.Region(ring.bbox()) - ring
        assert (region(built, tech.ACTIV) - ring).inside(inside).count() == len(row_actives(built))
        bulk = [point for text, point in texts(built, tech.METAL1_LABEL) if text == "B"]
        assert len(bulk) == 1 and bulk[0].y > ring.bbox().top - tech.RULES.ring_activ
    assert not region(ad, tech.NWELL, top_only=True).is_empty()
    assert region(small, tech.NWELL).is_empty()
    assert not region(small, tech.PSD, top_only=True).is_empty()


@pytest.mark.parametrize(
    "arguments, message",
    [
        (dict(kind="pmos", width=0.295, length=0.45, fingers=8), "below the pmosHV minimum"),
        (dict(kind="pmos", width=10.005, length=0.45, fingers=8), "above the pmosHV maximum"),
        (dict(kind="pmos", width=5, length=0.395, fingers=8), "below the pmosHV minimum"),
        (dict(kind="nmos", width=5, length=0.445, fingers=8), "below the nmosHV minimum"),
        (dict(kind="pmos", width=5, length=10.005, fingers=8), "above the pmosHV maximum"),
        (dict(kind="pmos", width=5.001, length=0.45, fingers=8), "off the 5 nm grid"),
        (dict(kind="pmos", width=5, length=float("nan"), fingers=8), "off the 5 nm grid"),
        (dict(kind="pmos", width=5, length=0.45, fingers=7), "even finger count"),
        (dict(kind="pmos", width=5, length=0.45, fingers=0), "positive integer"),
        (dict(kind="pmos", width=5, length=0.45, fingers=102), "above the pmosHV maximum of 100"),
        (dict(kind="pmos", width=5, length=0.45, fingers=8, rows=3), "row count"),
        (dict(kind="pmos", width=5, length=0.45, fingers=10, rows=2), "row count"),
        (dict(kind="pmos", width=5, length=0.45, fingers=8, rows=0), "row count"),
        (dict(kind="nmos", width=4, length=0.45, fingers=8, peak=3.71), "Metal2 bars"),
        (dict(kind="pmos", width=10, length=0.45, fingers=4, peak=2.37), "Metal1"),
        (dict(kind="pmos", width=1, length=0.45, fingers=2, peak=0.41), "Via1"),
        (dict(kind="pmos", width=5, length=0.45, fingers=8, peak=0), "must be positive"),
        (dict(kind="cmos", width=5, length=0.45, fingers=8), "unknown device kind"),
        (dict(kind="pmos", width=5, length=0.45, fingers=8, kit="nokit"), "nokit"),
        (dict(kind="pmos", width="5u", length=0.45, fingers=8), "not a number"),
        (dict(kind="pmos", width=5, length=0.45, fingers="8"), "positive integer"),
        (dict(kind="pmos", width=5, length=0.45, fingers=8, peak=None), "not a number"),
    ],
)
def test_bad_input_refused_before_drawing(arguments: dict, message: str) -> None:
    layout = tech.new_layout()
    with pytest.raises(tech.LayoutError, match=message):
        switch(layout=layout, **arguments)
    assert layout.cells() == 0


@pytest.mark.parametrize("arguments", [
    dict(kind="nmos", width=4, length=0.45, fingers=8, peak=3.7),
    dict(kind="pmos", width=10, length=0.45, fingers=4, peak=2.36),
    dict(kind="pmos", width=1, length=0.45, fingers=2, peak=0.4),
    dict(kind="pmos", width=4, length=0.45, fingers=100),
])
def test_limits_themselves_are_drawn(arguments: dict) -> None:
    assert switch(**arguments).subckt.devices


@pytest.mark.parametrize("vdd", [3.3, 2.2])
def test_on_resistance(vdd: float, tmp_path: Path) -> None:
    # gate at 0 V, so the gate-source voltage is -vdd
    figures = run(RON, tmp_path, vdd=vdd, cells=[ROOT / "cells/pumrect_ad_switch.spice"])
    assert figures["ron_ohm"] <= 30
