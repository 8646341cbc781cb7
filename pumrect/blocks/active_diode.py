"""The active diode: the PMOS switch from NVC to VOUT with its bypass, its bulk regulator and the controller."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks import parts
from pumrect.blocks.bias import ring_box
from pumrect.blocks.channel import Drop, draw_channel, place, track_y
from pumrect.blocks.channel import height as channel_height
from pumrect.blocks.controller import SPINE_CLEARANCE, controller
from pumrect.blocks.nvc import RING_GAP, STRAP, gate_tap, junction, terminals
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built, Subckt
from pumrect.tech import RULES

NAME = "pumrect_active_diode"
PORTS = ("NVC", "VOUT", "VSS")

# Channel tracks above the controller, from its top edge up, VSS on the top track left of GATE
TRACKS = (("NVC",), ("VOUT",), ("GATE", "VSS"))

# Controller pins on its left edge, each brought up on a Metal3 column of its own
LEFT_PINS = ("NVC", "VB", "VOUT")

# The strap over a strip starts this far from the strip's lower end, which leaves room for the sense tap's
# pad and the Metal3 space to it.
TAP_CLEARANCE = RULES.pin_size + RULES.metal_space


def check_schematic(schematic: Subckt, switch: Built, regulator: Built, bypass: Built, control: Built) -> None:
    """Refuse any schematic but the one drawn, with the controller's VDRV and VB on VOUT."""
    wanted = [
        (switch.cell.name, ("NVC", "GATE", "VOUT", "VB")),
        (regulator.cell.name, ("VB", "VOUT", "NVC", "VB", "VSS", "VOUT", "VB")),
        (bypass.cell.name, ("VOUT", "VOUT", "NVC", "VB")),
        (control.cell.name, ("NVC", "VOUT", "VOUT", "VOUT", "GATE", "VSS")),
    ]
    found = [(model, nets) for _, model, nets in schematic.instances]
    if sorted(schematic.ports) != sorted(PORTS) or schematic.devices or sorted(found) != sorted(wanted):
        raise tech.LayoutError(f"the schematic of {NAME} is not the active diode that the generator draws")


def strap_tie(cell: db.Cell, x: int, strap: db.Box) -> None:
    """Via3 cuts from a narrow Metal3 line at x up to the Metal4 strap over it."""
    half = RULES.metal_width // 2
    route.via_array(cell, 3, db.Box(x - half, strap.bottom, x + half, strap.top))


def sense_tap(cell: db.Cell, x: int, y: int) -> None:
    """Via2 and a Metal3 pad on a strip, where a sense line leaves it."""
    route.via(cell, 2, x, y, pads=False)
    route.draw(cell, tech.METAL3, route.centred(x, y, RULES.metal_width, RULES.pin_size))


def stacked_junction(cell: db.Cell, box: db.Box) -> None:
    """Metal3 with Via2 and Via3 arrays, from a Metal2 strap up to the Metal4 strap over it."""
    route.draw(cell, tech.METAL3, box)
    route.via_array(cell, 2, box)
    junction(cell, 3, box)


def check_clear(cell: db.Cell, box: db.Box, what: str) -> None:
    """Refuse a Metal3 line that would come closer than the spacing to Metal3 already drawn."""
    index = cell.layout().layer(*tech.METAL3)
    near = db.Region(cell.begin_shapes_rec(index)) & db.Region(box.enlarged(RULES.metal_space, RULES.metal_space))
    if not near.is_empty():
        raise tech.LayoutError(f"{what} runs into other Metal3 near {near.bbox()}")


