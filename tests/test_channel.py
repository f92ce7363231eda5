"""Coil channel tests"""

import argparse
import math
import shutil
from pathlib import Path

import channel  # noqa: F401  (keeps numpy on one thread)
import klayout.db as db
import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from channel.__main__ import (LADDER_SECTIONS, CornerError, corner_from_limits, main, peak_and_ring, pulses,
                              resolve_corner, worst_neighbour)
from channel.extract import M8, M9, ExtractionError, extract, inductance_matrix, piece_resistance
from channel.layout import (M9_LABEL, M9_PIN, V8, DrcError, Geometry, GeometryError, draw_and_check, drc_deck,
                            load_geometry, read_drc_report, run_drc, write_gds)
from channel.network import (Circuit, PulseCase, build_circuit, fft_grid, fft_pulse, network, transient_pulse,
                             write_spice)

CASES = Path(__file__).resolve().parent / "cases" / "channel"
MU0 = 4e-7 * math.pi


def loop_segments(points, z):
    closed = list(points) + [points[0]]
    return [[[x0, y0, z], [x1, y1, z]] for (x0, y0), (x1, y1) in zip(closed, closed[1:])]


def square(centre_x, side):
    h = side / 2
    return [(centre_x - h, -h), (centre_x + h, -h), (centre_x + h, h), (centre_x - h, h)]


def mutual_of_loops(first, second, **options):
    segments = first + second
    groups = [0] * len(first) + [1] * len(second)
    return inductance_matrix(np.array(segments), np.ones(len(segments)), groups, gmd=1e-12, **options)[0, 1]


# Inductance

def test_coaxial_circles_match_maxwell():
    a, b, z = 30e-6, 25e-6, 15e-6
    angles = np.linspace(0, 2 * math.pi, 72, endpoint=False)
    first = loop_segments([(a * math.cos(t), a * math.sin(t)) for t in angles], 0.0)
    second = loop_segments([(b * math.cos(t), b * math.sin(t)) for t in angles], z)

    # Maxwell's formula with the elliptic integrals of parameter k^2
    m = 4 * a * b / ((a + b) ** 2 + z ** 2)
    k = math.sqrt(m)
    expected = MU0 * math.sqrt(a * b) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))
    computed = mutual_of_loops(first, second)
    print(f"coaxial loops: {computed * 1e12:.2f} pH against {expected * 1e12:.2f} pH")
    assert computed == pytest.approx(expected, rel=0.02)


def parallel_pair(a1, a2, b1, b2, d):
    """Mutual inductance of two parallel filaments from a1 to a2 and b1 to b2 on one axis."""
    if d == 0:
        def f(x):
            return abs(x) * math.log(abs(x)) if x else 0.0
    else:
        def f(x):
            return x * math.asinh(x / d) - math.hypot(x, d)
    return MU0 / (4 * math.pi) * (f(a2 - b1) + f(a1 - b2) - f(a2 - b2) - f(a1 - b1))


@pytest.mark.parametrize("height", [0.0, 12e-6])
def test_neighbour_square_loops_couple_negatively(height):
    side, pitch = 60e-6, 90e-6
    h = side / 2

    # Sum the parallel sides of two counter-clockwise squares by hand
    def sides(centre):
        horizontal = [(centre - h, centre + h, -h), (centre + h, centre - h, h)]
        vertical = [(-h, h, centre + h), (h, -h, centre - h)]
        return horizontal, vertical
    (h_a, v_a), (h_b, v_b) = sides(0.0), sides(pitch)
    expected = sum(parallel_pair(a1, a2, b1, b2, math.hypot(ya - yb, height))
                   for a1, a2, ya in h_a for b1, b2, yb in h_b)
    expected += sum(parallel_pair(a1, a2, b1, b2, math.hypot(xa - xb, height))
                    for a1, a2, xa in v_a for b1, b2, xb in v_b)

    computed = mutual_of_loops(loop_segments(square(0.0, side), 0.0), loop_segments(square(pitch, side), height))
    print(f"neighbour squares at {height * 1e6:.0f} um: {computed * 1e12:.3f} pH against {expected * 1e12:.3f} pH")
    assert expected < 0
    assert computed == pytest.approx(expected, rel=0.01)


