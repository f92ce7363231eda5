"""Front-end wire-load margins table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import margins  # noqa: E402
from margins import MarginsError, Row  # noqa: E402

ALL = margins.CORNERS


def row(name="eye", bench="model", figure="eye_width_ui", bound=0.25, kind="min", corners=ALL, stretch=False):
    return Row(name, bench, figure, bound, kind, "UI", corners, stretch)


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return spec / "values.csv"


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


def test_bench_figures_skip_log_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("[model] corner tt\nmargin_flip_mv = 24.242\nnote: x = y\nring_share = 0.09\n")
    assert margins.read_figures(log) == {"margin_flip_mv": 24.242, "ring_share": 0.09}
    with pytest.raises(MarginsError):
        margins.read_figures(tmp_path / "absent.log")


def test_row_table_marks_a_miss_at_two_and_a_missing_figure():
    rows = [row(corners=("tt", "ss_hot"))]
    values = {("eye", "tt", 1.0): 0.30, ("eye", "tt", 2.0): 0.20, ("eye", "ss_hot", 1.0): 0.5}
    lines, missing = margins.row_table(rows, values)
    assert lines[0][3:] == ["0.3", "0.2", "0.05", "-0.05", "missed"]
    assert lines[1][-1] == "no figure"
    assert missing == ["eye at ss_hot, factor 2"]


def test_rows_of_unreached_benches_are_left_out():
    lines, missing = margins.row_table([row(name="step", bench="delay", corners=("ss_hot",))], {})
    assert lines == [] and missing == []


def test_table_from_a_sweep_folder(tmp_path):
    write_values(tmp_path, ["eye,tt front_wire_scale=1.0,0.744,UI,schematic",
                            "eye,tt front_wire_scale=2.0,0.72,UI,schematic"])
    log = margins.bench_log(tmp_path, "model", "tt", 2.0)
    log.parent.mkdir(parents=True)
    log.write_text("margin_flip_mv = 25.2\n")
    out = tmp_path / "margins.rst"
    missing = margins.write_table([tmp_path], out, "commit abc1234", rows=[row(corners=("tt",))])
    text = out.read_text()
    assert "commit abc1234" in text and "0.744" in text and "0.47" in text
    assert "model.margin_flip_mv at tt, factor 1" in missing
    assert not any(item.startswith("eye ") for item in missing)


def test_offset_rows_come_from_the_offset_bench_log(tmp_path):
    rows = [row(name="offset", bench="offset", figure="residual_mv", bound=8, kind="max", corners=("tt", "ss_hot"))]
    print("the offset bench met at tt at both factors")
    for factor, value in ((1.0, 3.19), (2.0, 4.5)):
        log = margins.bench_log(tmp_path, "offset_trim", "tt", factor)
        log.parent.mkdir(parents=True)
        log.write_text(f"[offset] corner tt\nresidual_mv = {value}\nseeds = 50\n")
    print("a failed run at ss_hot prints figures and an error line")
    log = margins.bench_log(tmp_path, "offset_trim", "ss_hot", 1.0)
    log.parent.mkdir(parents=True)
    log.write_text("residual_mv = 2.0\n[offset] error: seeds 5 were not measured\n")
    values, failed = margins.logged_values(tmp_path, rows)
    assert values == {("offset", "tt", 1.0): 3.19, ("offset", "tt", 2.0): 4.5, ("offset", "ss_hot", 1.0): 2.0}
    assert failed == {("offset", "ss_hot", 1.0)}
    lines, missing = margins.row_table(rows, values, failed)
    assert lines[0][3:] == ["3.19", "4.5", "4.81", "3.5", "met"]
    assert lines[1][3] == "2" and lines[1][-1] == "no figure"
    assert missing == ["offset at ss_hot, factor 2", "offset at ss_hot, factor 1, whose bench failed"]
    print("a failed bench beside a figure at both factors reads as failed, not met")
    values[("offset", "ss_hot", 2.0)] = 2.5
    lines, _ = margins.row_table(rows, values, failed)
    assert lines[1][-1] == "bench failed"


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
