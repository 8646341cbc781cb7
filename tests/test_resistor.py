"""Geometry, netlist, resistance and refused inputs of the rppd resistor."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from pumrect import tech, views
from pumrect.netlist import Built
from pumrect.primitives.resistor import SEGMENT_PROPERTY, resistor
from spice import run

# resistor body of the rppd PCell (PolyRes in the kit's layers_def.drc)
POLYRES = (128, 0)


@pytest.fixture(scope="module")
def short() -> Built:
    return resistor(0.5, 10, 8)


@pytest.fixture(scope="module")
def long() -> Built:
    return resistor(0.5, 40, 48)


def region(built: Built, layer: tuple[int, int]) -> db.Region:
    return db.Region(built.cell.begin_shapes_rec(built.layout.layer(*layer))).merged()


def labels(built: Built, layer: tuple[int, int]) -> dict[str, db.Point]:
    shapes = built.cell.shapes(built.layout.layer(*layer))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def hand_resistance(width: float, length: float, segments: int) -> float:
    """The kit's own estimate (CbResCalc for b=0): the body over its effective width, and both heads."""
    parameters = tech.kit_parameters()
    sheet = float(parameters["rppdG2_rspec"])
    widening = tech.to_nm(parameters["rppdG2_lwd"]) / 1000
    head = float(parameters["rppd_rzspec"]) * 1e6 / width
    return segments * (sheet * length / (width + widening) + 2 * head)


def test_segments_and_squares(short, long):
    for built, count, squares_each in ((short, 8, 20), (long, 48, 80)):
        names = sorted((instance.property(SEGMENT_PROPERTY) for instance in built.cell.each_inst()), key=lambda name: int(name[1:]))
        assert names == [f"R{index}" for index in range(1, count + 1)]
        assert [device.name for device in built.subckt.devices] == names
        bodies = [polygon.bbox() for polygon in region(built, POLYRES).each()]
        assert len(bodies) == count
        squares = sum(box.height() / box.width() for box in bodies)
        assert squares == pytest.approx(count * squares_each)


def test_netlist_is_one_chain(short):
    assert short.subckt.ports == ["PLUS", "MINUS", "B"]
    lines = [(device.model, device.nets, dict(device.params)) for device in short.subckt.devices]
    assert all(model == "rppd" and params == {"w": "0.5u", "l": "10u", "b": "0"} for model, _, params in lines)
    assert all(nets[2] == "B" for _, nets, _ in lines)
    ends = [nets[:2] for _, nets, _ in lines]
    assert ends[0][0] == "PLUS" and ends[-1][1] == "MINUS"
    assert all(left[1] == right[0] for left, right in zip(ends, ends[1:]))
    assert len({net for pair in ends for net in pair}) == 9


def test_spice_view_has_a_line_per_segment(short, tmp_path):
    path = tmp_path / "view.spice"
    views.write_spice(short.subckt, path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("X")]
    assert lines[0] == "XR1 PLUS N1 B rppd w=0.5u l=10u b=0"
    assert len(lines) == 8
    assert not any(" m=" in line for line in lines)


def test_resistance_against_the_sheet_resistance(short, long, tmp_path: Path):
    cells = []
    for built in (short, long):
        path = tmp_path / f"{built.cell.name}.spice"
        views.write_spice(built.subckt, path)
        cells.append(path)
    body = f"""* resistance of the two gallery resistors at 1 V
Xshort ps 0 0 {short.cell.name}
Xlong pl 0 0 {long.cell.name}
Vshort ps 0 dc 1
Vlong pl 0 dc 1
.control
set num_threads=1
op
let r_short = -1 / i(Vshort)
let r_long = -1 / i(Vlong)
print r_short r_long
.endc
.end
"""
    figures = run(body, tmp_path / "run", cells=cells)
    # The model widens the body by 12 nm where the PCell's estimate takes 6 nm, so it reads 1.2 % lower.
    assert figures["r_short"] == pytest.approx(hand_resistance(0.5, 10, 8), rel=0.02)
    assert figures["r_long"] == pytest.approx(hand_resistance(0.5, 40, 48), rel=0.02)
    assert 0.9e6 < figures["r_long"] < 1.1e6