def test_straight_bar_self_inductance():
    # Grover's formula for a straight rectangular bar, 100 um by 2 um by 0.16 um
    length, width, thickness = 100e-6, 2e-6, 0.16e-6
    expected = MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.5
                                                 + 0.2235 * (width + thickness) / length)
    gmd = 0.2235 * (width + thickness)
    halves = [[[0, 0, 0], [length / 2, 0, 0]], [[length / 2, 0, 0], [length, 0, 0]]]
    computed = inductance_matrix(np.array(halves), [1, 1], [0, 0], gmd).sum()
    print(f"bar: {computed * 1e12:.2f} pH against {expected * 1e12:.2f} pH")
    assert computed == pytest.approx(expected, rel=0.01)


# Resistance

def test_strip_resistance_at_two_temperatures():
    # M8: 0.3379 ohm/sq over 80 nm gives 2.703e-8 ohm m at 25 C; copper tempco 3.9e-3 per K
    rho, thickness = 2.703e-8, 80e-9
    length, width = 100.0, 2.0
    expected_25 = rho * length * 1e-6 / (width * 1e-6 * thickness)
    expected_105 = expected_25 * (1 + 3.9e-3 * 80)
    for temp, expected in ((25.0, expected_25), (105.0, expected_105)):
        computed = piece_resistance((0, 0), (length, 0), width, (M8,), temp)
        print(f"strip at {temp:g} C: {computed:.3f} ohm against {expected:.3f} ohm")
        assert computed == pytest.approx(expected, rel=0.002)
    assert expected_25 == pytest.approx(16.89, abs=0.01)

    # M8 and M9 in parallel, M9 at 0.3558 ohm/sq
    strapped = piece_resistance((0, 0), (0, length), width, (M8, M9), 25.0)
    assert strapped == pytest.approx(1 / (1 / 16.89 + 1 / 17.79), rel=0.002)


# Geometry input

def test_geometry_file_missing(tmp_path):
    with pytest.raises(GeometryError, match="not found"):
        load_geometry(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("missing_key.toml", "turn_pitch_um is missing"),
    ("text_value.toml", "is not float"),
    ("wide_strip.toml", "strip width 3.0 um outside"),
])
def test_geometry_file_bad(case, message):
    with pytest.raises(GeometryError, match=message):
        load_geometry(CASES / case)


# Figures and corners

def test_worst_neighbour_in_both_orders():
    assert worst_neighbour([-3.0, 2.0]) == -3.0
    assert worst_neighbour([2.0, -3.0]) == -3.0
    assert worst_neighbour([1.0, -0.5]) == 1.0
    with pytest.raises(ValueError):
        worst_neighbour([])


def test_peak_and_ring():
    assert peak_and_ring([0, -5, -10, -3, 4, 2, 0]) == (-10, 4)
    assert peak_and_ring([0, 3, 8, -2, -1]) == (8, 2)
    with pytest.raises(ValueError):
        peak_and_ring([0.0, float("nan")])


def corner_args(**values):
    return argparse.Namespace(**{"corner": None, "rc_scale": None, "gap_um": None, "temp": None, **values})


def test_corner_from_environment_and_options():
    environ = {"SIGNOFF_RC_SCALE": "1.2", "SIGNOFF_GAP_UM": "18", "SIGNOFF_TEMP": "105"}
    assert resolve_corner(corner_args(), environ)[1] == {"rc_scale": 1.2, "gap_um": 18.0, "temp": 105.0}
    assert resolve_corner(corner_args(temp=-10.0), environ)[1]["temp"] == -10.0
    assert resolve_corner(corner_args(), {})[1] == {"rc_scale": 1.0, "gap_um": 15.0, "temp": 25.0}
    with pytest.raises(CornerError, match="not a number"):
        resolve_corner(corner_args(), {"SIGNOFF_GAP_UM": "wide"})


def test_corner_from_limits_file():
    assert corner_from_limits("ff_cold", CASES / "limits.toml") == {"rc_scale": 0.8, "gap_um": 12.0, "temp": -10}
    with pytest.raises(CornerError, match="not in"):
        corner_from_limits("sf", CASES / "limits.toml")
    with pytest.raises(CornerError, match="cannot read"):
        corner_from_limits("tt", CASES / "garbled.toml")


# Whole channel

def test_cli_writes_the_channel(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--rc-scale", "1.2", "--gap-um", "18", "--temp", "105"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for key in ("m_ph", "k_neighbour_pct", "r_loop_ohm", "l_tx_nh", "c_coil_ff", "pulse_est_mv",
                "neighbour_pulse_pct"):
        assert math.isfinite(float(printed[key])), key
    assert -6 < float(printed["neighbour_pulse_pct"]) < -2
    assert (tmp_path / "channel.sp").read_text().count(".subckt coil_channel") == 1
    assert (tmp_path / "channel.s12p").exists()
    assert 100 < float(printed["m_ph"]) < 250


