"""Front-end wire-load margins table"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import margins  # noqa: E402
from margins import Cell, MarginsError, Row  # noqa: E402

ALL = margins.CORNERS
CASES = Path(__file__).parent / "cases" / "margins"
SWEEP = CASES / "sweep"


def row(name="eye", bench="model", figure="eye_width_ui", bound=0.25, kind="min", corners=ALL, stretch=False):
    return Row(name, bench, figure, bound, kind, "UI", corners, stretch)


def offset_row(corners=("tt", "ss_hot")):
    return Row("offset", "offset", "residual_mv", 8, "max", "mV", corners, False)


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return spec / "values.csv"


def write_log(folder, bench, corner, factor, text):
    log = margins.bench_log(folder, bench, corner, factor)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def case_cells(rows):
    return margins.row_cells([margins.Run(SWEEP)], rows)


def test_margin_sign_follows_the_bound():
    assert row(bound=0.25, kind="min").margin(0.72) == pytest.approx(0.47)
    assert row(bound=0.25, kind="min").margin(0.20) == pytest.approx(-0.05)
    assert row(bound=8, kind="max").margin(3) == pytest.approx(5)
    assert row(bound=8, kind="max").margin(11) == pytest.approx(-3)


def test_place_gives_corner_and_factor():
    assert margins.parse_where("ss_cold front_wire_scale=2.0") == ("ss_cold", 2.0)
    assert margins.parse_where("ff_hot") == ("ff_hot", 1.0)
    for text in ("nokit_slow front_wire_scale=2", "tt vdd=0.7", "tt front_wire_scale=two", ""):
        with pytest.raises(MarginsError):
            margins.parse_where(text)


def test_values_are_keyed_by_row_corner_and_factor(tmp_path):
    path = write_values(tmp_path, ["eye,tt front_wire_scale=1.0,0.744,UI,schematic",
                                   "eye,tt front_wire_scale=2.0,0.72,UI,schematic"])
    assert margins.read_values(path) == {("eye", "tt", 1.0): 0.744, ("eye", "tt", 2.0): 0.72}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MarginsError):
        margins.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,place\neye,tt\n")
    with pytest.raises(MarginsError):
        margins.read_values(bad)
    with pytest.raises(MarginsError):
        margins.read_values(write_values(tmp_path / "x", ["eye,tt front_wire_scale=1.0,n/a,UI,schematic"]))


def test_a_place_given_twice_with_two_values_fails(tmp_path):
    for first, second in ((0.744, 0.72), (0.72, 0.744)):
        print(f"values.csv gives {first} then {second} at one place")
        path = write_values(tmp_path / f"{first}", [f"eye,tt front_wire_scale=1.0,{first},UI,schematic",
                                                    f"eye,tt front_wire_scale=1.0,{second},UI,schematic"])
        with pytest.raises(MarginsError, match="two values"):
            margins.read_values(path)
    print("the same value twice stands")
    path = write_values(tmp_path / "same", ["eye,tt front_wire_scale=1.0,0.72,UI,schematic"] * 2)
    assert margins.read_values(path) == {("eye", "tt", 1.0): 0.72}


def test_bench_figures_skip_log_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("[model] corner tt\nmargin_flip_mv = 24.242\nnote: x = y\n[train] wake_clocks = 16\n"
                   "assert (11 == 7)\nring_share = 0.09\n")
    assert margins.read_log(log).figures == {"margin_flip_mv": (24.242,), "ring_share": (0.09,)}
    with pytest.raises(MarginsError):
        margins.read_log(tmp_path / "absent.log")


def test_a_garbled_figure_line_fails(tmp_path):
    print("a figure line run into a message from another stream")
    with pytest.raises(MarginsError, match=r"line 3: figure line 'margin_flip_mv = 25.2\[model\]"):
        margins.read_log(CASES / "garbled.log")
    for line in ("eye_width_ui = n/a", "eye_width_ui = 0.7 UI", "eye_width_ui=0.7", "eye_width_ui = nan",
                 "eye_width_ui = inf", "eye_width_ui ="):
        print(f"garbled: {line!r}")
        log = tmp_path / "command.log"
        log.write_text(f"margin_flip_mv = 24.2\n{line}\n")
        with pytest.raises(MarginsError, match="does not parse"):
            margins.read_log(log)


def test_a_garbled_log_stops_the_table(tmp_path):
    sweep = tmp_path / "sweep"
    shutil.copytree(SWEEP, sweep)
    shutil.copy(CASES / "garbled.log", margins.bench_log(sweep, "model", "tt", 2.0))
    out = tmp_path / "margins.rst"
    with pytest.raises(MarginsError, match="does not parse"):
        margins.write_table([sweep], out, "commit abc1234", rows=[row()])
    assert not out.exists()
    assert margins.main([str(out), str(sweep), "--source", "commit abc1234"]) == 1


def test_a_figure_missing_from_values_is_read_from_its_log():
    cells = case_cells([row()])
    assert cells[("eye", "tt", 2.0)] == Cell(0.72, "log")
    lines, _ = margins.row_table([row(corners=("tt",))], cells)
    assert lines[0][3:] == ["0.744", "0.72", "0.494", "0.47", "met"]


def test_values_csv_is_kept_where_the_log_differs():
    run = margins.Run(SWEEP)
    cells = margins.row_cells([run], [row()])
    print("values.csv gives 0.744 at tt, factor 1, and the log 0.7")
    assert cells[("eye", "tt", 1.0)] == Cell(0.744, "values.csv")
    assert run.disagreements == ["eye at tt, factor 1: values.csv 0.744, log 0.7"]


def test_a_missing_run_folder_or_log_shows_as_such():
    cells = case_cells([row()])
    assert cells[("eye", "ss_hot", 2.0)].why == "no run folder"
    assert cells[("eye", "ff_hot", 1.0)].why == "no run folder"
    assert cells[("eye", "ss_cold", 1.0)].why == "no command.log in its run folder"
    for key in (("eye", "ss_hot", 2.0), ("eye", "ss_cold", 1.0)):
        assert cells[key].value is None


def test_an_unreadable_log_shows_as_such(monkeypatch):
    def refuse(path):
        raise PermissionError(13, "Permission denied", str(path))
    monkeypatch.setattr(margins, "read_log", refuse)
    cells = case_cells([row(corners=("ss_cold",))])
    assert cells[("eye", "ss_cold", 2.0)] == Cell(why="command.log unreadable (Permission denied)")


def test_a_log_without_the_figure_gives_its_first_error_line():
    cells = case_cells([row()])
    cell = cells[("eye", "ss_hot", 1.0)]
    assert cell.value is None and cell.failed
    assert cell.why == "not printed; error: corner_front3: ngspice stopped at..."
    print("a log without an error line gives its last message")
    assert cells[("eye", "ss_cold", 2.0)].why == "not printed; log: the logic did not train on the model..."
    lines, missing = margins.row_table([row(corners=("ss_hot",))], cells)
    assert lines[0][3:] == ["not printed; error: corner_front3: ngspice stopped at...", "no run folder",
                            "no figure", "no figure", "no figure"]
    assert missing == ["eye at ss_hot, factor 1", "eye at ss_hot, factor 2"]


def test_reasons_carry_no_markup():
    assert margins.plain_words("[lane] error: seeds_ `x` *y* |z| done_") == "error: seeds x y z done"
    assert len(margins.plain_words("[lane] error: " + "word " * 30)) <= margins.REASON_LENGTH + 3


def test_repeated_figures_give_the_worst_in_either_order():
    cells = case_cells([row(corners=("ff_cold",))])
    print("0.5 then 0.3 at factor 1, 0.3 then 0.5 at factor 2, against a lower bound")
    assert cells[("eye", "ff_cold", 1.0)].value == 0.3
    assert cells[("eye", "ff_cold", 2.0)].value == 0.3
    print("the design margin takes the least too")
    design = margins.design_cells([margins.Run(SWEEP)])
    assert design[("model.margin_flip_mv", "ff_cold", 1.0)].value == 18
    assert design[("model.margin_flip_mv", "ff_cold", 2.0)].value == 18


def test_repeated_figures_against_an_upper_bound_give_the_greatest(tmp_path):
    write_values(tmp_path, [])
    write_log(tmp_path, "offset_trim", "tt", 1.0, "residual_mv = 3.2\nresidual_mv = 4.5\n")
    write_log(tmp_path, "offset_trim", "tt", 2.0, "residual_mv = 4.5\nresidual_mv = 3.2\n")
    cells = margins.row_cells([margins.Run(tmp_path)], [offset_row(corners=("tt",))])
    assert cells[("offset", "tt", 1.0)].value == 4.5
    assert cells[("offset", "tt", 2.0)].value == 4.5
    assert margins.worst((1, 2), "min") == 1 and margins.worst((2, 1), "min") == 1
    assert margins.worst((1, 2), "max") == 2 and margins.worst((2, 1), "max") == 2


def test_row_table_marks_a_miss_at_two_and_a_missing_figure():
    rows = [row(corners=("tt", "ss_hot"))]
    cells = {("eye", "tt", 1.0): Cell(0.30, "log"), ("eye", "tt", 2.0): Cell(0.20, "log"),
             ("eye", "ss_hot", 1.0): Cell(0.5, "values.csv")}
    lines, missing = margins.row_table(rows, cells)
    assert lines[0][3:] == ["0.3", "0.2", "0.05", "-0.05", "missed"]
    assert lines[1][4] == "no figure" and lines[1][-1] == "no figure"
    assert missing == ["eye at ss_hot, factor 2"]


def test_rows_of_unreached_benches_are_left_out():
    lines, missing = margins.row_table([row(name="step", bench="delay", corners=("ss_hot",))], {})
    assert lines == [] and missing == []
    assert margins.row_cells([], [row(name="mutual", bench="coil")]) == {}


def test_table_from_a_sweep_folder(tmp_path):
    out = tmp_path / "margins.rst"
    missing = margins.write_table([SWEEP], out, "commit abc1234", rows=[row()])
    text = out.read_text()
    assert text.startswith(".. Generated by benches/margins.py")
    assert "commit abc1234" in text and "0.744" in text and "0.47" in text
    assert "(3 of the 10 figures of the first table" in text
    assert "no run folder" in text and "not printed; log: the logic did not train" in text
    assert "model.margin_flip_mv at ff_hot, factor 1" in missing
    assert "eye at ss_hot, factor 1" in missing
    assert not any(item.startswith("eye at tt") for item in missing)


def test_offset_rows_come_from_the_offset_bench_log(tmp_path):
    rows = [offset_row()]
    write_values(tmp_path, [])
    print("the offset bench met at tt at both factors")
    for factor, value in ((1.0, 3.19), (2.0, 4.5)):
        write_log(tmp_path, "offset_trim", "tt", factor, f"[offset] corner tt\nresidual_mv = {value}\nseeds = 50\n")
    print("a failed run at ss_hot prints figures and an error line")
    write_log(tmp_path, "offset_trim", "ss_hot", 1.0, "residual_mv = 2.0\n[offset] error: seeds 5 were not measured\n")
    cells = margins.row_cells([margins.Run(tmp_path)], rows)
    assert cells[("offset", "tt", 1.0)] == Cell(3.19, "log")
    assert cells[("offset", "ss_hot", 1.0)] == Cell(2.0, "log", failed=True)
    lines, missing = margins.row_table(rows, cells)
    assert lines[0][3:] == ["3.19", "4.5", "4.81", "3.5", "met"]
    assert lines[1][3:5] == ["2", "no run folder"] and lines[1][-1] == "no figure"
    assert missing == ["offset at ss_hot, factor 2", "offset at ss_hot, factor 1, whose bench failed"]
    print("a failed bench beside a figure at both factors reads as failed, not met")
    write_log(tmp_path, "offset_trim", "ss_hot", 2.0, "residual_mv = 2.5\n")
    lines, _ = margins.row_table(rows, margins.row_cells([margins.Run(tmp_path)], rows))
    assert lines[1][-1] == "bench failed"


def test_a_later_run_serves_over_an_earlier_one(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write_values(first, ["eye,tt front_wire_scale=1.0,0.70,UI,schematic"])
    write_values(second, [])
    write_log(second, "model", "tt", 1.0, "eye_width_ui = 0.66\n")
    runs = [margins.Run(first), margins.Run(second)]
    cells = margins.row_cells(runs, [row(corners=("tt",))])
    assert cells[("eye", "tt", 1.0)] == Cell(0.66, "log")
    print("a cell that no run holds gives the reason once")
    assert cells[("eye", "tt", 2.0)].why == "no run folder"


def test_a_run_without_the_factor_serves_factor_one(tmp_path):
    plain = tmp_path / "spec" / "model" / "tt" / "command.log"
    plain.parent.mkdir(parents=True)
    plain.write_text("margin_flip_mv = 24.2\n")
    assert margins.bench_log(tmp_path, "model", "tt", 1.0) == plain
    print("the factor 2 never falls back to the plain run")
    assert margins.bench_log(tmp_path, "model", "tt", 2.0) != plain
    swept = margins.bench_log(tmp_path, "model", "tt", 1.0).parent.parent / "tt_front_wire_scale_1.0" / "command.log"
    swept.parent.mkdir(parents=True)
    swept.write_text("margin_flip_mv = 25.0\n")
    print("a swept run at the factor 1 comes first")
    assert margins.bench_log(tmp_path, "model", "tt", 1.0) == swept


def test_offset_rows_prefer_the_bench_of_that_name_over_its_earlier_one(tmp_path):
    rows = [offset_row(corners=("tt",))]
    write_values(tmp_path, [])
    print("an older sweep ran the offset bench as offset_trim, a newer one as offset")
    write_log(tmp_path, "offset_trim", "tt", 1.0, "residual_mv = 5.5\n")
    write_log(tmp_path, "offset", "tt", 1.0, "residual_mv = 2.5\n")
    write_log(tmp_path, "offset_trim", "tt", 2.0, "residual_mv = 6.5\n")
    run = margins.Run(tmp_path)
    cells = margins.row_cells([run], rows)
    assert cells[("offset", "tt", 1.0)] == Cell(2.5, "log")
    assert cells[("offset", "tt", 2.0)] == Cell(6.5, "log")
    assert run.renamed == {"offset"}
