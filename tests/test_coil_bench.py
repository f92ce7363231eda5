"""Coil bench tests"""

import math
import subprocess
import sys
from pathlib import Path

import channel  # noqa: F401  (keeps numpy on one thread)
import numpy as np
import pytest

from channel.__main__ import cpu_seconds, figure_lines, figures, main

CASES = Path(__file__).resolve().parent / "cases" / "channel"
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_RC_SCALE", "SIGNOFF_GAP_UM", "SIGNOFF_TEMP")


class Extraction:
    """Stand-in for an extraction with a given own mutual and two neighbour mutuals at rx0."""

    def __init__(self, own, neighbour_1, neighbour_2):
        self.values = {("tx0", "rx0"): own, ("tx1", "rx0"): neighbour_1, ("tx2", "rx0"): neighbour_2,
                       ("tx0", "tx0"): 4 * own, ("rx0", "rx0"): 4 * own}
        self.section_r = {"tx0": [10.0, 10.0], "rx0": [12.0]}
        self.feed_r = {"tx0": (5.0, 6.0)}
        self.substrate_c = {"tx0": 50e-15}
        self.feed_c = {"tx0": (20e-15, 30e-15)}
        self.die_c = [4e-15]

    def mutual(self, a, b):
        return self.values[(a, b)]


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.fixture
def no_signoff(monkeypatch):
    for variable in SIGNOFF_VARIABLES:
        monkeypatch.delenv(variable, raising=False)
    return monkeypatch


# Neighbour share

@pytest.mark.parametrize("neighbours, signed", [
    ((-8e-12, 4e-12), -4.0),
    ((4e-12, -8e-12), -4.0),
    ((6e-12, -2e-12), 3.0),
    ((-2e-12, 6e-12), 3.0),
])
def test_neighbour_share_known_answer(neighbours, signed):
    values = figures(Extraction(200e-12, *neighbours), (0.1, 0.02, -0.03), {"memory_die": 0, "host_die": 0})
    print(f"neighbours {neighbours}: {values['k_neighbour_pct']:.3f}% signed, "
          f"{values['k_neighbour_abs_pct']:.3f}% magnitude")
    assert values["m_ph"] == pytest.approx(200.0)
    assert values["k_neighbour_pct"] == pytest.approx(signed)
    assert values["k_neighbour_abs_pct"] == pytest.approx(abs(signed))
    assert values["k_pct"] == pytest.approx(25.0)


def test_drc_items_add_both_dies():
    values = figures(Extraction(200e-12, -5e-12, 1e-12), (0.1, 0.02, -0.03), {"memory_die": 2, "host_die": 3})
    assert values["drc_items"] == 5


# Printing

def test_figure_lines_known_answer():
    lines = figure_lines({"m_ph": np.float64(189.83), "k_neighbour_abs_pct": 2.9251, "drc_items": 0,
                          "cpu_s": 17.049})
    print("\n".join(lines))
    assert lines == ["m_ph = 189.8", "k_neighbour_abs_pct = 2.925", "drc_items = 0", "cpu_s = 17.05"]
    assert printed_figures("\n".join(lines)) == {"m_ph": 189.8, "k_neighbour_abs_pct": 2.925, "drc_items": 0,
                                                 "cpu_s": 17.05}


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "2.9", True])
def test_figure_lines_refuse_a_bad_figure(value):
    with pytest.raises(ValueError, match="k_neighbour_abs_pct .* is not a finite number"):
        figure_lines({"m_ph": 189.8, "k_neighbour_abs_pct": value})


# CPU time

def test_cpu_seconds_count_a_child():
    burn = ("import resource, time\n"
            "end = time.process_time() + 0.5\n"
            "while time.process_time() < end: pass\n"
            "usage = resource.getrusage(resource.RUSAGE_SELF)\n"
            "print(usage.ru_utime + usage.ru_stime)\n")
    before = cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True, check=True).stdout)
    added = cpu_seconds() - before
    print(f"child used {child:.3f} s, the count rose by {added:.3f} s")
    assert added == pytest.approx(child, abs=0.1)


# Failures of the command

def test_bench_needs_a_run_folder(no_signoff, capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_TEMP", "cold", "not a number"),
    ("SIGNOFF_GAP_UM", "-12", "must be positive"),
    ("SIGNOFF_CORNER", "sf", "not in"),
])
def test_bench_fails_on_a_garbled_corner(no_signoff, tmp_path, capsys, variable, value, message):
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path))
    no_signoff.setenv(variable, value)
    assert main([]) == 1
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


@pytest.mark.parametrize("case, message", [("absent.toml", "not found"), ("garbled.toml", "not valid TOML")])
def test_bench_fails_on_a_bad_geometry(no_signoff, tmp_path, capsys, case, message):
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--geometry", str(CASES / case)]) == 1
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


# Whole bench

def test_bench_at_ff_cold_from_the_signoff_environment(no_signoff, tmp_path, capsys):
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path))
    no_signoff.setenv("SIGNOFF_CORNER", "ff_cold")
    no_signoff.setenv("SIGNOFF_RC_SCALE", "0.8")
    no_signoff.setenv("SIGNOFF_GAP_UM", "12")
    no_signoff.setenv("SIGNOFF_TEMP", "-10")
    assert main([]) == 0
    printed = printed_figures(capsys.readouterr().out)
    print(", ".join(f"{key} {value:g}" for key, value in printed.items()))

    # The known figures of the clean drawing at the 12 um gap
    assert printed["m_ph"] == pytest.approx(229.0, rel=2e-3)
    assert printed["k_neighbour_pct"] == pytest.approx(-2.574, rel=2e-3)
    assert printed["k_neighbour_abs_pct"] == pytest.approx(2.574, rel=2e-3)
    assert printed["drc_items"] == 0
    assert 0 < printed["cpu_s"] < 600 and math.isfinite(printed["cpu_s"])
    assert (tmp_path / "channel.sp").is_file()
    assert sorted(path.name for path in tmp_path.glob("*_drc.lyrdb")) == ["host_die_drc.lyrdb",
                                                                           "memory_die_drc.lyrdb"]
