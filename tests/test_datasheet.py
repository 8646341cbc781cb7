"""Checks of the datasheet script on values written here and on the values of one real sweep run."""

from __future__ import annotations

from pathlib import Path

import pytest

from pumrect import datasheet
from pumrect.datasheet import CORNERS, SUPPLIES, SWEEPS, DatasheetError, Point, collect, number, read_values
from spice import ROOT, parse_figures

CASES = ROOT / "tests/cases/datasheet"
HEADER = "row,where,value,unit,netlist\n"
PAGE = f"# Datasheet\n\n## Sweeps\n\n{datasheet.BEGIN}\nstale table\n{datasheet.END}\n\n## After\n"


def figures_of(index: int) -> dict[str, float]:
    return {"vce": 85 + index, "pce": 90 + index, "reverse": 0.1 * (index + 1), "startup": 20 + index, "settled": 0.01}


def log_text(figures: dict[str, float]) -> str:
    printed = "".join(f"{datasheet.PRINTED[name]} = {value}\n" for name, value in figures.items())
    return f"Circuit: rect\nvout_last           =  2.2e+00 from= 1.4e-03 to= 1.5e-03\n{printed}closings = 1\n"


def write_sweep(folder: Path, sweep: datasheet.Sweep, skip: tuple[str, str] | None = None,
                change: dict[str, float] | None = None) -> Path:
    """Logs of every point and a values.csv that agrees with them, but for the skipped point."""
    lines = []
    for corner in CORNERS:
        for index, setting in enumerate(sweep.values):
            if (corner, setting) == skip:
                continue
            figures = figures_of(index) | ((change or {}) if (corner, index) == ("tt", 0) else {})
            write(folder / "spec/rect" / datasheet.run_name(sweep, corner, setting) / "run.log", log_text(figures))
            where = f"{corner} vin={setting}" if sweep.parameter == "vin" else f"{corner} {sweep.parameter}={setting} vin=2.5"
            lines += [f"{row},{where},{value},%,layout\n" for row, value in figures_of(index).items()]
    write(folder / "spec/values.csv", HEADER + "".join(lines))
    return folder


def controller_lines() -> str:
    lines = [f"iq_supply,{corner} vdd={supply},{on},nA,layout\n"
             for corner in CORNERS for supply, on in zip(SUPPLIES, (200, 250, 300)) for on in (on, on - 100)]
    return HEADER + "".join(lines)


def offset_lines() -> str:
    lines = [f"offset_samples,tt vdd={supply} sample {sample},{4 + (sample % 5) * 0.5},mV,layout\n"
             for supply in SUPPLIES for sample in range(1, 41)]
    return HEADER + "".join(lines)


def runs(folder: Path, skip: tuple[str, str, str] | None = None) -> Path:
    for sweep in SWEEPS:
        point = (skip[1], skip[2]) if skip and skip[0] == sweep.name else None
        write_sweep(folder / sweep.name, sweep, point)
    write(folder / "controller/spec/values.csv", controller_lines())
    write(folder / "offset/spec/values.csv", offset_lines())
    return folder


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_every_plot_and_table_is_drawn(tmp_path: Path) -> None:
    page = tmp_path / "doc/datasheet.md"
    write(page, PAGE)
    datasheet.draw(runs(tmp_path / "runs"), tmp_path / "doc/plots", page, "commit test")
    made = sorted(path.name for path in (tmp_path / "doc/plots").iterdir())
    assert made == ["offset_histogram.png", "sweep_efficiency.png", "sweep_reverse.png"]
    text = page.read_text()
    assert "stale table" not in text and text.endswith(f"{datasheet.END}\n\n## After\n")
    assert "](plots/sweep_efficiency.png)" in text
    assert text.count("| tt 27 C |") == sum(len(sweep.values) for sweep in SWEEPS)
    assert "failed" not in text and "missed" not in text