def active_diode(layout: db.Layout | None = None, kit: str = tech.KIT, path: Path | None = None) -> Built:
    """The controller at the bottom and the switch, bypass and bulk regulator in one row above it.

    The row stands right-aligned over a routing channel, the switch at the right end next to the
    controller's GATE pin. Metal4 straps carry VSS along the bottom edge, VOUT between the channel and
    the row, and NVC along the top edge. The controller senses NVC and VOUT at the lower ends of the
    switch's own strips, and takes VDRV and VB from the VOUT strap. The bulk regulator's second gate reaches
    the VSS strap over the top track of the channel and down a column outside the controller's left pins.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(NAME, path)
    switch = parts.ad_switch(layout, kit)
    regulator = parts.bulk_regulator(layout, kit)
    bypass = parts.bypass(layout, kit)
    control = controller(layout, kit)
    check_schematic(schematic, switch, regulator, bypass, control)
    cell = layout.create_cell(NAME)
    half = RULES.metal_width // 2
    pitch = RULES.track_pitch

    # controller over the VSS strap, its left pins' columns and the VSS column outside its left edge
    left = SPINE_CLEARANCE + len(LEFT_PINS) * pitch + half
    control_transform = place(cell, control, left, STRAP + RULES.metal_space)
    control_box = control.cell.bbox().transformed(control_transform)
    control_pins = {name: boxes[0] for name, boxes in terminals(control, control_transform).items()}
    gate_column = control_box.right + SPINE_CLEARANCE
    right = gate_column + half
    vss_strap = db.Box(0, 0, right, STRAP)

    # VOUT strap over the channel, the bulk regulator's NVC track over the strap, then the row
    floor = control_box.top
    ceiling = floor + channel_height(len(TRACKS))
    vout_strap = db.Box(0, ceiling, right, ceiling + STRAP)
    local_y = vout_strap.top + RULES.metal_space + half
    ring_bottom = local_y + half + RULES.metal_space

    # switch at the right end, bypass and the bulk regulator upside down to its left, rings in line
    switch_ring = ring_box(switch, db.Trans())
    switch_transform = db.Trans(right - switch.cell.bbox().right, ring_bottom - switch_ring.bottom)
    switch_ring = switch_ring.transformed(switch_transform)
    bypass_ring = ring_box(bypass, db.Trans())
    bypass_transform = db.Trans(switch_ring.left - RING_GAP - bypass_ring.right, ring_bottom - bypass_ring.bottom)
    bypass_ring = bypass_ring.transformed(bypass_transform)
    flipped = db.Trans(db.Trans.M0, 0, 0)
    regulator_ring = ring_box(regulator, flipped)
    regulator_transform = db.Trans(db.Trans.M0, bypass_ring.left - RING_GAP - regulator_ring.right, ring_bottom - regulator_ring.bottom)
    regulator_ring = ring_box(regulator, regulator_transform)
    row = db.Box()
    for built, transform in ((switch, switch_transform), (bypass, bypass_transform), (regulator, regulator_transform)):
        cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
        row += built.cell.bbox().transformed(transform)
    nvc_strap = db.Box(0, row.top, right, row.top + STRAP)

    # rings joined along their bottom sides
    for first, second in ((regulator_ring, bypass_ring), (bypass_ring, switch_ring)):
        route.draw(cell, tech.METAL1, db.Box(first.right - RULES.ring_metal, ring_bottom, second.left + RULES.ring_metal, ring_bottom + RULES.ring_metal))

    # switch source: sense tap at the strip's lower end, strap into the strip above it and down its left side
    pins = terminals(switch, switch_transform)
    source = pins["S"][0]
    source_x = tech.snap_down(source.center().x)
    source_y = source.bottom + RULES.pin_size // 2
    sense_tap(cell, source_x, source_y)
    cover = db.Box(source.left, source.bottom + TAP_CLEARANCE, source.right, source.top)
    leg = db.Box(source.left - STRAP, vout_strap.bottom, source.left, source.top)
    route.draw(cell, tech.METAL3, cover)
    route.draw(cell, tech.METAL3, leg)
    route.via_array(cell, 2, cover)
    junction(cell, 3, db.Box(leg.left, vout_strap.bottom, leg.right, vout_strap.top))

    # switch drain: sense tap at the strip's lower end, strap from above it up to the NVC strap
    drain = pins["D"][0]
    drain_x = tech.snap_down(drain.center().x)
    drain_y = drain.bottom + RULES.pin_size // 2
    sense_tap(cell, drain_x, drain_y)
    route.draw(cell, tech.METAL3, db.Box(drain.left, drain.bottom + TAP_CLEARANCE, drain.right, nvc_strap.top))
    route.via_array(cell, 2, db.Box(drain.left, drain.bottom + TAP_CLEARANCE, drain.right, drain.top))
    junction(cell, 3, db.Box(drain.left, nvc_strap.bottom, drain.right, nvc_strap.top))

    # gate taps at both ends of the switch, joined over its middle
    low, high = (gate_tap(cell, "GATE", bus) for bus in sorted(pins["G"], key=lambda bus: bus.bottom))
    route.vertical(cell, tech.METAL3, low.x, low.y, high.y)

    # bypass: drain and gate down to the VOUT strap, source up to the NVC strap
    pins = terminals(bypass, bypass_transform)
    drain = pins["D"][0]
    route.draw(cell, tech.METAL3, db.Box(drain.left, vout_strap.bottom, drain.right, drain.top))
    route.via_array(cell, 2, drain)
    junction(cell, 3, db.Box(drain.left, vout_strap.bottom, drain.right, vout_strap.top))
    source = pins["S"][0]
    route.draw(cell, tech.METAL3, db.Box(source.left, source.bottom, source.right, nvc_strap.top))
    route.via_array(cell, 2, source)
    junction(cell, 3, db.Box(source.left, nvc_strap.bottom, source.right, nvc_strap.top))
    tap = gate_tap(cell, "VOUT", min(pins["G"], key=lambda bus: bus.bottom))
    route.vertical(cell, tech.METAL3, tap.x, vout_strap.bottom, tap.y)
    strap_tie(cell, tap.x, vout_strap)

    # bulk regulator: VB pins on a Metal2 line over the ring side, VOUT pins down to the strap, NVC pins over
    # the local track to a column up its left side
    pins = terminals(regulator, regulator_transform)
    found = next(nets for _, model, nets in schematic.instances if model == regulator.cell.name)
    nets = dict(zip(regulator.subckt.ports, found))
    places = {port: min(pins[port], key=lambda box: box.width()).center() for port in nets}
    edge = tech.snap_down(places["B"].y)
    bulk = [places[port].x for port, net in nets.items() if net == "VB"]
    route.horizontal(cell, tech.METAL2, min(bulk) - half, max(bulk) + half, edge)
    column = regulator.cell.bbox().transformed(regulator_transform).left - SPINE_CLEARANCE
    supplies = [column]
    ground_drops = []
    for port, net in nets.items():
        x = places[port].x
        if net == "VB" and port != "B":
            route.via(cell, 2, x, edge, pads=False)
        elif net == "VOUT":
            route.vertical(cell, tech.METAL3, x, vout_strap.bottom, edge)
            strap_tie(cell, x, vout_strap)
        elif net == "NVC":
            route.vertical(cell, tech.METAL3, x, local_y - half, edge)
            supplies.append(x)
        elif net == "VSS":
            ground_drops.append(Drop("VSS", x, edge))
    route.horizontal(cell, tech.METAL2, *route.track_span(supplies), local_y)
    for x in supplies:
        route.via(cell, 2, x, local_y, pads=False)
    check_clear(cell, db.Box(column - half, local_y + half, column + half, nvc_strap.top), "the bulk regulator's NVC column")
    route.vertical(cell, tech.METAL3, column, local_y - half, nvc_strap.top)
    strap_tie(cell, column, nvc_strap)

    # channel: both sense lines out to the left of the controller, GATE to its right edge, and the
    # regulator's VSS gate to a column outside the spines that drops to the VSS strap
    columns = sorted(LEFT_PINS, key=lambda net: control_pins[net].center().y, reverse=True)
    spines = {net: left - SPINE_CLEARANCE - index * pitch for index, net in enumerate(columns)}
    ground_column = left - SPINE_CLEARANCE - len(columns) * pitch
    gate_pin = control_pins["GATE"]
    top_track = track_y(floor, len(TRACKS) - 1)
    regulator_bottom = regulator.cell.bbox().transformed(regulator_transform).bottom
    for drop in ground_drops:
        check_clear(cell, db.Box(drop.x - half, top_track - half, drop.x + half, regulator_bottom), "the bulk regulator's VSS drop")
    drops = [
        Drop("VOUT", source_x, source_y),
        Drop("NVC", drain_x, drain_y),
        low,
        Drop("GATE", gate_column, gate_pin.center().y),
    ]
    drops += [Drop(net, spines[net], control_pins[net].center().y) for net in ("NVC", "VOUT")]
    drops += ground_drops + [Drop("VSS", ground_column, vss_strap.bottom)]
    draw_channel(cell, drops, floor, TRACKS)
    strap_tie(cell, ground_column, vss_strap)

    # controller's well and driver supply from the VOUT strap, apart from the sense line
    x = spines["VB"]
    check_clear(cell, db.Box(x - half, control_pins["VB"].center().y + half, x + half, vout_strap.top), "the VB column")
    route.vertical(cell, tech.METAL3, x, control_pins["VB"].center().y, vout_strap.top)
    strap_tie(cell, x, vout_strap)
    supply = control_pins["VDRV"]
    x = tech.snap_down(supply.center().x)
    check_clear(cell, db.Box(x - half, supply.top + RULES.metal_space, x + half, vout_strap.top), "the VDRV riser")
    route.vertical(cell, tech.METAL3, x, supply.center().y, vout_strap.top)
    strap_tie(cell, x, vout_strap)

    # stubs into the controller's edge pins
    for net in LEFT_PINS:
        pin = control_pins[net]
        route.horizontal(cell, tech.METAL2, spines[net], pin.center().x, pin.center().y)
        route.via(cell, 2, spines[net], pin.center().y)
    route.horizontal(cell, tech.METAL2, gate_pin.center().x, gate_column, gate_pin.center().y)
    route.via(cell, 2, gate_column, gate_pin.center().y)

    # VSS from the controller's strap down to the block's, at both ends and the middle
    ground = control_pins["VSS"]
    route.draw(cell, tech.METAL2, db.Box(ground.left, 0, ground.right, ground.top))
    middle = tech.snap_down(ground.center().x - STRAP // 2)
    for x in (ground.left, middle, ground.right - STRAP):
        stacked_junction(cell, db.Box(x, 0, x + STRAP, STRAP))

    # Metal4 straps across the block, each with its pin
    for net, box in (("VSS", vss_strap), ("VOUT", vout_strap), ("NVC", nvc_strap)):
        route.pin(cell, "Metal4", box, net)
    return Built(cell, schematic)
