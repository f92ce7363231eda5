"""Lane measurement tests."""

from pathlib import Path

import numpy as np
import pytest

import lanemeas
from lanemeas import MeasurementError, WaveformError

CASES = Path(__file__).parent / "cases" / "lanemeas"
PS = 1e-12
MV = 1e-3
UI = 125 * PS


def gaussians(t, centres, heights, sigma):
    v = np.zeros_like(t)
    for centre, height in zip(centres, heights):
        v += height * np.exp(-0.5 * ((t - centre) / sigma) ** 2)
    return v


def ramps(t, times, first, swing, rise):
    """Piecewise-linear NRZ toggling at each time, the ramp centred on it."""
    points, levels = [t[0]], [first]
    level = first
    for time in times:
        points += [time - rise / 2, time + rise / 2]
        levels += [level, swing - level]
        level = swing - level
    points.append(t[-1])
    levels.append(level)
    return np.interp(t, points, levels)


# Waveform files

def write_rows(path, header, rows):
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(repr(float(x)) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_waveforms_good(tmp_path):
    rows = np.array([[0.0, 0.1, -7e-4, 0.3], [1e-12, 0.2, -7.1e-4, 0.35], [2.5e-12, 0.7, -6.9e-4, 0.125]])
    path = tmp_path / "good.txt"
    write_rows(path, ["time", "v(outp)", "i(vdd)", "outn"], rows)

    t, waves = lanemeas.read_waveforms(path, ["v(outp)", "vdd#branch", "v(outn)", "outp", "i(vdd)"])
    assert np.array_equal(t, rows[:, 0])
    assert np.array_equal(waves["v(outp)"], rows[:, 1])
    assert np.array_equal(waves["outp"], rows[:, 1])
    assert np.array_equal(waves["vdd#branch"], rows[:, 2])
    assert np.array_equal(waves["i(vdd)"], rows[:, 2])
    assert np.array_equal(waves["v(outn)"], rows[:, 3])


def test_read_waveforms_ngspice_file():
    # Read wrdata output of a resistor divider with a pulse source
    t, waves = lanemeas.read_waveforms(CASES / "divider_wrdata.txt", ["a", "v(b)", "b", "i(vdd)", "i(vp)"])
    assert t.size == 23 and t[-1] == pytest.approx(12.5 * PS)
    assert np.allclose(waves["v(b)"], waves["a"] / 2)
    assert np.array_equal(waves["v(b)"], waves["b"])
    assert np.all(waves["i(vdd)"] == -7e-4)
    assert np.allclose(waves["i(vp)"], -waves["a"] / 2000)


@pytest.mark.parametrize("content, line", [
    (" time v(a)\n 0 0.1\n 1e-12 x\n", 3),
    (" time v(a)\n 0 0.1\n 1e-12\n", 3),
    (" time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n", 3),
    (" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n", 4),
    (" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n", 4),
    (" time v(a)\n 0 0.1\n 1e-12 nan\n", 3),
], ids=["non-numeric", "short", "long", "repeated-time", "falling-time", "nan"])
def test_read_waveforms_bad_row(tmp_path, content, line):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(WaveformError, match=f"bad.txt:{line}:"):
        lanemeas.read_waveforms(path, ["v(a)"])


def test_read_waveforms_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="absent.txt"):
        lanemeas.read_waveforms(tmp_path / "absent.txt", ["v(a)"])


def test_read_waveforms_missing_column():
    with pytest.raises(WaveformError, match=r"divider_wrdata.txt:1: no column 'v\(c\)'"):
        lanemeas.read_waveforms(CASES / "divider_wrdata.txt", ["v(a)", "v(c)"])


@pytest.mark.parametrize("content", ["", "\n\n", " time v(a)\n", " time v(a)\n 0 0.1\n", " 0 0.1\n 1e-12 0.2\n"],
                         ids=["empty", "blank", "header-only", "one-row", "no-header"])
def test_read_waveforms_empty_or_headless(tmp_path, content):
    path = tmp_path / "short.txt"
    path.write_text(content)
    with pytest.raises(WaveformError, match="short.txt"):
        lanemeas.read_waveforms(path, ["v(a)"])