def test_cli_fails_on_bad_geometry(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "--geometry", str(CASES / "garbled.toml")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_fft_of_network_matches_ngspice_transient(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the pulse check"
    result = extract(write_gds(tmp_path, load_geometry()), 1.0, 15.0, 25.0)
    circuit = build_circuit(result)
    channel_sp = write_spice(circuit, tmp_path / "channel.sp")
    case = PulseCase()

    times, fft = fft_pulse(network(circuit, fft_grid(case)[1]), case)
    tran_times, tran = transient_pulse(channel_sp, tmp_path / "tran", case)
    tran = np.interp(times, tran_times, tran)
    peak = np.max(np.abs(fft))
    error = np.max(np.abs(tran - fft)) / peak
    print(f"pulse peak: fft {fft[np.argmax(np.abs(fft))] * 1e3:.2f} mV, "
          f"ngspice {tran[np.argmax(np.abs(tran))] * 1e3:.2f} mV, largest difference {100 * error:.2f}% of the peak")
    assert error < 0.01

    # The pulse area is the mutual inductance times the current step
    area = np.sum(tran) * case.step_s
    expected = result.mutual("tx0", "rx0") * case.step_a
    print(f"pulse area {area * 1e12:.3f} pV s against M dI {expected * 1e12:.3f} pV s")
    assert area == pytest.approx(expected, rel=0.02)


# Coupling from the drawn coils

def drawn_spines(gds):
    """Spines of the coil cell's paths on M8 and M9, each in its drawn current direction, in um."""
    layout = db.Layout()
    layout.read(str(gds["host_die"]))
    cell = layout.cell("coil")
    spines = set()
    for layer in (M8, M9):
        for shape in cell.shapes(layout.layer(*layer)).each():
            points = [(round(point.x, 4), round(point.y, 4)) for point in shape.dpath.each_point()]
            spines.add(tuple(points))
    return sorted(spines)


def neumann_mutual(spines, height_m, step_um=1.0):
    """Neumann's double sum between the spines at z = 0 and the same spines at height_m."""
    points, lengths = [], []
    for spine in spines:
        for (x0, y0), (x1, y1) in zip(spine, spine[1:]):
            count = max(1, math.ceil(math.hypot(x1 - x0, y1 - y0) / step_um))
            for k in range(count):
                middle = (k + 0.5) / count
                points.append((x0 + middle * (x1 - x0), y0 + middle * (y1 - y0)))
                lengths.append(((x1 - x0) / count, (y1 - y0) / count))
    points = np.array(points) * 1e-6
    lengths = np.array(lengths) * 1e-6
    planar = np.sum((points[:, None, :] - points[None, :, :]) ** 2, axis=2)
    distance = np.sqrt(planar + height_m ** 2)
    return MU0 / (4 * math.pi) * np.sum((lengths @ lengths.T) / distance)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    geometry = load_geometry()
    return write_gds(tmp_path_factory.mktemp("coil"), geometry), geometry


@pytest.mark.parametrize("gap_um", [12.0, 18.0])
def test_mutual_at_a_known_gap_matches_neumann(drawn, gap_um):
    gds, geometry = drawn
    spines = drawn_spines(gds)

    # Each strip carries its share of the current
    expected = neumann_mutual(spines, gap_um * 1e-6) / geometry.strips ** 2
    computed = extract(gds, 1.0, gap_um, 25.0, sections=1).mutual("tx0", "rx0")
    print(f"M at {gap_um:g} um: extracted {computed * 1e12:.1f} pH, Neumann sum {expected * 1e12:.1f} pH "
          f"over {len(spines)} drawn pieces")
    assert computed == pytest.approx(expected, rel=0.05)


# Neighbour pulse

def coupled_coils(neighbour_1, neighbour_2):
    """Six single-section coils; tx1 and tx2 couple to rx0 at the given shares of the own mutual."""
    coils = ["tx0", "rx0", "tx1", "rx1", "tx2", "rx2"]
    own = 0.2e-9
    inductance = np.eye(6) * 0.6e-9
    for a, b, value in (("tx0", "rx0", own), ("tx1", "rx1", own), ("tx2", "rx2", own),
                        ("tx1", "rx0", neighbour_1 * own), ("tx2", "rx0", neighbour_2 * own)):
        i, j = coils.index(a), coils.index(b)
        inductance[i, j] = inductance[j, i] = value
    resistors = [(f"{coil}_feed", f"{coil}p", f"{coil}_m", 10.0) for coil in coils]
    inductors = [(f"{coil}_0", f"{coil}_m", f"{coil}n", 15.0) for coil in coils]
    capacitors = [(f"{coil}_c", f"{coil}_m", "0", 20e-15) for coil in coils]
    return Circuit(resistors=resistors, capacitors=capacitors, inductors=inductors, inductance=inductance)


@pytest.mark.parametrize("shares", [(-0.03, 0.01), (0.01, -0.03)])
def test_neighbour_pulse_ratio_known_case(shares):
    # The victim loop is the same for every drive, so the pulse ratio is the ratio of mutuals
    own_peak, ring, ratio = pulses(coupled_coils(*shares))
    print(f"neighbours at {shares}: own peak {own_peak * 1e3:.1f} mV, ratio {100 * ratio:.3f}%")
    assert ratio == pytest.approx(-0.03, rel=1e-3)
    assert abs(own_peak) > 0


# Coil ladder

SS_COLD = (1.2, 18.0, -10.0)


@pytest.fixture(scope="module")
def six_sections(drawn):
    return pulses(build_circuit(extract(drawn[0], *SS_COLD, sections=6)))


@pytest.mark.parametrize("sections", [
    LADDER_SECTIONS,
    pytest.param(2, marks=pytest.mark.xfail(strict=True, reason="two sections ring 11 to 15% short of six")),
])
def test_coil_ladder_converged(drawn, six_sections, sections):
    # ss_cold converges slowest of the five corners
    peak, ring, ratio = pulses(build_circuit(extract(drawn[0], *SS_COLD, sections=sections)))
    print(f"{sections} sections against 6 at ss_cold: peak {peak * 1e3:.2f} and {six_sections[0] * 1e3:.2f} mV, "
          f"ring {ring * 1e3:.2f} and {six_sections[1] * 1e3:.2f} mV")
    assert peak == pytest.approx(six_sections[0], rel=0.02)
    assert ring == pytest.approx(six_sections[1], rel=0.02)


# DRC report

def test_drc_report_clean():
    assert read_drc_report(CASES / "drc_clean.lyrdb", "memory_die") == {}


def test_drc_report_counts_items_by_rule():
    # The deck joins the V8.AUX.1 name and its text into one category name, and the reader keeps it whole
    counts = read_drc_report(CASES / "drc_items.lyrdb", "memory_die")
    print(f"items by rule: {dict(counts)}")
    assert counts == {"M8.W.5": 3, "V8.S.1-2": 1, "V8.AUX.1V8.AUX.1 : V8 must be inside M8 and M9": 2}


@pytest.mark.parametrize("case, top, message", [
    ("absent.lyrdb", "memory_die", "not found"),
    ("drc_garbled.lyrdb", "memory_die", "cannot be parsed"),
    ("garbled.toml", "memory_die", "cannot be parsed"),
    ("drc_no_items.lyrdb", "memory_die", "no items section"),
    ("drc_no_category.lyrdb", "memory_die", "without a category"),
    ("drc_clean.lyrdb", "host_die", "of top cell memory_die, expected host_die"),
])
def test_drc_report_bad(case, top, message):
    with pytest.raises(DrcError, match=message):
        read_drc_report(CASES / case, top)


# DRC runs

def test_drc_deck_needs_flow_home(tmp_path):
    with pytest.raises(DrcError, match="FLOW_HOME is not set"):
        drc_deck({})
    with pytest.raises(DrcError, match="not found"):
        drc_deck({"FLOW_HOME": str(tmp_path)})


def fake_klayout(folder, body):
    path = folder / "klayout"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_drc_run_failures(tmp_path, monkeypatch):
    gds = write_gds(tmp_path, load_geometry())["host_die"]
    deck = tmp_path / "deck.lydrc"
    deck.write_text("")

    # Check a crash, a run without a report and a missing binary
    with pytest.raises(DrcError, match="exited with code 3"):
        run_drc(gds, "host_die", tmp_path / "crash.lyrdb", deck, fake_klayout(tmp_path, "exit 3"))
    with pytest.raises(DrcError, match="not found"):
        run_drc(gds, "host_die", tmp_path / "none.lyrdb", deck, fake_klayout(tmp_path, "exit 0"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DrcError, match="klayout is not on PATH"):
        run_drc(gds, "host_die", tmp_path / "path.lyrdb", deck)


def test_drc_of_the_drawn_coils_is_clean(tmp_path):
    messages = []
    paths, items = draw_and_check(tmp_path, load_geometry(), messages.append)
    print("\n".join(messages))
    assert items == {"memory_die": 0, "host_die": 0}
    assert sorted(path.name for path in paths.values()) == ["host_die.gds", "memory_die.gds"]


def test_drc_catches_a_wide_strip(tmp_path):
    # The deck's width check shrinks twice by 1 um, so only strips over 4 um give items
    wide = Geometry(outer_um=80.0, turns=3, turn_pitch_um=12.0, strip_width_um=5.0, strips=2, strip_gap_um=1.0,
                    pitch_um=120.0, feed_length_um=50.0)
    with pytest.raises(DrcError, match=r"of M8\.W\.5.*of M9\.W\.5") as error:
        draw_and_check(tmp_path, wide)
    print(error.value)


def test_drc_catches_a_via_off_its_metal(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("host_die")
    for layer in (M8, M9):
        top.shapes(layout.layer(*layer)).insert(db.DPath([db.DPoint(0, 0), db.DPoint(20, 0)], 2.0))
    top.shapes(layout.layer(*V8)).insert(db.DBox(9.98, -0.02, 10.02, 0.02))
    top.shapes(layout.layer(*V8)).insert(db.DBox(29.98, -0.02, 30.02, 0.02))
    layout.write(str(tmp_path / "host_die.gds"))
    counts = run_drc(tmp_path / "host_die.gds", "host_die", tmp_path / "host_die.lyrdb")
    print(f"items by rule: {dict(counts)}")
    # The stray cut is outside both metals, so the deck reports it once for each
    assert counts == {"V8.AUX.1V8.AUX.1 : V8 must be inside M8 and M9": 2}


# Pins and labels

def die_texts(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert len(tops) == 1
    pins = db.Region(tops[0].shapes(layout.layer(*M9_PIN)))
    texts = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
             for shape in tops[0].shapes(layout.layer(*M9_LABEL)).each() if shape.is_text()]
    return tops[0].name, texts, pins


def test_pins_and_labels_on_each_die(drawn):
    counts = {"memory_die": ("tx", 8), "host_die": ("rx", 4)}
    for die, gds in drawn[0].items():
        name, texts, pins = die_texts(gds)
        prefix, per_side = counts[die]
        assert name == die
        names = sorted(text for text, _ in texts)
        expected = sorted([f"{prefix}{k}" for k in range(3)]
                          + [f"{prefix}{k}_{side}" for k in range(3) for side in "pn" for _ in range(per_side // 2)])
        print(f"{die}: {len(texts)} labels, {pins.count()} pin shapes")
        assert names == expected

        # Every pin label sits on a pin shape; the coil names sit in the empty coil centres
        for text, at in texts:
            on_pin = not pins.interacting(db.Region(db.Box(at, at).enlarged(1))).is_empty()
            assert on_pin == text.endswith(("_p", "_n")), text


def test_extraction_needs_the_pins(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn[0]["memory_die"]))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*M9_LABEL))
    shapes.erase(next(shape for shape in shapes.each() if shape.is_text() and shape.text.string == "tx1_n"))
    layout.write(str(tmp_path / "memory_die.gds"))
    with pytest.raises(ExtractionError, match=r"n end of tx1 .* pin labels \[\]"):
        extract([tmp_path / "memory_die.gds", drawn[0]["host_die"]])


def test_extraction_needs_one_die_a_file(drawn, tmp_path):
    with pytest.raises(ExtractionError, match="are both host_die"):
        extract([drawn[0]["host_die"], drawn[0]["host_die"]])
    with pytest.raises(ExtractionError, match="expected"):
        extract([drawn[0]["memory_die"]])

    # Two top cells in one file
    layout = db.Layout()
    layout.read(str(drawn[0]["host_die"]))
    layout.create_cell("memory_die")
    layout.write(str(tmp_path / "both.gds"))
    with pytest.raises(ExtractionError, match="top cells"):
        extract([tmp_path / "both.gds", drawn[0]["memory_die"]])


def test_figures_as_before_the_split(tmp_path, capsys):
    # The tt figures printed when both dies were drawn into one file
    assert main(["--out", str(tmp_path), "--corner", "tt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    before = dict(line.split(" = ") for line in (CASES / "figures_tt.txt").read_text().splitlines())
    assert float(printed.pop("drc_items")) == 0
    assert float(printed.pop("cpu_s")) > 0
    assert set(printed) == set(before)
    for key, value in before.items():
        print(f"{key}: {printed[key]} now, {value} before")
        assert float(printed[key]) == pytest.approx(float(value), rel=1e-3, abs=1e-3), key
