"""The judging of kept rect runs, on run logs written here."""

from pathlib import Path

import pytest

from pumrect.kept import FIGURES, Kept, KeptError, judge, judge_draw, read_figures, read_kept, run_folder

CASE = Kept(20261224, 3, "tt", 2.5, "schematic")
LOW = Kept(20261224, 3, "tt", 0.8, "schematic")


def figures(**changes: float) -> dict[str, float]:
    base = {"vce_pct": 89.0, "pce_pct": 94.8, "reverse_pct": 0.16, "drift_mv": 0.05, "startup_us": 18.2,
            "closings": 1.0, "transitions": 4.0}
    return base | changes


def log(values: dict[str, float]) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


OTHERS = [figures(vce_pct=88.0), figures(vce_pct=90.0)]


def test_inside_the_spread_passes() -> None:
    assert judge(CASE, figures(), OTHERS) == []


def test_just_past_the_widened_edge_fails() -> None:
    # others 88 to 90, widened by 1 on each side
    assert judge(CASE, figures(vce_pct=90.99), OTHERS) == []
    assert judge(CASE, figures(vce_pct=86.99), OTHERS)
    assert judge(CASE, figures(vce_pct=91.01), OTHERS)


def test_spread_is_the_same_in_either_order() -> None:
    for others in (OTHERS, OTHERS[::-1]):
        assert judge(CASE, figures(vce_pct=91.01), others)
        assert judge(CASE, figures(vce_pct=86.99), others)
        assert judge(CASE, figures(vce_pct=87.01), others) == []


def test_equal_others_leave_no_room() -> None:
    assert judge(CASE, figures(closings=2.0), OTHERS)


def test_missing_figure_fails() -> None:
    values = figures()
    del values["reverse_pct"]
    assert judge(CASE, values, OTHERS) == ["no reverse_pct"]


def test_low_input_needs_no_startup() -> None:
    values = figures()
    del values["startup_us"]
    assert judge(LOW, values, OTHERS) == []
    assert judge(CASE, values, OTHERS)


def test_too_few_others_fails() -> None:
    assert judge(CASE, figures(), OTHERS[:1])


def test_stopped_run_fails(tmp_path: Path) -> None:
    path = tmp_path / "run.log"
    path.write_text("rect: transient stopped at 9.67076E-05 s, before 0.0015125 s\n")
    with pytest.raises(KeptError, match="stopped"):
        read_figures(path)


def test_garbled_or_missing_log_fails(tmp_path: Path) -> None:
    path = tmp_path / "run.log"
    path.write_text("vce_pct = eighty\n")
    with pytest.raises(KeptError, match="garbled"):
        read_figures(path)
    with pytest.raises(KeptError, match="no run log"):
        read_figures(tmp_path / "absent.log")


def test_draw_judges_the_kept_sample_against_the_others(tmp_path: Path) -> None:
    for sample, values in ((1, OTHERS[0]), (2, OTHERS[1]), (3, figures(vce_pct=95.0)), (4, figures())):
        folder = run_folder(tmp_path, CASE, 612240000 + sample)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log(values))
    # sample 4 is a finished other sample as well, so the spread is 88 to 90
    failures = judge_draw(tmp_path, [CASE], 4)
    assert len(failures) == 1 and "vce_pct = 95" in failures[0]
    assert judge_draw(tmp_path, [Kept(20261224, 4, "tt", 2.5, "schematic")], 4) == []


def test_kept_list(tmp_path: Path) -> None:
    kept = read_kept(Path(__file__).parent / "cases/kept_runs.csv")
    assert CASE in kept
    # the run folders of signoff sim name these sample seeds
    assert {612240003, 310010010, 310020013} <= {case.sample_seed for case in kept}
    path = tmp_path / "kept.csv"
    path.write_text("seed,sample,corner\n1,2,tt\n")
    with pytest.raises(KeptError, match="columns"):
        read_kept(path)
    path.write_text("seed,sample,corner,vin,netlist,stopped_at_s,found\nx,3,tt,2.5,schematic,,\n")
    with pytest.raises(KeptError, match="row 2"):
        read_kept(path)
    # rows keep their line numbers under comment lines
    path.write_text("# one\n# two\nseed,sample,corner,vin,netlist,stopped_at_s,found\n1,3,tt,2.5,schematic,,\n1,0,tt,2.5,schematic,,\n")
    with pytest.raises(KeptError, match="row 5 names no sample"):
        read_kept(path)
    path.write_text("seed,sample,corner,vin,netlist,stopped_at_s,found\n")
    with pytest.raises(KeptError, match="no kept runs"):
        read_kept(path)
    with pytest.raises(KeptError, match="no list"):
        read_kept(tmp_path / "absent.csv")


def test_every_figure_of_the_bench_is_judged() -> None:
    bench = (Path(__file__).parents[1] / "benches/rect.sp").read_text()
    assert all(f'echo "{name} = ' in bench for name in FIGURES)