def test_missing_point_is_shown_failed(tmp_path: Path) -> None:
    page = tmp_path / "datasheet.md"
    write(page, PAGE)
    datasheet.draw(runs(tmp_path / "runs", ("load", "ff_hot", "500k")), tmp_path / "plots", page, "commit test")
    failed = [line for line in page.read_text().splitlines() if "failed" in line]
    assert failed == ["| 500 | ff 125 C | failed | failed | failed | failed | failed | failed | run failed |"]


def test_garbled_or_missing_values_fail(tmp_path: Path) -> None:
    path = tmp_path / "values.csv"
    with pytest.raises(DatasheetError, match="missing"):
        read_values(path)
    cases = {
        "row;where;value\n": "header",
        HEADER: "no values",
        HEADER + "vce,tt vin=2.5,89.5,%\n": "4 fields",
        HEADER + "vce,tt vin=2.5,eighty,%,layout\n": "not a number",
        HEADER + "vce,tt vin=2.5,nan,%,layout\n": "not finite",
        HEADER + "vce,tt vin=2.5,89.5,%,schematic\n": "schematic value",
        HEADER + "vce,tt vin 2.5,89.5,%,layout\n": "unread condition",
    }
    for text, message in cases.items():
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            read_values(path)


def test_missing_controller_or_offset_runs_fail(tmp_path: Path) -> None:
    folder = runs(tmp_path / "runs")
    page = tmp_path / "datasheet.md"
    write(page, PAGE)
    (folder / "offset/spec/values.csv").write_text(HEADER + "offset,tt vdd=3.3,5,mV,layout\n")
    with pytest.raises(DatasheetError, match="offset samples"):
        datasheet.draw(folder, tmp_path / "plots", page, "commit test")
    (folder / "controller/spec/values.csv").write_text(HEADER + "iq_supply,tt vdd=3.3,300,nA,layout\n")
    with pytest.raises(DatasheetError, match="controller's current is missing"):
        datasheet.draw(folder, tmp_path / "plots", page, "commit test")


