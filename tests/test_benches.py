"""Signs and failures of the controller's benches, and the hand check of the iq bench's NVC current."""

from pathlib import Path

import pytest

from spice import ROOT, SimulationError, parse_figures, run, run_all, simulate

OFFSET = (ROOT / "benches/offset.sp").read_text()
RAMP = (ROOT / "benches/ramp.sp").read_text()
HYSTERESIS = (ROOT / "benches/hysteresis.sp").read_text()
IQ = (ROOT / "benches/iq.sp").read_text()
DELAY = (ROOT / "benches/delay.sp").read_text()
CELLS = [ROOT / f"cells/{name}.spice" for name in (
    "pumrect_res_rppd_w0p5_l40_s90", "pumrect_bias", "pumrect_comparator", "pumrect_controller", "pumrect_ad_switch")]
DUT = "Xdut nvc vout vout vout gate 0 pumrect_controller"

# rppd at tt: 260 ohm per square on the drawn width plus 6 nm, and 35 ohm um at each contact
SEGMENT_OHM = 260 * 40 / 0.506 + 2 * 35 / 0.5
GENERATOR_OHM = 90 * SEGMENT_OHM


def figures(body: str, workdir: Path, name: str, vdd: float = 2.2) -> list[float]:
    found = run_all(body, workdir, vdd=vdd, cells=CELLS)
    if name not in found:
        raise SimulationError(f"{name} not printed")
    return found[name]


def figure(body: str, workdir: Path, name: str, vdd: float = 2.2) -> float:
    values = figures(body, workdir, name, vdd)
    assert len(values) == 1
    return values[0]


def forced(body: str) -> str:
    # A +5 mV source between the swept node and the controller's NVC pin, so the
    # comparator sees NVC 5 mV higher than the bench's own node.
    assert DUT in body
    return body.replace(DUT, "Vforce nvcd nvc dc 5m\n" + DUT.replace(" nvc ", " nvcd ", 1))


def with_slope(body: str, slope: float) -> str:
    # signoff sets the slope as a parameter; here it follows the title line
    return body.replace("\n", f"\n.param slope={slope}\n", 1)


def replaced(body: str, old: str, new: str) -> str:
    assert old in body
    return body.replace(old, new)


def test_forced_offset_moves_trip_down(tmp_path: Path) -> None:
    # the comparator trips 5 mV lower on the falling sweep
    plain = figure(OFFSET, tmp_path / "plain", "offset_mv")
    shifted = figure(forced(OFFSET), tmp_path / "forced", "offset_mv")
    assert shifted == pytest.approx(plain - 5.0, abs=0.5)


def test_designed_offset_is_early(tmp_path: Path) -> None:
    # the turn-off trip sits a few millivolts above VOUT at tt
    assert 3.0 < figure(OFFSET, tmp_path, "offset_mv") < 8.0


def test_offset_without_trip_fails(tmp_path: Path) -> None:
    # a sweep that never leaves the on state prints no offset and must fail
    stuck = replaced(OFFSET, "{vdd - 0.03})", "{vdd + 0.04})")
    with pytest.raises(SimulationError):
        figure(stuck, tmp_path, "offset_mv")


def test_offset_from_the_off_state_fails(tmp_path: Path) -> None:
    # a sweep that starts below the turn-on threshold reads no turn-off trip point
    low = replaced(OFFSET, "10u {vdd + 0.5} 40u {vdd + 0.5}", "10u {vdd + 0.04} 40u {vdd + 0.04}")
    with pytest.raises(SimulationError):
        figure(low, tmp_path, "offset_mv")


@pytest.mark.parametrize("slope", [2.7, 5.2])
def test_forced_offset_delays_ramp(tmp_path: Path, slope: float) -> None:
    # the switch opens 5 mV / slope later; negative means early
    plain = figure(with_slope(RAMP, slope), tmp_path / "plain", "ramp_ns", vdd=3.3)
    shifted = figure(with_slope(forced(RAMP), slope), tmp_path / "forced", "ramp_ns", vdd=3.3)
    assert shifted - plain == pytest.approx(5.0 / slope * 1e3, rel=0.15)


