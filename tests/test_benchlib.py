"""Bench plumbing tests."""

import json
import os
import stat
import sys

import pytest

import benchlib
from benchlib import BenchError, StepCollapse

PS = 1e-12
T_END = 1e-9
KIT_NOTICES = "".join(f"unrecognized parameter ({name}) - ignored\n"
                      for name in ("version", "coremod", "capmod", "nseg"))
CLEAN_LOG = ("Circuit: * bench\n" + KIT_NOTICES + "Doing analysis at TEMP = 27.000000\n"
             "No. of Data Rows : 2001\n" + "bench analysis complete\n")

FAKE_NGSPICE = """#!{python}
import json
import pathlib
import sys

spec = json.loads(pathlib.Path("fake.json").read_text())

# Burn a known amount of CPU
total = 0
for index in range(spec["spin"]):
    total += index * index
sys.stdout.write(spec["log"])
if spec["wave"] is not None:
    pathlib.Path("wave.txt").write_text(spec["wave"])
sys.exit(spec["exit"])
"""


def wave_text(t_end=T_END, points=11):
    rows = [" time            v(a)"]
    rows += [f" {t_end * k / (points - 1):.9e} {0.1 * k:.4f}" for k in range(points)]
    return "\n".join(rows) + "\n"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A fake ngspice on PATH that prints a given log, writes a given waveform and exits."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    workdir = tmp_path / "run"
    workdir.mkdir()

    def run(log=CLEAN_LOG, wave=wave_text(), exit=0, spin=0):
        (workdir / "fake.json").write_text(json.dumps({"log": log, "wave": wave, "exit": exit, "spin": spin}))
        return benchlib.run_ngspice("* deck\n.end\n", "deck", workdir, T_END, "wave.txt")
    run.workdir = workdir
    return run


# Run check

def test_clean_run_passes(fake):
    print("clean log with the kit's notices and a full waveform")
    assert fake() >= 0
    assert (fake.workdir / "deck.sp").read_text() == "* deck\n.end\n"


@pytest.mark.parametrize("marker", [
    "Simulation(s) aborted", "simulation(s) aborted", "SIMULATION INTERRUPTED",
    "simulation interrupted by the user", "tran analysis Aborted",
])
def test_abort_markers_fail_in_any_case(fake, marker):
    print(f"log with '{marker}'")
    with pytest.raises(BenchError, match="reports"):
        fake(log=CLEAN_LOG + marker + "\n")


@pytest.mark.parametrize("marker", ["doAnalyses: TRAN:  Timestep too small; time = 3.27e-09",
                                    "timestep too small"])
def test_step_collapse_is_its_own_error(fake, marker):
    with pytest.raises(StepCollapse):
        fake(log=CLEAN_LOG + marker + "\n")


def test_step_collapse_with_an_error_exit_is_its_own_error(fake):
    print("collapsed run that exits 1")
    with pytest.raises(StepCollapse, match="exit code 1"):
        fake(log=CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.8e-08\n", exit=1)
    with pytest.raises(BenchError) as caught:
        fake(log=CLEAN_LOG, exit=1)
    assert not isinstance(caught.value, StepCollapse)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut in out vdd 0 rx_foo",
    "error on line 12 : c1 a 0 {bad}",
    "badcommand: no such command available in ngspice",
    "Fatal error: could not allocate",
])
def test_error_lines_fail(fake, line):
    print(f"log with '{line}'")
    with pytest.raises(BenchError, match="reports"):
        fake(log=CLEAN_LOG + line + "\n")


def test_kit_notices_do_not_hide_a_real_error(fake):
    print("the kit's notices on both sides of a real error")
    log = KIT_NOTICES + "Error: measure  rise  trig(TRIG) : out of interval\n" + KIT_NOTICES
    with pytest.raises(BenchError, match="out of interval"):
        fake(log=log)


def test_error_figure_names_are_not_errors(fake):
    assert fake(log=CLEAN_LOG + "demux_errors = 0\nmux_errors = 0\n") >= 0


def test_nonzero_exit_fails(fake):
    with pytest.raises(BenchError, match="exit code 3"):
        fake(exit=3)


def test_truncated_waveform_fails(fake):
    print("waveform ending at 327 ps of 1000 ps, log clean")
    with pytest.raises(BenchError, match="ends at 327.0 ps"):
        fake(wave=wave_text(t_end=327 * PS))


def test_waveform_just_short_of_the_end_fails(fake):
    with pytest.raises(BenchError, match="before the deck's end"):
        fake(wave=wave_text(t_end=T_END - 0.2 * PS))
    assert fake(wave=wave_text(t_end=T_END - 0.05 * PS)) >= 0