def connected_nets(built: Built) -> dict[str, int]:
    """Net of each Metal3 label, and the count of nets that reach a segment's contact head, under "heads"."""
    layout = built.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, built.cell, []))
    stack = [tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3]
    regions = [l2n.make_layer(layout.layer(*layer), f"layer{index}") for index, layer in enumerate(stack)]
    tap = l2n.make_layer(layout.layer(*tech.ACTIV), "activ")
    for lower, upper in zip(regions, regions[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(regions[-1])
    l2n.connect(tap)
    l2n.connect(tap, regions[1])
    l2n.extract_netlist()
    found = {}
    for name, point in labels(built, tech.METAL3_LABEL).items():
        found[name] = l2n.probe_net(regions[-1], point).cluster_id
    circuit = l2n.netlist().circuit_by_name(built.cell.name)
    found["heads"] = sum(1 for net in circuit.each_net() if not l2n.shapes_of_net(net, regions[0], True).is_empty())
    found["ring"] = next(net.cluster_id for net in circuit.each_net() if not l2n.shapes_of_net(net, tap, True).is_empty())
    return found


@pytest.mark.parametrize("segments", [1, 2, 8])
def test_pins_on_metal_at_the_chain_ends(segments):
    built = resistor(0.5, 10, segments)
    found = labels(built, tech.METAL3_LABEL)
    assert sorted(found) == ["B", "MINUS", "PLUS"]
    metal3 = region(built, tech.METAL3)
    for point in found.values():
        assert metal3.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
    assert region(built, tech.METAL3_PIN).count() == 3
    assert "B" in labels(built, tech.METAL1_LABEL)

    nets = connected_nets(built)
    assert nets["heads"] == segments + 1
    assert len({nets["PLUS"], nets["MINUS"], nets["B"]}) == 3
    assert nets["B"] == nets["ring"]

    ring = built.cell.bbox_per_layer(built.layout.layer(*tech.ACTIV))
    assert found["PLUS"].y < ring.center().y
    assert (found["MINUS"].y > ring.center().y) == bool(segments % 2)


def test_ring_encloses_the_segments(short):
    activ = region(short, tech.ACTIV)
    hole = activ.holes()
    assert activ.count() == 1 and hole.count() == 1
    bodies = region(short, POLYRES)
    assert (bodies - hole).is_empty()
    assert (region(short, tech.PSD) & activ).area() == activ.area()
    assert bodies.bbox().left - hole.bbox().left >= tech.RULES.ring_clearance


def test_sizes_at_the_kit_limits_are_taken():
    kind = tech.resistor_kind()
    assert (kind.min_width, kind.min_length, kind.max_width, kind.max_length) == (500, 500, 1000000, 1000000)
    built = resistor(0.5, 0.5, 1)
    assert dict(built.subckt.devices[0].params) == {"w": "0.5u", "l": "0.5u", "b": "0"}


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0.495, 10, 8), "segment width 0.495 um is below the rppd minimum"),
        ((1000.005, 10, 1), "segment width 1000 um is above the rppd maximum"),
        ((0.5, 0.495, 8), "segment length 0.495 um is below the rppd minimum"),
        ((0.5, 1000.005, 1), "segment length 1000 um is above the rppd maximum"),
        ((0.502, 10, 8), "off the 5 nm grid"),
        ((0.5, 10.0025, 8), "off the 5 nm grid"),
        ((0.5, 10, 0), "segment count 0"),
        ((0.5, 10, -3), "segment count -3"),
        ((0.5, 10, 2.0), "segment count 2.0"),
        ((0.5, 10, True), "segment count True"),
        (("0.5u", 10, 8), "segment width '0.5u' is no length"),
        ((0.5, None, 8), "segment length None is no length"),
        ((float("nan"), 10, 8), "segment width nan"),
    ],
)
def test_bad_input_refused_before_drawing(arguments, message):
    layout = tech.new_layout()
    with pytest.raises(tech.LayoutError, match=message):
        resistor(*arguments, layout=layout)
    assert layout.cells() == 0


def test_unknown_kit_refused():
    with pytest.raises(tech.LayoutError, match="nokit"):
        resistor(0.5, 10, 8, kit="nokit")
    with pytest.raises(tech.LayoutError, match="unknown resistor kind"):
        tech.resistor_kind("rhigh")