def test_page_needs_its_markers(tmp_path: Path) -> None:
    page = tmp_path / "datasheet.md"
    for text in ("# no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n", f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"):
        page.write_text(text)
        with pytest.raises(DatasheetError, match="needs one"):
            datasheet.write_page(page, "section")


def test_larger_iq_state_in_either_order(tmp_path: Path) -> None:
    for first, second in ((300, 180), (180, 300)):
        path = tmp_path / "values.csv"
        path.write_text(HEADER + f"iq_supply,tt vdd=2.2,{first},nA,layout\niq_supply,tt vdd=2.2,{second},nA,layout\n")
        assert datasheet.controller_current(read_values(path), "tt") == {2.2: 300}


def test_controller_share_by_hand() -> None:
    # VOUT = 0.895 x 2.5 = 2.2375 V, load power 2.2375^2 / 20k = 250.3 uW, input power 250.3 / 0.93 =
    # 269.2 uW. The current at 2.2375 V is 250 + 50 x 0.0375 / 1.1 = 251.7 nA, which takes 0.5632 uW,
    # 0.2092 % of the input.
    point = Point("frequency", "tt", "20k", {"vce": 89.5, "pce": 93.0, "reverse": 0.1})
    share = datasheet.share_pct(point, {1.4: 200.0, 2.2: 250.0, 3.3: 300.0})
    assert share == pytest.approx(0.2092, abs=0.0005)
    # under the lowest supply the current is held at the 1.4 V figure
    low = Point("amplitude", "tt", "1.0", {"vce": 80.0, "pce": 50.0, "reverse": 0.1})
    assert datasheet.share_pct(low, {1.4: 200.0, 3.3: 300.0}) == pytest.approx(100 * 200e-9 * 0.8 / (0.8 ** 2 / 20e3 / 0.5))


def test_spice_numbers() -> None:
    assert number("1meg") == 1e6 and number("2.2n") == pytest.approx(2.2e-9) and number("20k") == 20e3
    assert number("2.5") == 2.5
    for text in ("", "k20", "2.2x", "1e"):
        with pytest.raises(DatasheetError):
            number(text)


def test_every_sweep_spans_its_range() -> None:
    wanted = {"amplitude": (0.8, 3.3, 8), "frequency": (5e3, 50e3, 6), "load": (5e3, 1e6, 8), "cp": (2.2e-9, 47e-9, 5)}
    for sweep in SWEEPS:
        first, last, count = wanted[sweep.name]
        assert number(sweep.values[0]) == pytest.approx(first) and number(sweep.values[-1]) == pytest.approx(last)
        assert len(sweep.values) >= count


@pytest.mark.parametrize("row, inside, outside", [
    ("vce", 80.01, 79.99), ("pce", 60.01, 59.99), ("reverse", 1.99, 2.01), ("startup", 499.9, 500.1), ("settled", 1.99, 2.01)])
def test_binding_rows_at_their_limits(row: str, inside: float, outside: float) -> None:
    bounds = datasheet.limits()
    good = {"vce": 89.0, "pce": 93.0, "reverse": 0.2, "startup": 20.0, "settled": 0.01}
    assert datasheet.missed(Point("load", "tt", "20k", good | {row: inside}), bounds) == []
    assert datasheet.missed(Point("load", "tt", "20k", good | {row: outside}), bounds) == [row]
    assert datasheet.missed(Point("load", "tt", "20k", {name: value for name, value in good.items() if name != row}), bounds) == [row]


def test_limits_file_missing_or_short(tmp_path: Path) -> None:
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.limits(tmp_path / "absent.toml")
    text = (ROOT / "signoff/rectifier.limits.toml").read_text().replace('name = "settled"', 'name = "unsettled"')
    (tmp_path / "short.toml").write_text(text)
    with pytest.raises(DatasheetError, match="lacks a binding row of settled"):
        datasheet.limits(tmp_path / "short.toml")


def test_point_without_pce_is_failed_and_without_reverse_is_not() -> None:
    bounds = datasheet.limits()
    assert Point("load", "tt", "20k", {"vce": 89.0, "reverse": 0.2}).failed
    point = Point("load", "tt", "1meg", {"vce": 97.0, "pce": 80.0, "startup": 18.0, "settled": 0.1})
    assert not point.failed and datasheet.missed(point, bounds) == ["reverse"]
    line = "| 1000 | tt 27 C | 97.00 | 80.00 | not printed | 18.0 | 0.100 | not printed | missed: reverse |"
    assert datasheet.table(SWEEPS[2], [point], bounds)[2] == line


def test_start_up_not_reached_is_not_a_failed_point(tmp_path: Path) -> None:
    sweep = SWEEPS[0]
    folder = write_sweep(tmp_path / "amplitude", sweep)
    log = folder / "spec/rect/tt_vin_0.8/run.log"
    log.write_text(log.read_text().replace("startup_us = 20\n", "Error: measure  reached  when(WHEN) : out of interval\n"))
    values = folder / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if not line.startswith("startup,")))
    points = collect(sweep, folder, {})
    low = next(point for point in points if point.corner == "tt" and point.setting == "0.8")
    assert not low.failed and "startup" not in low.figures
    line = "| 0.8 | tt 27 C | 85.00 | 90.00 | 0.100 | not reached | 0.010 | not printed | missed: startup |"
    assert line in datasheet.table(sweep, points, datasheet.limits())


@pytest.mark.parametrize("text", [
    "vce_pct = 89.5\npce_pct = 93\nError: argument out of range for divide\n",
    "rect: transient stopped at 0.00100833 s, before 0.00100833 s\n",
])
def test_voided_or_stopped_run_is_a_failed_point(text: str, tmp_path: Path) -> None:
    sweep = SWEEPS[2]
    folder = write_sweep(tmp_path / "load", sweep, ("tt", "200k"))
    write(folder / "spec/rect/tt_rload_200k_vin_2.5/run.log", text)
    points = collect(sweep, folder, {})
    assert [point.setting for point in points if point.failed] == ["200k"]