# PRBS7

def test_prbs7_period_and_balance():
    bits = lanemeas.prbs7(4 * 127, 0x7F)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[381:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])
    assert bits[:127].sum() == 64 and (bits[:127] == 0).sum() == 63


def test_prbs7_known_bits():
    # Seed 0x7F shifts in bit6 ^ bit5: six zeros, then the ones of x^7 + x^6 + 1
    assert lanemeas.prbs7(15, 0x7F).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]
    bits = lanemeas.prbs7(300, 0x25)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_bad_seed(seed):
    with pytest.raises(MeasurementError, match="seed"):
        lanemeas.prbs7(10, seed)


# Sampling and bit comparison

def test_sample_bits():
    t = np.array([0.0, 100 * PS, 200 * PS])
    v = np.array([0.0, 0.7, 0.0])
    bits = lanemeas.sample_bits(t, v, [10 * PS, 40 * PS, 50 * PS, 60 * PS, 100 * PS, 170 * PS], 0.35)
    assert bits.tolist() == [0, 0, 0, 1, 1, 0]
    with pytest.raises(MeasurementError, match="outside"):
        lanemeas.sample_bits(t, v, [50 * PS, 201 * PS], 0.35)


def test_compare_bits_offset():
    sent = lanemeas.prbs7(3 * 127, 0x7F)
    assert lanemeas.compare_bits(sent, sent[40:240], 100) == (0, 200, 40)
    assert lanemeas.compare_bits(sent, sent[181:381], 100) == (0, 200, 54)


@pytest.mark.parametrize("planted", [[3], [0, 17, 18, 150, 199]], ids=["one", "five"])
def test_compare_bits_planted_errors(planted):
    sent = lanemeas.prbs7(3 * 127, 0x11)
    received = sent[73:273].copy()
    received[planted] ^= 1
    assert lanemeas.compare_bits(sent, received, 200) == (len(planted), 200, 73)


def test_compare_bits_inverted():
    sent = lanemeas.prbs7(127, 0x7F)
    assert lanemeas.compare_bits(sent, 1 - sent, 127) == (127, 127, 0)

    # Against a longer pattern the best placement still leaves 63 of 127 wrong
    errors, compared, _ = lanemeas.compare_bits(np.tile(sent, 3), 1 - sent, 127)
    assert (errors, compared) == (63, 127)


def test_compare_bits_refuses():
    sent = lanemeas.prbs7(254, 0x7F)
    with pytest.raises(MeasurementError, match="need at least 100"):
        lanemeas.compare_bits(sent, sent[:99], 100)
    with pytest.raises(MeasurementError, match="only 254 sent"):
        lanemeas.compare_bits(sent, np.tile(sent, 2), 100)
    with pytest.raises(MeasurementError, match="0 or 1"):
        lanemeas.compare_bits(sent, 2 * sent[:127], 100)


# Pulses

EDGES = np.array([200, 325, 450, 700, 825]) * PS
DELAY = 37.3 * PS


@pytest.mark.parametrize("heights_mv", [
    [45, -80, 80, -80, 80],
    [80, -80, 80, -80, 45],
    [80, -45, 80, -80, 80],
    [80, -80, 80, -45, 80],
], ids=["small-first", "small-last", "small-negative-early", "small-negative-late"])
def test_pulse_peaks_and_delay(heights_mv):
    heights = np.array(heights_mv) * MV
    signs = np.sign(heights).astype(int)
    t = np.arange(0, 1200 * PS, 0.1 * PS)
    v = gaussians(t, EDGES + DELAY, heights, 10 * PS)

    delay = lanemeas.find_delay(t, v, EDGES, signs, 100 * PS)
    assert abs(delay - DELAY) < 1 * PS

    peaks = lanemeas.pulse_peaks(t, v, EDGES + delay, signs, 40 * PS)
    assert np.allclose(peaks, heights, atol=1e-6)
    assert lanemeas.pulse_mv(t, v, EDGES + delay, signs, 40 * PS) == pytest.approx(45, abs=1e-3)

    # Swap the sign convention, which must not pass
    assert not np.allclose(lanemeas.pulse_peaks(t, v, EDGES + delay, -signs, 40 * PS), heights, atol=1e-3)
    assert lanemeas.pulse_mv(t, v, EDGES + delay, -signs, 40 * PS) < 0
    with pytest.raises(MeasurementError, match="expected signs"):
        lanemeas.find_delay(t, v, EDGES, -signs, 100 * PS)


