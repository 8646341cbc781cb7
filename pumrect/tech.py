"""Layers, grid, drawing rules and PCell loading for IHP SG13G2."""

from __future__ import annotations

import json
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 5

Layer = tuple[int, int]

# Layers as numbered in the kit's sg13g2.map and layers_def.drc
ACTIV: Layer = (1, 0)
GATPOLY: Layer = (5, 0)
CONT: Layer = (6, 0)
METAL1: Layer = (8, 0)
METAL1_PIN: Layer = (8, 2)
METAL1_LABEL: Layer = (8, 25)
METAL2: Layer = (10, 0)
METAL2_PIN: Layer = (10, 2)
METAL2_LABEL: Layer = (10, 25)
PSD: Layer = (14, 0)
VIA1: Layer = (19, 0)
VIA2: Layer = (29, 0)
METAL3: Layer = (30, 0)
METAL3_PIN: Layer = (30, 2)
METAL3_LABEL: Layer = (30, 25)
VIA3: Layer = (49, 0)
METAL4: Layer = (50, 0)
METAL4_PIN: Layer = (50, 2)
METAL4_LABEL: Layer = (50, 25)
VIA4: Layer = (66, 0)
METAL5: Layer = (67, 0)
METAL5_PIN: Layer = (67, 2)
METAL5_LABEL: Layer = (67, 25)
MIM: Layer = (36, 0)
VMIM: Layer = (129, 0)
TOPVIA1: Layer = (125, 0)
TOPMETAL1: Layer = (126, 0)
NWELL: Layer = (31, 0)
THICKGATEOX: Layer = (44, 0)

METALS: dict[str, tuple[Layer, Layer, Layer]] = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_LABEL),
    "Metal2": (METAL2, METAL2_PIN, METAL2_LABEL),
    "Metal3": (METAL3, METAL3_PIN, METAL3_LABEL),
    "Metal4": (METAL4, METAL4_PIN, METAL4_LABEL),
    "Metal5": (METAL5, METAL5_PIN, METAL5_LABEL),
}


class LayoutError(ValueError):
    """An argument that the generator refuses before it draws anything."""


@dataclass(frozen=True)
class Rules:
    """The distances in nm that the generator draws to, at or above the kit's minimum."""

    # front end
    activ_space: int = 210
    cont: int = 160
    cont_space: int = 180
    cont_in_activ: int = 70
    cont_in_poly: int = 70
    poly_cont_to_activ: int = 140
    poly_endcap: int = 180
    psd_over_pactiv: int = 180
    psd_over_tie: int = 100
    psd_over_gate: int = 400
    nwell_over_tie: int = 620
    nwell_over_pactiv: int = 620
    tgo_over_activ: int = 270

    # metals and vias, all vias enclosed 50 nm on every side
    via: int = 190
    via_space: int = 220
    via_enclosure: int = 50
    via_array_space: int = 290  # V1.b1 to V4.b1, arrays of more than 3 x 3 cuts
    metal1_width: int = 160
    metal1_space: int = 180
    metal1_strap: int = 260
    metal_width: int = 300
    metal_space: int = 300
    track_pitch: int = 600
    track_min_length: int = 600
    pin_size: int = 500
    pin_pitch: int = 1000

    # TopVia1 and TopMetal1 (TV1.a, TV1.c, TV1.d, TM1.a)
    top_via: int = 420
    top_via_in_metal5: int = 100
    top_via_in_top_metal: int = 420
    top_metal_width: int = 1640

    # poly resistors, segments as close as the rppd PCell's own stripes
    poly_space: int = 180  # Gat.b, rppd_minPS

    # guard rings
    ring_activ: int = 300
    ring_metal: int = 300
    ring_clearance: int = 1000


RULES = Rules()


@dataclass(frozen=True)
class DeviceKind:
    name: str
    pcell: str
    model: str
    min_width: int
    max_width: int
    min_length: int
    max_length: int


def kit_root(kit: str = KIT) -> Path:
    if kit != KIT:
        raise LayoutError(f"pumrect draws for the {KIT} kit only, not for '{kit}'")
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(os.environ["PDK_ROOT"]) / kit
    if not root.is_dir():
        raise LayoutError(f"the {kit} kit is not installed under {root.parent} (set PDK_ROOT)")
    return root


@cache
def kit_parameters(kit: str = KIT) -> dict[str, str]:
    path = kit_root(kit) / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


# um in one unit of each suffix that the kit's lengths carry; a bare number is in um
SUFFIXES = {"n": 0.001, "u": 1.0, "m": 1000.0}


def to_nm(value: str | float) -> int:
    """A length in um (a float, or a string such as '0.45u', '1m' or '2') as nm."""
    if isinstance(value, str):
        text = value.strip().lower()
        scale = SUFFIXES.get(text[-1:], 1.0)
        text = text[:-1] if text[-1:] in SUFFIXES else text
        try:
            value = float(text) * scale
        except ValueError:
            raise LayoutError(f"'{value}' is no length in um") from None
    return round(value * 1000)