def test_run_logs_and_values_must_agree(tmp_path: Path) -> None:
    sweep = SWEEPS[3]
    folder = write_sweep(tmp_path / "a", sweep, change={"pce": 91.5})
    with pytest.raises(DatasheetError, match="pce at tt cp=2.2n is 90.0 in values.csv and 91.5"):
        collect(sweep, folder, {})
    folder = write_sweep(tmp_path / "b", sweep)
    log = folder / "spec/rect" / datasheet.run_name(sweep, "ff_hot", "47n") / "run.log"
    log.write_text(log.read_text() + "vce_pct = 80\n")
    with pytest.raises(DatasheetError, match="prints vce_pct twice"):
        collect(sweep, folder, {})


def test_sweep_without_a_finished_run_fails(tmp_path: Path) -> None:
    folder = tmp_path / "cp"
    write(folder / "spec/values.csv", HEADER)
    with pytest.raises(DatasheetError, match="no run of the sweep"):
        collect(SWEEPS[3], folder, {})
    with pytest.raises(DatasheetError, match="missing"):
        collect(SWEEPS[3], tmp_path / "absent", {})


def test_values_off_the_sweep_fail(tmp_path: Path) -> None:
    sweep = SWEEPS[2]
    folder = write_sweep(tmp_path / "load", sweep)
    path = folder / "spec/values.csv"
    for text, message in (
        (HEADER + "vce,tt rload=33k vin=2.5,89,%,layout\n", "not a point"),
        (HEADER + "vce,tt vin=2.5,89,%,layout\n", "without rload"),
        (HEADER + "vce,tt rload=20k vin=0.8,89,%,layout\n", "vin=0.8"),
    ):
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            collect(sweep, folder, {})


def test_plotted_point_is_the_bench_figure(tmp_path: Path) -> None:
    # values.csv and the run's own printed output of the tt point at 2.5 V of one make datasheet run,
    # laid out as signoff's run folder; values.csv has no start-up figures, because three runs of that
    # sweep never reached 80 % of their source peak
    folder = tmp_path / "amplitude"
    write(folder / "spec/values.csv", (CASES / "values.csv").read_text())
    output = (CASES / "tt_vin_2.5.out").read_text()
    write(folder / "spec/rect/tt_vin_2.5/run.log", output)
    points = collect(SWEEPS[0], folder, {})
    point = next(point for point in points if point.corner == "tt" and point.setting == "2.5")
    printed = parse_figures(output)
    values = {value.row: value.number for value in read_values(folder / "spec/values.csv")}
    assert sorted(values) == ["pce", "reverse", "settled", "vce"]
    for name, bench in datasheet.PRINTED.items():
        assert point.figures[name] == pytest.approx(printed[bench][0], rel=1e-6)
        assert name not in values or point.figures[name] == pytest.approx(values[name], rel=1e-4)
    assert point.figures["vce"] == pytest.approx(89.5007) and point.figures["startup"] == pytest.approx(18.7327)


def test_points_that_hold_every_row_are_named() -> None:
    bounds = datasheet.limits()
    good = {"vce": 89.0, "pce": 93.0, "reverse": 0.2, "startup": 20.0, "settled": 0.01}
    sweep = SWEEPS[1]
    points = [Point("frequency", corner, setting, dict(good)) for corner in CORNERS for setting in sweep.values]
    assert datasheet.holding(sweep, points, bounds) == "Every binding row holds at every corner at 5, 10, 15, 20, 30, 50 kHz."
    next(point for point in points if point.corner == "ss_hot" and point.setting == "10k").figures["reverse"] = 2.5
    next(point for point in points if point.corner == "tt" and point.setting == "50k").figures.pop("pce")
    assert datasheet.holding(sweep, points, bounds) == "Every binding row holds at every corner at 5, 15, 20, 30 kHz."
    for point in points:
        point.figures["vce"] = 79.0
    assert datasheet.holding(sweep, points, bounds) == "Every binding row holds at every corner at none of these points."
