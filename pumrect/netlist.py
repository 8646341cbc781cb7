"""Netlist records shared by the generators and the view writers."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db


@dataclass(frozen=True)
class Device:
    """One kit transistor, resistor or capacitor instance."""

    name: str
    model: str
    nets: tuple[str, ...]
    params: tuple[tuple[str, str], ...]


@dataclass
class Subckt:
    """A subcircuit: ports in order, kit devices, and instances of other subcircuits."""

    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[tuple[str, str, tuple[str, ...]]] = field(default_factory=list)
    generator: str = ""


@dataclass
class Built:
    """A generated cell: its layout and the schematic written from the same arguments."""

    cell: db.Cell
    subckt: Subckt
    layout: db.Layout = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        # A Cell does not keep its Layout alive, so the record holds it.
        self.layout = self.cell.layout()