def test_ramp_without_trip_fails(tmp_path: Path) -> None:
    stuck = replaced(RAMP, "{vdd - 0.04})", "{vdd + 0.03})")
    with pytest.raises(SimulationError):
        figure(with_slope(stuck, 2.7), tmp_path, "ramp_ns", vdd=3.3)


def test_forced_offset_moves_turn_on_down(tmp_path: Path) -> None:
    plain = figure(HYSTERESIS, tmp_path / "plain", "turn_on_mv")
    shifted = figure(forced(HYSTERESIS), tmp_path / "forced", "turn_on_mv")
    assert shifted == pytest.approx(plain - 5.0, abs=0.5)
    assert plain > 60


def test_turn_on_without_trip_fails(tmp_path: Path) -> None:
    stuck = replaced(HYSTERESIS, "400u {vdd + 0.3})", "400u {vdd + 0.05})")
    with pytest.raises(SimulationError):
        figure(stuck, tmp_path, "turn_on_mv")


def test_iq_reads_the_on_state_first(tmp_path: Path) -> None:
    # on: both branches run, one of them from NVC; off: the input branch is starved
    on, off = figures(IQ, tmp_path, "iq_na", vdd=3.3)
    assert 150 < on < 320
    assert off < on - 50


@pytest.mark.parametrize("old, new", [
    # NVC never clears the turn-on threshold, so the first reading is of the off state
    ("45u {vdd + 0.3} 60u {vdd + 0.3}", "45u {vdd + 0.05} 60u {vdd + 0.05}"),
    # NVC never falls below VOUT, so the second reading is of the on state
    ("125u {vdd - 0.1} 180u {vdd - 0.1}", "125u {vdd + 0.1} 180u {vdd + 0.1}"),
])
def test_iq_in_the_wrong_state_fails(tmp_path: Path, old: str, new: str) -> None:
    with pytest.raises(SimulationError):
        figures(replaced(IQ, old, new), tmp_path, "iq_na", vdd=3.3)


def sink_ratio(workdir: Path, nbias: float, x: float) -> float:
    """The input branch's sinks over the generator's diode XM1 at the same gate voltage, in a second simulation
    of their schematic lines alone, with the sinks' drain at x."""
    sinks = [line for line in (ROOT / "cells/pumrect_comparator.spice").read_text().splitlines() if line.startswith("XMNI")]
    diode = [line for line in (ROOT / "cells/pumrect_bias.spice").read_text().splitlines() if line.startswith("XM1 ")]
    assert len(sinks) >= 2 and len(diode) == 1
    nets = {"NBIAS": "g", "X": "d", "VSS": "0"}
    lines = [" ".join(nets.get(word, word) for word in line.split()) for line in diode + sinks]
    body = "\n".join([
        "* sinks against the generator's diode",
        f"Vg g 0 dc {nbias}",
        f"Vd d 0 dc {x}",
        *lines,
        ".control",
        "op",
        "let ratio = i(vd) / i(vg)",
        'echo "ratio = $&ratio"',
        ".endc",
        ".end",
    ])
    return run_all(body, workdir)["ratio"][0]


def test_nvc_current_is_the_mirrored_branch(tmp_path: Path) -> None:
    # The input branch's sinks are three times the generator's diode in W/L, and the generator's current is
    # the drop across its rppd string over the string's resistance at 260 ohm per square. The sinks are
    # stacks of 3 um fingers and the diode a single 1 um finger, so their ratio at the run's NBIAS comes
    # from a second simulation of those devices alone, with the sinks' drain where X sits in the on state.
    probe = replaced(IQ, "let drawn =", (
        "meas tran nvc_on avg i(vnvc) from=105u to=115u\n"
        "meas tran drop_on avg v(xdut.xbias.r) from=105u to=115u\n"
        "meas tran nbias_on avg v(xdut.nbias) from=105u to=115u\n"
        "meas tran x_on avg v(xdut.xcomparator.x) from=105u to=115u\n"
        "let nvc_na = -nvc_on * 1e9\n"
        "let drop_mv = drop_on * 1e3\n"
        'echo "nvc_na = $&nvc_na"\n'
        'echo "drop_mv = $&drop_mv"\n'
        'echo "nbias_v = $&nbias_on"\n'
        'echo "x_v = $&x_on"\n'
        "let drawn ="))
    found = run_all(probe, tmp_path / "iq", vdd=3.3, cells=CELLS)
    generator = found["drop_mv"][0] * 1e-3 / GENERATOR_OHM * 1e9
    ratio = sink_ratio(tmp_path / "ratio", found["nbias_v"][0], found["x_v"][0])
    # three times in W/L, and within a quarter of that after the diode's narrow-width threshold
    assert 2.25 < ratio < 3.75
    branch = ratio * generator
    assert 60 < branch < 150
    assert found["nvc_na"][0] == pytest.approx(branch, rel=0.1)


