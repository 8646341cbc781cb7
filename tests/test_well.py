"""The switch's well while the bypass conducts, on the active diode's schematic with the gate held at VOUT."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from spice import ROOT, SimulationError, run

WELL = (ROOT / "tests/cases/well.sp").read_text()
SCHEMATIC = (ROOT / "cells/pumrect_active_diode.spice").read_text()
CELLS = [ROOT / f"cells/{name}.spice" for name in (
    "pumrect_ad_switch", "pumrect_switch_pmos_w5_l0p45_f8", "pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1")]
CORNERS = {"tt": 2.2, "ff_hot": 2.2, "ss_cold": 1.0}
FIGURES = ("drop_mv", "well_mv", "junction_ua", "regulator_ua", "conducted_ua")

REGULATOR = "XMB VB VOUT NVC VB VSS VOUT VB pumrect_device_pmos_w2_l0p45_f1_w2_l0p45_f1"
RESIZED = ("XMN VB VOUT NVC VJ sg13_hv_pmos w=10u l=0.45u ng=1\n"
           "XMW VB VSS VR VJ sg13_hv_pmos w=0.3u l=10u ng=1")

# sg13g2_hv_pmos_psp junction parameters, referred to trj = 21 C, and the wrapper's z1 and z2
IDSAT_BOTTOM = 3.0606e-8
IDSAT_STI = 3.6127e-15
PHIG_BOTTOM = 1.0641
PHIG_STI = 1.3946
TRJ = 21.0
Z1 = 0.34e-6
Z2 = 0.38e-6
BOLTZMANN = 8.617333262e-5

# diffusions on NVC: switch drain, bypass source, source of the regulator's first device
NVC_SIDE = [(400e-6, 40, "drain"), (40e-6, 8, "source"), (2e-6, 1, "source")]


def replaced(body: str, old: str, new: str) -> str:
    assert old in body
    return body.replace(old, new)


def held_off(schematic: str = SCHEMATIC, regulator: str | None = None) -> str:
    # The bulk pins move onto VJ, which meets VB only through Vwell, so Vwell carries what the
    # diffusions inject into the well and none of the regulator's channel current, which enters VB
    # at the first device's drain. The NVC supply would carry both, with the switch and bypass on top.
    text = replaced(schematic, "XMS NVC GATE VOUT VB ", "XMS NVC GATE VOUT VJ ")
    text = replaced(text, "XMY VOUT VOUT NVC VB ", "XMY VOUT VOUT NVC VJ ")
    text = replaced(text, REGULATOR, regulator or REGULATOR.replace("VSS VOUT VB ", "VSS VR VJ "))

    # controller held off, as while it starts and before each turn-on
    return replaced(text, "Xcontroller NVC VOUT VOUT VOUT GATE VSS pumrect_controller",
                    "Vwell VJ VB 0\nVregulator VR VOUT 0\nVgate GATE VOUT 0")


def well(workdir: Path, corner: str, schematic: str, body: str = WELL) -> dict[str, float]:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "active_diode.spice").write_text(schematic)
    found = run(body, workdir, corner=corner, vdd=CORNERS[corner], cells=[workdir / "active_diode.spice", *CELLS])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimulationError(f"{' '.join(missing)} not printed")
    return found


def forced_current(body: str, current: str) -> str:
    return replaced(body, "Vnvc nvc 0 {vdd + 0.6}", f"Vnvc nvc source 0\nInvc 0 source {current}\n.nodeset v(nvc)={{vdd + 0.5}}")


def saturation(temperature: float, density: float, bandgap: float) -> float:
    # JUNCAP2 temperature scaling of a saturation current density
    def phig(kelvin: float) -> float:
        return bandgap - 7.02e-4 * kelvin ** 2 / (1108 + kelvin)

    reference, kelvin = TRJ + 273.15, temperature + 273.15
    exponent = phig(reference) / (BOLTZMANN * reference) - phig(kelvin) / (BOLTZMANN * kelvin)
    return density * (kelvin / reference) ** 3 * math.exp(exponent)


def diffusion(width: float, fingers: int, side: str) -> tuple[float, float]:
    # area and STI edge (perimeter less the gate edge) as the kit's wrapper sets them when as is not given
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
    elif side == "source":
        area = finger * (2 * Z1 + (fingers - 2) / 2 * Z2)
        perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
    else:
        area = finger * Z2 / 2 * fingers
        perimeter = (finger + Z2) * fingers
    return area, perimeter - width


@pytest.fixture(scope="module")
def present(tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict[str, float]]:
    workdir = tmp_path_factory.mktemp("present")
    return {corner: well(workdir / corner, corner, held_off()) for corner in CORNERS}


@pytest.fixture(scope="module")
def resized(tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict[str, float]]:
    workdir = tmp_path_factory.mktemp("resized")
    return {corner: well(workdir / corner, corner, held_off(regulator=RESIZED)) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_well_stays_near_vout(present: dict[str, dict[str, float]], corner: str) -> None:
    found = present[corner]
    share = 100 * found["junction_ua"] / found["conducted_ua"]
    print(f"{corner}: VOUT {CORNERS[corner]} V, well {found['well_mv']:.1f} mV above VOUT, "
          f"junction {found['junction_ua']:.3g} uA ({share:.3g} %), regulator {found['regulator_ua']:.3g} uA, "
          f"conducted {found['conducted_ua']:.0f} uA")
    assert found["drop_mv"] == pytest.approx(600)
    assert 0 < found["well_mv"] < 100
    assert 0 < found["junction_ua"] < 20
    assert share < 0.5
    assert found["junction_ua"] < found["regulator_ua"] < 40


@pytest.mark.parametrize("corner", CORNERS)
def test_junction_current_by_hand(present: dict[str, dict[str, float]], corner: str) -> None:
    # Every NVC-side diffusion is forward biased by the drop less the well's rise. Bottom and STI edge
    # each have their own saturation current and bandgap, and at 125 C the edge carries more than half.
    temperature = {"tt": 27.0, "ff_hot": 125.0, "ss_cold": -40.0}[corner]
    found = present[corner]
    bias = (found["drop_mv"] - found["well_mv"]) * 1e-3
    area = sum(diffusion(*side)[0] for side in NVC_SIDE)
    edge = sum(diffusion(*side)[1] for side in NVC_SIDE)
    current = (area * saturation(temperature, IDSAT_BOTTOM, PHIG_BOTTOM)
               + edge * saturation(temperature, IDSAT_STI, PHIG_STI))
    current *= math.exp(bias / (BOLTZMANN * (temperature + 273.15))) - 1
    print(f"{corner}: {bias * 1e3:.1f} mV forward, {area * 1e12:.2f} um2, {edge * 1e6:.2f} um edge, "
          f"{current * 1e6:.3g} uA by hand, {found['junction_ua']:.3g} uA simulated")
    assert 0.5 < found["junction_ua"] / (current * 1e6) < 2


@pytest.mark.parametrize("corner", CORNERS)
def test_resized_regulator_takes_the_well_to_nvc(present: dict[str, dict[str, float]],
                                                   resized: dict[str, dict[str, float]], corner: str) -> None:
    # A 10 um / 0.45 um first device against a 0.3 um / 10 um second one. The well then leaves the
    # switch and bypass without forward body bias, so at the same drop they pass far less.
    found = resized[corner]
    print(f"{corner}: well {found['well_mv']:.1f} mV above VOUT, junction {found['junction_ua']:.3g} uA, "
          f"regulator {found['regulator_ua']:.3g} uA, conducted {found['conducted_ua']:.0f} uA")
    assert found["drop_mv"] - found["well_mv"] < 200
    assert abs(found["junction_ua"]) < 1e-3
    assert found["conducted_ua"] < present[corner]["conducted_ua"] / 4


@pytest.mark.parametrize("corner", CORNERS)
def test_resized_regulator_raises_the_bypass_drop(tmp_path: Path, corner: str) -> None:
    body = forced_current(WELL, "1m")
    plain = well(tmp_path / "present", corner, held_off(), body)
    larger = well(tmp_path / "resized", corner, held_off(regulator=RESIZED), body)
    print(f"{corner}: drop at 1 mA {plain['drop_mv']:.0f} mV, resized {larger['drop_mv']:.0f} mV")
    assert plain["conducted_ua"] == larger["conducted_ua"] == pytest.approx(1000)
    assert larger["drop_mv"] > plain["drop_mv"] + 150


def test_missing_cell_fails(tmp_path: Path) -> None:
    workdir = tmp_path / "missing"
    workdir.mkdir()
    (workdir / "active_diode.spice").write_text(held_off())
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(WELL, workdir, vdd=2.2, cells=[workdir / "active_diode.spice", *CELLS[1:]])


def test_unsensed_schematic_fails(tmp_path: Path) -> None:
    # without Vwell and Vregulator the deck has no current to read
    unsensed = replaced(SCHEMATIC, "Xcontroller NVC VOUT VOUT VOUT GATE VSS pumrect_controller", "Vgate GATE VOUT 0")
    with pytest.raises(SimulationError, match="vwell"):
        well(tmp_path, "tt", unsensed)