def test_pulse_peaks_refuses():
    t = np.arange(0, 1000 * PS, 1 * PS)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError, match="outside"):
        lanemeas.pulse_peaks(t, v, [980 * PS], [1], 40 * PS)
    with pytest.raises(MeasurementError, match="outside"):
        lanemeas.find_delay(t, v, [950 * PS], [1], 100 * PS)
    with pytest.raises(MeasurementError, match="signs"):
        lanemeas.pulse_peaks(t, v, [500 * PS], [0], 40 * PS)


# Eye height

def height_case(unwanted_first, positive_small):
    t = np.arange(0, 2400 * PS, 0.5 * PS)
    pulses = {100: 30, 300: 80, 500: -70, 700: 60, 900: -50, 1100: 75, 1300: -65}
    positive = [40, 9] if positive_small else [15, 9]
    negative = [-12, -7]
    if not unwanted_first:
        positive, negative = positive[::-1], negative[::-1]

    # Put one positive spurt inside a negative pulse window, where it still counts
    pulses.update({520: positive[0], 1700: positive[1], 1900: negative[0], 2100: negative[1]})
    centres = np.array(sorted(pulses)) * PS
    heights = np.array([pulses[key] for key in sorted(pulses)]) * MV
    v = gaussians(t, centres, heights, 3 * PS)
    edges = np.array([300, 500, 700, 900, 1100, 1300]) * PS
    signs = np.array([1, -1, 1, -1, 1, -1])
    return t, v, edges, signs


@pytest.mark.parametrize("unwanted_first", [True, False], ids=["larger-first", "larger-last"])
@pytest.mark.parametrize("positive_small", [False, True], ids=["negative-side-worst", "positive-side-worst"])
def test_eye_height(unwanted_first, positive_small):
    t, v, edges, signs = height_case(unwanted_first, positive_small)
    eye = lanemeas.eye_height(t, v, edges, signs, 30 * PS, 200 * PS)
    unwanted = 40 if positive_small else 15
    assert eye.positive_wanted_mv == pytest.approx(60, abs=1e-6)
    assert eye.positive_unwanted_mv == pytest.approx(unwanted, abs=1e-6)
    assert eye.negative_wanted_mv == pytest.approx(50, abs=1e-6)
    assert eye.negative_unwanted_mv == pytest.approx(12, abs=1e-6)
    assert eye.opening_mv == pytest.approx(20 if positive_small else 38, abs=1e-6)


def test_eye_height_refuses():
    t, v, edges, signs = height_case(True, False)
    with pytest.raises(MeasurementError, match="no edge of sign -1"):
        lanemeas.eye_height(t, v, edges[::2], signs[::2], 30 * PS, 200 * PS)
    with pytest.raises(MeasurementError, match="outside the"):
        lanemeas.eye_height(t, v, edges, signs, 30 * PS, 2400 * PS)


# Eye width

STROBE = 100 * PS + UI * np.arange(40)


def width_case(shift, jitter_ps):
    """Data toggling half a UI after strobe edges, moved earlier by shift and
    jittered by a repeating list. The first crossing is a wild one before
    600 ps."""
    t = np.arange(0, 5200 * PS, 0.25 * PS)
    clock = ramps(t, STROBE, 0.0, 0.7, 10 * PS)
    slots = [2, 3, 5, 6, 9, 10, 11, 14, 17, 18, 20, 23, 26, 27, 29, 31, 34, 36]
    times = [STROBE[slot] + UI / 2 - shift + jitter_ps[k % len(jitter_ps)] * PS for k, slot in enumerate(slots)]
    times[0] += 30 * PS
    data = ramps(t, times, 0.0, 0.7, 12 * PS)
    return t, data, clock


