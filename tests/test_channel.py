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
from channel.extract import M8, M9, extract, inductance_matrix, piece_resistance
from channel.layout import GeometryError, load_geometry, write_gds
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
    gds = write_gds(tmp_path / "coil.gds", load_geometry())
    result = extract(gds, 1.0, 15.0, 25.0)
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
    layout.read(str(gds))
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
    return write_gds(tmp_path_factory.mktemp("coil") / "coil.gds", geometry), geometry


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