def um(nm: int) -> str:
    """A PCell or SPICE parameter such as '2u' or '0.45u'."""
    return f"{nm / 1000:g}u"


def _kind(name: str, pcell: str, model: str, kit: str, width: str, length: str) -> DeviceKind:
    """A device kind with the size limits that the kit's json gives under pcell_minWIDTH and so on."""
    parameters = kit_parameters(kit)
    return DeviceKind(
        name=name,
        pcell=pcell,
        model=model,
        min_width=to_nm(parameters[f"{pcell}_min{width}"]),
        max_width=to_nm(parameters[f"{pcell}_max{width}"]),
        min_length=to_nm(parameters[f"{pcell}_min{length}"]),
        max_length=to_nm(parameters[f"{pcell}_max{length}"]),
    )


@cache
def device_kind(kind: str, kit: str = KIT) -> DeviceKind:
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"unknown device kind '{kind}' (nmos or pmos)")
    pcell = f"{kind}HV"
    return _kind(kind, pcell, kit_parameters(kit)[f"{pcell}_model"], kit, "W", "L")


def on_grid(value: float, what: str) -> int:
    """value in um as nm, refused when it is no number or off the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{what} {value!r} is no length in um")
    nm = value * 1000
    if not math.isfinite(nm) or abs(nm - round(nm)) > 1e-6 or round(nm) % GRID:
        raise LayoutError(f"{what} {value:g} um is off the {GRID} nm grid")
    return round(nm)


@cache
def resistor_kind(kind: str = "rppd", kit: str = KIT) -> DeviceKind:
    if kind != "rppd":
        raise LayoutError(f"unknown resistor kind '{kind}' (rppd)")
    # The json's rppd_model is the r3_cmc model inside the kit's subcircuit, and a netlist calls the subcircuit.
    return _kind(kind, kind, kind, kit, "W", "L")


@cache
def capacitor_kind(kind: str = "cmim", kit: str = KIT) -> DeviceKind:
    if kind != "cmim":
        raise LayoutError(f"unknown capacitor kind '{kind}' (cmim)")
    return _kind(kind, kind, kit_parameters(kit)[f"{kind}_model"], kit, "LW", "LW")


def check_range(found: DeviceKind, width: float, length: float, names: tuple[str, str] = ("finger width", "length")) -> tuple[int, int]:
    """Width and length in nm, refused when off the grid or outside what the kit's PCell takes."""
    width_nm = on_grid(width, names[0])
    length_nm = on_grid(length, names[1])
    for what, value, nm, low, high in (
        (names[0], width, width_nm, found.min_width, found.max_width),
        (names[1], length, length_nm, found.min_length, found.max_length),
    ):
        if nm < low:
            raise LayoutError(f"{what} {value:g} um is below the {found.pcell} minimum of {um(low)}")
        if nm > high:
            raise LayoutError(f"{what} {value:g} um is above the {found.pcell} maximum of {um(high)}")
    return width_nm, length_nm


def check_size(found: DeviceKind, width: float, length: float, fingers: int = 1) -> None:
    """Refuse a finger width, length or finger count that the kit's PCell does not take."""
    check_range(found, width, length)
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"finger count {fingers} must be a positive integer")


@cache
def pcell_library(kit: str = KIT) -> db.LibraryBase:
    """SG13_dev, registered once in this process from the kit's Python PCells."""
    found = db.Library.library_by_name(PCELL_LIBRARY)
    if found is not None:
        return found
    python = kit_root(kit) / "libs.tech/klayout/python"
    for path in (python / "pycell4klayout-api/source/python", python):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    # The kit's PCell code imports pya, which the klayout package has under that name as well. Its loader
    # writes each preprocessed module to the temporary folder under a fixed name and deletes it again, so
    # two builds at once (signoff builds its fault copies side by side) delete each other's files. It
    # gets a folder of its own.
    private = tempfile.mkdtemp(prefix="pumrect-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    found = db.Library.library_by_name(PCELL_LIBRARY)
    if found is None:
        raise LayoutError(f"the {kit} kit registered no {PCELL_LIBRARY} library")
    return found


def new_layout(kit: str = KIT) -> db.Layout:
    kit_root(kit)
    pcell_library(kit)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout: db.Layout, name: str, **parameters: str) -> db.Cell:
    """A cell of SG13_dev with its parameters given as strings such as '2u'."""
    pcell_library()
    cell = layout.create_cell(name, PCELL_LIBRARY, parameters)
    if cell is None:
        raise LayoutError(f"{PCELL_LIBRARY} has no PCell {name}")
    return cell


def snap_up(value: int) -> int:
    return -(-value // GRID) * GRID


def snap_down(value: int) -> int:
    return value // GRID * GRID


def tag(nm: int) -> str:
    """A size for a cell name, such as 2p5 for 2.5 um."""
    return f"{nm / 1000:g}".replace(".", "p")