@pytest.mark.parametrize("jitter_ps", [[-4, 3, 6, -1], [6, -1, 3, -4]], ids=["early-first", "late-first"])
@pytest.mark.parametrize("shift_ps, centre_ps", [(0, 1), (20, -19), (-20, 21), (50, -49), (-50, 51)],
                         ids=["straddling", "early", "late", "very-early", "very-late"])
def test_eye_width(jitter_ps, shift_ps, centre_ps):
    t, data, clock = width_case(shift_ps * PS, jitter_ps)
    eye = lanemeas.eye_width(t, data, clock, UI, 0.35, 600 * PS)
    assert eye.crossings == 16
    assert eye.spread_ps == pytest.approx(10, abs=1e-6)
    assert eye.width_ui == pytest.approx(115 / 125, abs=1e-9)
    assert eye.setup_ps == pytest.approx(62.5 - 6 + shift_ps, abs=1e-6)
    assert eye.hold_ps == pytest.approx(62.5 - 4 - shift_ps, abs=1e-6)
    assert eye.centre_ps == pytest.approx(centre_ps, abs=1e-6)


def test_eye_width_refuses():
    t, data, clock = width_case(0, [0])
    flat = np.full_like(t, 0.7)
    with pytest.raises(MeasurementError, match="no data crossing"):
        lanemeas.eye_width(t, flat, clock, UI, 0.35, 600 * PS)
    with pytest.raises(MeasurementError, match="strobe crosses"):
        lanemeas.eye_width(t, data, flat, UI, 0.35, 600 * PS)


# Energy

def test_energy_constant_current():
    t = np.linspace(0, 20e-9, 2001)
    vdd = np.full_like(t, -1e-3)
    assert lanemeas.energy_pj(t, [vdd], [0.7], 3.3051e-9, 13.3051e-9, [1.0], 80) == pytest.approx(0.0875, rel=1e-12)


def test_energy_weights_and_ramp():
    t = np.linspace(0, 20e-9, 2001)
    data = np.full_like(t, -1e-3)
    strobe = -(2e-3 + 1e-3 * t / 20e-9)

    # Take the strobe supply at one eighth, and its ramp averages 2.5 mA over the window
    energy = lanemeas.energy_pj(t, [data, strobe], [0.7, 0.7], 5.0037e-9, 15.0037e-9, [1.0, 0.125], 80)
    strobe_average = 2e-3 + 1e-3 * 10.0037e-9 / 20e-9
    assert energy == pytest.approx((0.7e-3 + 0.125 * 0.7 * strobe_average) * 10e-9 / 80 * 1e12, rel=1e-12)

    swapped = lanemeas.energy_pj(t, [strobe, data], [0.7, 0.7], 5.0037e-9, 15.0037e-9, [0.125, 1.0], 80)
    assert swapped == pytest.approx(energy, rel=1e-12)


def test_energy_ngspice_sign():
    # Read a source delivering 0.7 mA, which ngspice writes as -7e-4
    t, waves = lanemeas.read_waveforms(CASES / "divider_wrdata.txt", ["i(vdd)"])
    energy = lanemeas.energy_pj(t, [waves["i(vdd)"]], [0.7], 0.0, 12.5 * PS, [1.0], 1)
    assert energy == pytest.approx(0.7 * 7e-4 * 12.5 * PS * 1e12, rel=1e-9)


def test_energy_refuses():
    t = np.linspace(0, 20e-9, 2001)
    sinking = np.full_like(t, 1e-3)
    delivering = np.full_like(t, -1e-3)
    with pytest.raises(MeasurementError, match="supply 1 delivers"):
        lanemeas.energy_pj(t, [delivering, sinking], [0.7, 0.7], 1e-9, 2e-9, [1.0, 1.0], 8)
    with pytest.raises(MeasurementError, match="not inside"):
        lanemeas.energy_pj(t, [delivering], [0.7], 1e-9, 21e-9, [1.0], 8)
    with pytest.raises(MeasurementError, match="bit count"):
        lanemeas.energy_pj(t, [delivering], [0.7], 1e-9, 2e-9, [1.0], 0)
