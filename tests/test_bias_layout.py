"""Geometry of the bias generator layout."""

from __future__ import annotations

import klayout.db as db
import pytest

from pumrect import tech
from pumrect.blocks.bias import NAME, bias, nmos_row, pmos_row
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built
from pumrect.primitives.rows import FINGER_PROPERTY

from layout import check_pins_on_metal, region

PORTS = ["VOUT", "NBIAS", "READY", "VSS"]
RESISTOR = "pumrect_res_rppd_w0p5_l40_s90"
# resistor body of the rppd PCell
POLYRES = (128, 0)
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


@pytest.fixture(scope="module")
def block() -> Built:
    return bias()


def child(block: Built, name: str) -> db.Instance:
    found = [instance for instance in block.cell.each_inst() if instance.cell.name == name]
    assert len(found) == 1, name
    return found[0]


def fingers(cell: db.Cell) -> list[tuple[str, db.Instance]]:
    """Named finger instances of a row cell, left to right."""
    found = [(instance.property(FINGER_PROPERTY), instance) for instance in cell.each_inst()]
    return sorted(found, key=lambda pair: pair[1].trans.disp.x)


def size(instance: db.Instance) -> tuple[str, str]:
    parameters = instance.cell.pcell_parameters_by_name()
    return parameters["w"], parameters["l"]


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == NAME
    assert block.subckt.ports == PORTS == read_schematic(NAME).ports


def test_every_schematic_device_is_drawn_once_with_its_size(block: Built) -> None:
    schematic = read_schematic(NAME)
    drawn: dict[str, list[tuple[str, str, str]]] = {}
    for name in (f"{NAME}_nmos", f"{NAME}_pmos"):
        for finger, instance in fingers(child(block, name).cell):
            if not finger.startswith("MDUM"):
                drawn.setdefault(finger, []).append((instance.cell.basic_name(), *size(instance)))
    wanted = {}
    for device in schematic.devices:
        params = dict(device.params)
        wanted[device.name] = [(PCELLS[device.model], params["w"], params["l"])]
    assert drawn == wanted

    assert schematic.instances == [("XR", RESISTOR, ("R", "VSS", "VSS"))]
    child(block, RESISTOR)


def test_rows_connect_as_the_schematic() -> None:
    layout = tech.new_layout()
    schematic = {device.name: device for device in read_schematic(NAME).devices}
    seen = set()
    for row in (nmos_row(layout), pmos_row(layout)):
        for device in row.subckt.devices:
            if device.name.startswith("MDUM"):
                assert len(set(device.nets)) == 1
                continue
            assert device.nets == schematic[device.name].nets, device.name
            seen.add(device.name)
    assert seen == set(schematic)


def test_matched_nmos_in_common_centroid_between_dummies(block: Built) -> None:
    row = fingers(child(block, f"{NAME}_nmos").cell)
    assert [name for name, _ in row] == ["MDUM1", "XM2A", "XM2B", "XM1", "XM2C", "XM2D", "MDUM2", "XMC"]
    matched = [instance for _, instance in row[:7]]
    assert {size(instance) for instance in matched} == {("1u", "10u")}
    assert len({(instance.trans.rot, instance.trans.is_mirror()) for instance in matched}) == 1
    centres = {name: instance.bbox().center().x for name, instance in row}
    second = [centres[name] for name in ("XM2A", "XM2B", "XM2C", "XM2D")]
    assert sum(second) == 4 * centres["XM1"]


def test_pmos_pair_between_dummies(block: Built) -> None:
    row = fingers(child(block, f"{NAME}_pmos").cell)
    assert [name for name, _ in row] == ["MDUM1", "XM3", "XM4", "MDUM2", "XMR", "XMS"]
    assert {size(instance) for _, instance in row[:4]} == {("1u", "10u")}


def test_every_port_is_a_metal_pin_in_top_cell(block: Built) -> None:
    check_pins_on_metal(block.cell, PORTS)


def test_pins_on_the_edges(block: Built) -> None:
    box = block.cell.bbox()
    pins = {}
    for shape in block.cell.shapes(block.layout.layer(*tech.METAL2_PIN)).each():
        for label in block.cell.shapes(block.layout.layer(*tech.METAL2_LABEL)).each():
            if shape.bbox().contains(label.text_pos):
                pins[label.text_string] = shape.bbox()
    assert sorted(pins) == sorted(PORTS)
    assert pins["VOUT"].top == box.top and pins["VSS"].bottom == box.bottom
    assert pins["VOUT"].width() == pins["VSS"].width() == box.width()
    assert pins["NBIAS"].left == box.left and pins["READY"].right == box.right


def test_rings(block: Built) -> None:
    nmos = child(block, f"{NAME}_nmos")
    pmos = child(block, f"{NAME}_pmos")
    res = child(block, RESISTOR)
    for instance, net in ((nmos, "VSS"), (pmos, "VOUT"), (res, "B")):
        cell = instance.cell
        ring = region(cell, tech.ACTIV, recursive=False).merged()
        hole = ring.holes()
        assert ring.count() == 1 and hole.count() == 1, cell.name
        inside = region(cell, POLYRES) if cell.name == RESISTOR else region(cell, tech.ACTIV) - ring
        assert not inside.is_empty() and (inside - hole).is_empty(), cell.name
        texts = [shape.text_string for shape in cell.shapes(cell.layout().layer(*tech.METAL1_LABEL)).each() if shape.is_text()]
        assert texts == [net], cell.name

    # the PMOS sit in the ring's own well, and the other rings carry p+
    assert (region(pmos.cell, tech.ACTIV) - region(pmos.cell, tech.NWELL, recursive=False)).is_empty()
    for instance in (nmos, res):
        ring = region(instance.cell, tech.ACTIV, recursive=False)
        assert (ring - region(instance.cell, tech.PSD, recursive=False)).is_empty()


def test_straps_land_on_the_rings(block: Built) -> None:
    via = region(block.cell, tech.VIA1, recursive=False)
    pmos = child(block, f"{NAME}_pmos")
    res = child(block, RESISTOR)
    for instance, net in ((pmos, "VOUT"), (res, "VSS")):
        ring = region(instance.cell, tech.METAL1, recursive=False).transformed(instance.trans)
        landed = via & ring
        assert landed.count() > 50, net