def test_delay_prints_both_edges(tmp_path: Path) -> None:
    turn_off, turn_on = figures(DELAY, tmp_path, "delay_ns", vdd=2.2)
    assert 0 < turn_off < 1000
    assert 0 < turn_on < 3000


def test_delay_without_turn_on_fails(tmp_path: Path) -> None:
    # a slow rise that never reaches the turn-on threshold leaves no step to set
    stuck = replaced(DELAY, "500u {vdd + 0.3})", "500u {vdd + 0.05})")
    with pytest.raises(SimulationError):
        figures(stuck, tmp_path, "delay_ns", vdd=2.2)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_pull_up_is_off_once_the_bias_runs(tmp_path: Path, corner: str) -> None:
    # READY reaches VOUT, so XMPU has no gate drive against the starved pull-down in the on state
    probe = replaced(IQ, "let drawn =", (
        "meas tran ready_on avg v(xdut.ready) from=105u to=115u\n"
        "let margin_mv = (vdd_run - ready_on) * 1e3\n"
        'echo "margin_mv = $&margin_mv"\n'
        "let drawn ="))
    found = run_all(probe, tmp_path, corner=corner, vdd=1.4, cells=CELLS)
    assert abs(found["margin_mv"][0]) < 10
    assert len(found["iq_na"]) == 2


def test_gate_held_off_while_the_bias_is_down(tmp_path: Path) -> None:
    # Without its start-up device the generator stays at zero current, and the pull-up alone
    # must then hold the gate at VOUT with NVC 300 mV above VOUT.
    schematic = (ROOT / "cells/pumrect_bias.spice").read_text()
    dead = tmp_path / "pumrect_bias.spice"
    dead.write_text(replaced(schematic, "XMS NBIAS READY VOUT VOUT", "* XMS NBIAS READY VOUT VOUT"))
    cells = [dead if cell.name == "pumrect_bias.spice" else cell for cell in CELLS]
    probe = replaced(IQ, "let drawn =", (
        "meas tran gate_up find v(gate) at=59u\n"
        "meas tran current_up find i(vout) at=59u\n"
        "let held_mv = (vdd_run - gate_up) * 1e3\n"
        "let bias_na = -current_up * 1e9\n"
        'echo "held_mv = $&held_mv"\n'
        'echo "bias_na = $&bias_na"\n'
        "let drawn ="))
    found = run_all(probe, tmp_path, vdd=1.4, cells=cells)
    assert found["held_mv"][0] < 10
    assert found["bias_na"][0] < 20
    assert "iq_na" not in found


STOPS = [ROOT / "tests/cases/controller_stops.spice", ROOT / "cells/pumrect_ad_switch.spice"]


@pytest.mark.parametrize("name, body", [
    ("offset", OFFSET), ("ramp", with_slope(RAMP, 2.7)), ("hysteresis", HYSTERESIS), ("iq", IQ), ("delay", DELAY)])
def test_stopped_transient_prints_no_figure(tmp_path: Path, name: str, body: str) -> None:
    result = simulate(body, tmp_path, vdd=2.2, cells=STOPS)
    assert f"{name}: transient stopped at" in result.stdout
    assert not parse_figures(result.stdout)
