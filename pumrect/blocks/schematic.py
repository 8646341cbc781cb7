"""Hand-written block schematics in cells/."""

from __future__ import annotations

from pathlib import Path

from pumrect import tech
from pumrect.netlist import Device, Subckt

CELLS = Path(__file__).resolve().parents[2] / "cells"

# Names of our own cells, which a block instantiates as subcircuits
CELL_PREFIX = "pumrect_"


def read_schematic(name: str, path: Path | None = None) -> Subckt:
    """The subcircuit name from cells/NAME.spice: its ports, its kit devices and its instances of our cells."""
    path = path or CELLS / f"{name}.spice"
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
            model, nets = positional[-1], tuple(positional[:-1])
            if model.startswith(CELL_PREFIX):
                subckt.instances.append((tokens[0], model, nets))
                continue
            pairs = [token.partition("=") for token in tokens[1:] if "=" in token]
            params = tuple((key, value) for key, _, value in pairs)
            subckt.devices.append(Device(tokens[0], model, nets, params))
    if subckt is None or subckt.name != name:
        raise tech.LayoutError(f"{path} holds no subcircuit {name}")
    return subckt