@pytest.mark.parametrize("wave", [None, "", " time v(a)\n 0 0.1\n 1e-9 zero\n", " v(a) time\n 0 0\n 1e-9 1\n"])
def test_missing_or_garbled_waveform_fails(fake, wave):
    with pytest.raises(BenchError):
        fake(wave=wave)


def test_waveform_of_an_earlier_attempt_never_passes(fake):
    fake()
    with pytest.raises(BenchError, match="no such file"):
        fake(wave=None)


def test_failed_attempt_cpu_is_counted(fake):
    before = benchlib.cpu_total()
    with pytest.raises(BenchError):
        fake(log=CLEAN_LOG + "simulation(s) aborted\n", spin=3_000_000)
    spent = benchlib.cpu_total() - before
    print(f"failed attempt counted {spent:.2f} CPU s")
    assert spent > 0.05


# Environment

SETTINGS = {
    "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RC_SCALE": "1.0",
    "SIGNOFF_GAP_UM": "15.0", "SIGNOFF_WIRE_SCALE": "1", "SIGNOFF_FRONT_WIRE_SCALE": "2",
}


@pytest.fixture
def environment(tmp_path, monkeypatch):
    pdk = tmp_path / "pdk"
    (pdk / benchlib.OSDI).parent.mkdir(parents=True)
    (pdk / benchlib.OSDI).write_text("")
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* file\n")
    values = dict(SETTINGS, SIGNOFF_DIR=str(tmp_path / "out"), SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                  SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"), PDK_ROOT=str(pdk))
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_setup_reads_the_corner(environment):
    settings = benchlib.setup("test")
    assert settings["vdd"] == 0.7 and settings["front_wire_scale"] == 2.0 and settings["gap_um"] == 15.0
    assert settings["workdir"].is_dir()
    spiceinit = (settings["workdir"] / ".spiceinit").read_text()
    assert spiceinit.startswith("osdi ") and spiceinit.strip().endswith("bsimcmg.osdi")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_FRONT_WIRE_SCALE", None, "not set"),
    ("SIGNOFF_VDD", "", "not set"),
    ("SIGNOFF_GAP_UM", "15um", "not a number"),
    ("SIGNOFF_WIRE_SCALE", "nan", "not finite"),
    ("SIGNOFF_NETLIST", "/nonexistent/netlist.sp", "names no file"),
])
def test_setup_refuses_a_broken_environment(environment, monkeypatch, name, value, message):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(BenchError, match=message):
        benchlib.setup("test")


# Netlist pieces

def test_pwl_bits_known_answer():
    text = benchlib.pwl_bits("a", "n", [0, 1, 1, 0], 0.0, 100 * PS, 0.7)
    points = [float(value) for value in text.split("pwl(")[1].rstrip(")\n").split()]
    print(f"pwl points {points}")

    # Inverted for the driver: bit 1 is 0 V at the source, edges 10 ps wide at 100 ps and 300 ps
    assert points[0::2] == pytest.approx([0, 95 * PS, 105 * PS, 295 * PS, 305 * PS], abs=0.01 * PS)
    assert points[1::2] == pytest.approx([0.7, 0.7, 0.0, 0.0, 0.7])
    plain = benchlib.pwl_bits("a", "n", [0, 1], 0.0, 100 * PS, 0.7, invert=False)
    assert plain.split("pwl(")[1].split()[1] == "0.0000"


def test_driven_and_step_input_go_through_the_driver():
    assert benchlib.driven("d", "x", [0, 1], 0.0, 1e-10, 0.7).splitlines()[1] == "Xdrv_d x_src x vdd_bench 0 drv"
    step = benchlib.step_input("en", "en", 500 * PS, 0.7, rise=True)
    assert "pwl(0 0.7 4.9500e-10 0.7 5.0500e-10 0.0)" in step
    assert benchlib.drivers().count(".subckt drv in out vdd vss") == 1


def test_wire_is_a_fraction_of_a_femtofarad():
    assert benchlib.wire("x.y", 2.0) == "Cwire_x_y x.y 0 3.0000e-16\n"
    assert benchlib.wire("out", "wire_scale") == "Cwire_out out 0 {0.15f*wire_scale}\n"


def test_transient_block():
    text = benchlib.transient(2e-9, "2p", ["v(a)", "i(vdd)"], "out.txt", "lane", options="klu")
    assert ".options method=gear reltol=0.001 klu" in text
    assert "tran 1p 2.0000e-09 0 2p" in text
    assert "wrdata out.txt v(a) i(vdd)" in text and "set num_threads=1" in text
