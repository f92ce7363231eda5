"""Characterisation measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks, measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
PS = 1e-12
UI = 125 * PS
T0 = 100 * PS
VDD = 0.7


def stream(t, bits, t_first, edge=10 * PS, ui=UI, vdd=VDD):
    """Bit k from t_first + k UI, with linear edges centred on the bit boundaries."""
    wave = np.full_like(t, float(bits[0]))
    for k in range(1, len(bits)):
        wave += (bits[k] - bits[k - 1]) * np.clip((t - t_first - k * ui) / edge + 0.5, 0, 1)
    return vdd * wave


def triangle(t, centre, half_width):
    return np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def with_column(table, name, values):
    changed = dict(table)
    changed[name] = values
    return changed


def without(table, name):
    return {key: value for key, value in table.items() if key != name}


def with_nan(table, name):
    values = np.array(table[name], float)
    values[values.size // 2] = np.nan
    return with_column(table, name, values)


def truncated(table, t_end):
    keep = table["time"] <= t_end
    return {key: value[keep] for key, value in table.items()}


# Preamp

FREQUENCIES = 10 ** (8 + np.arange(int(40 * np.log10(4e3)) + 1) / 40)


def ac_table(response, r_in=2e3, c_in=5e-15, f=FREQUENCIES):
    h = response(f)
    y = 1 / r_in + 2j * np.pi * f * c_in
    return {"frequency": f, "real(h)": h.real, "imag(h)": h.imag, "real(y)": y.real, "imag(y)": y.imag}


def one_pole(gain=3.0, pole=25e9):
    return lambda f: gain / (1 + 1j * f / pole)


def test_preamp_of_a_one_pole_response():
    found = measure.preamp(ac_table(one_pole()), 0.010, 0.010 - 0.036, 8)
    assert found["gain"] == pytest.approx(3.0, rel=1e-4)
    assert found["bandwidth_hz"] == pytest.approx(25e9, rel=2e-3)
    assert found["r_in_ohm"] == pytest.approx(2e3, rel=1e-6)
    assert found["c_in_f"] == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert found["trim_step_mv"] == pytest.approx(1.5, rel=1e-4)
    assert found["trim_sign"] == -1


@pytest.mark.parametrize("dc_gain", [2.9, 3.1])
def test_preamp_gain_agrees_with_the_dc_run(dc_gain):
    assert measure.preamp(ac_table(one_pole()), 0.0, 0.01, 8, dc_gain)["gain"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("dc_gain", [1.5, 6.0, 3.3])
def test_preamp_gain_that_differs_from_the_dc_run_fails(dc_gain):
    with pytest.raises(measure.MeasureError, match="at dc"):
        measure.preamp(ac_table(one_pole()), 0.0, 0.01, 8, dc_gain)


def test_preamp_trim_sign_follows_the_output_step():
    found = measure.preamp(ac_table(one_pole(gain=4.0)), -0.020, -0.020 + 0.048, 8)
    assert found["trim_step_mv"] == pytest.approx(1.5, rel=1e-4)
    assert found["trim_sign"] == 1


def test_preamp_bandwidth_past_its_peaking():
    # Two poles at Q = 1 peak above the dc gain and fall 3 dB at f0 times the root of the golden ratio
    f0 = 20e9
    found = measure.preamp(ac_table(lambda f: 4.0 / (1 - (f / f0) ** 2 + 1j * f / f0)), 0.0, 0.01, 8)
    assert found["gain"] == pytest.approx(4.0, rel=1e-4)
    assert found["bandwidth_hz"] == pytest.approx(f0 * np.sqrt((1 + np.sqrt(5)) / 2), rel=3e-3)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "imag(h)"),
    lambda table: without(table, "real(y)"),
    lambda table: with_nan(table, "real(h)"),
    lambda table: {key: value[FREQUENCIES < 20e9] for key, value in table.items()},
    lambda table: {key: value[:1] for key, value in table.items()},
])
def test_preamp_refuses_a_broken_sweep(broken):
    with pytest.raises(measure.MeasureError):
        measure.preamp(broken(ac_table(one_pole())), 0.0, 0.01, 8)


@pytest.mark.parametrize("gain", [0.5, 25.0])
def test_preamp_refuses_an_implausible_gain(gain):
    with pytest.raises(measure.MeasureError):
        measure.preamp(ac_table(one_pole(gain=gain)), 0.0, 0.01, 8)


def test_preamp_from_a_written_sweep():
    found = measure.preamp(measure.read_table(CASES / "preamp_ac.txt"), 0.0, -0.036, 8)
    assert found["gain"] == pytest.approx(3.0, rel=1e-5)
    assert found["bandwidth_hz"] == pytest.approx(25e9, rel=2e-3)


@pytest.mark.parametrize("name", ["preamp_ac_truncated.txt", "preamp_ac_garbled.txt", "preamp_ac_nan.txt"])
def test_preamp_refuses_a_bad_written_sweep(name):
    with pytest.raises(measure.MeasureError):
        measure.preamp(measure.read_table(CASES / name), 0.0, -0.036, 8)


# Front end

def front_table(bits=decks.FRONT_BITS, gain=3.0, heights=None, rise_ramp=25 * PS, fall_ramp=37.5 * PS):
    """A front-end run of chain a with known pulses, comparator delay and bridge reversal.

    Pulses peak 40 ps after their edge with 20 ps half width, q switches 60 ps after the edge,
    and the bridge current reverses linearly over the given ramps (10 to 90 % in 0.8 of each).
    """
    t = np.arange(0, T0 + (len(bits) + 1) * UI, 1 * PS)
    edges = [(T0 + k * UI, bits[k] - bits[k - 1]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    heights = heights or {1: [0.150], -1: [0.120]}
    vin = np.zeros_like(t)
    current = np.full_like(t, 5e-3 if bits[0] else -5e-3)
    q = np.full_like(t, float(bits[0]))
    count = {1: 0, -1: 0}
    for edge, sign in edges:
        height = heights[sign][min(count[sign], len(heights[sign]) - 1)]
        count[sign] += 1
        vin += sign * height * triangle(t, edge + 40 * PS, 20 * PS)
        ramp = rise_ramp if sign > 0 else fall_ramp
        current = np.where(t >= edge, sign * 5e-3 * (2 * np.clip((t - edge) / ramp, 0, 1) - 1), current)
        q += sign * np.clip((t - edge - 60 * PS) / (4 * PS) + 0.5, 0, 1)
    return {"time": t, "v(a_ser)": stream(t, bits, T0, edge=4 * PS), "i(vasense)": current,
            "i(vansense)": -current, "v(a_rxp)": 0.4 + vin / 2, "v(a_rxn)": 0.4 - vin / 2,
            "v(a_op)": 0.45 + gain * vin / 2, "v(a_on)": 0.45 - gain * vin / 2, "v(a_q)": VDD * q}


def test_front_chain_reads_delays_slopes_and_reversals():
    rows, bridge = measure.front_chain(front_table(), "a", VDD, UI, 3.0)
    for row in rows:
        assert row["delay"] == pytest.approx(20 * PS, abs=0.2 * PS)
        assert row["q_t"] - row["edge"] == pytest.approx(60 * PS, abs=0.2 * PS)
        assert row["out_peak_mv"] == pytest.approx(row["sign"] * (450 if row["sign"] > 0 else 360), abs=0.5)
        assert row["slope_mv_per_ps"] == pytest.approx(7.5 if row["sign"] > 0 else 6.0, rel=1e-3)
    assert bridge["current_a"] == pytest.approx(5e-3)
    assert bridge["reversal_rise_s"] == pytest.approx(20 * PS, abs=0.1 * PS)
    assert bridge["reversal_fall_s"] == pytest.approx(30 * PS, abs=0.1 * PS)


def test_front_chain_keeps_the_reversal_signs_apart():
    _, bridge = measure.front_chain(front_table(rise_ramp=37.5 * PS, fall_ramp=25 * PS), "a", VDD, UI, 3.0)
    assert bridge["reversal_rise_s"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert bridge["reversal_fall_s"] == pytest.approx(20 * PS, abs=0.1 * PS)


def test_front_chain_refers_the_slope_to_the_input():
    rows, _ = measure.front_chain(front_table(gain=6.0), "a", VDD, UI, 6.0)
    assert rows[0]["slope_mv_per_ps"] == pytest.approx(7.5, rel=1e-3)
    assert rows[0]["out_peak_mv"] == pytest.approx(900, abs=1)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "i(vasense)"),
    lambda table: with_nan(table, "v(a_op)"),
    lambda table: with_column(table, "v(a_q)", np.zeros_like(table["time"])),
    lambda table: truncated(table, T0 + 5.5 * UI),
])
def test_front_chain_refuses_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.front_chain(broken(front_table()), "a", VDD, UI, 3.0)


def test_front_chain_needs_an_isolated_edge_of_each_sign():
    with pytest.raises(measure.MeasureError):
        measure.front_chain(front_table(bits=[0, 0] + [1, 0] * 8), "a", VDD, UI, 3.0)


# Isolated responses

ISOLATED_BITS = [0, 0, 1, 0, 1, 0, 0, 0, 0, 0] + [1] * 6 + [0] * 6 + [1] * 6 + [0] * 6


@pytest.mark.parametrize("first, second", [(0.150, 0.100), (0.100, 0.150)])
def test_isolated_responses_take_the_first_isolated_edge(first, second):
    # The rising edges at bits 10 and 22 and the falling edges at 16 and 28 are isolated
    table = front_table(bits=ISOLATED_BITS, heights={1: [0.2, 0.2, first, second], -1: [0.2, 0.2, 0.120, 0.080]})
    rows, _ = measure.front_chain(table, "a", VDD, UI, 3.0)

    # Give the preamp output an offset of 20 mV, which the response must not carry
    offset = with_column(table, "v(a_op)", table["v(a_op)"] + 0.02)
    grid, responses = measure.isolated_responses(offset, "a", rows, UI)
    assert grid[0] == pytest.approx(-UI, abs=0.01 * PS) and grid[-1] == pytest.approx(5 * UI - PS, abs=0.01 * PS)
    at_peak = int(np.argmin(np.abs(grid - 40 * PS)))
    assert responses[1]["out"][at_peak] == pytest.approx(3 * first, rel=1e-6)
    assert responses[-1]["out"][at_peak] == pytest.approx(-3 * 0.120, rel=1e-6)
    assert responses[1]["out"][0] == pytest.approx(0.0, abs=1e-9)
    assert responses[1]["current"][0] == pytest.approx(-5e-3) and responses[1]["current"][-1] == pytest.approx(5e-3)
    assert responses[1]["current_n"][-1] == pytest.approx(-5e-3)
    assert responses[-1]["current"][-1] == pytest.approx(-5e-3)


def test_isolated_responses_refuse_a_run_that_ends_inside_the_window():
    table = front_table()
    rows, _ = measure.front_chain(table, "a", VDD, UI, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.isolated_responses(truncated(table, T0 + 23 * UI), "a", rows, UI)


@pytest.mark.parametrize("broken", [lambda table: without(table, "i(vansense)"),
                                    lambda table: with_nan(table, "v(a_on)")])
def test_isolated_responses_refuse_a_broken_run(broken):
    table = front_table()
    rows, _ = measure.front_chain(table, "a", VDD, UI, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.isolated_responses(broken(table), "a", rows, UI)


# Crosstalk

def crosstalk_table(bits=decks.CROSSTALK_BITS, gain=3.0, rise_mv=4.0, fall_mv=3.0):
    """Neighbour edges and the quiet receiver's output: a pulse of known size 40 ps after each edge."""
    t = np.arange(0, T0 + (len(bits) + 1) * UI, 1 * PS)
    out = np.zeros_like(t)
    for k in range(1, len(bits)):
        sign = bits[k] - bits[k - 1]
        if sign:
            size = rise_mv if sign > 0 else fall_mv
            out += sign * 1e-3 * size * triangle(t, T0 + k * UI + 40 * PS, 25 * PS)
    return {"time": t, "v(g_ser)": stream(t, bits, T0, edge=4 * PS), "v(x_rxp)": np.zeros_like(t),
            "v(x_rxn)": np.zeros_like(t), "v(x_op)": 0.46 + gain * out / 2, "v(x_on)": 0.44 - gain * out / 2}


@pytest.mark.parametrize("bits", [decks.CROSSTALK_BITS, [1 - b for b in decks.CROSSTALK_BITS]])
def test_crosstalk_of_known_neighbour_pulses(bits):
    grid, found = measure.crosstalk_response(crosstalk_table(bits), VDD, UI, 3.0)
    at_peak = int(np.argmin(np.abs(grid - 40 * PS)))
    assert found[1][at_peak] == pytest.approx(4e-3, rel=1e-6)
    assert found[-1][at_peak] == pytest.approx(-3e-3, rel=1e-6)
    assert np.max(np.abs(found[1][grid < 10 * PS])) < 1e-9


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "v(x_on)"),
    lambda table: with_nan(table, "v(x_op)"),
    lambda table: truncated(table, T0 + 11 * UI),
])
def test_crosstalk_refuses_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.crosstalk_response(broken(crosstalk_table()), VDD, UI, 3.0)


def test_crosstalk_wants_one_edge_of_each_sign():
    with pytest.raises(measure.MeasureError):
        measure.crosstalk_response(crosstalk_table([0, 0, 1, 1, 0, 0, 1, 1] + [0] * 7), VDD, UI, 3.0)


# Pulses, rings and bridge overshoot after reversals into a run

# Each pulse peaks 40 ps after its edge. A dip of the other sign comes before the peak, the ring
# after it, then a bump of the pulse's own sign that is larger than the ring.
RUN_PULSES = {1: (0.150, 0.012), -1: (0.120, 0.018)}
TAIL = 0.05
TAIL_TAU = 150 * PS


def expected_overshoot_pct(overshoot):
    """Overshoot of reversal_table's current: its peak 30 ps after the edge over its mean from 4 to 6 UI."""
    tail = TAIL * TAIL_TAU / (2 * UI) * (np.exp(-4 * UI / TAIL_TAU) - np.exp(-6 * UI / TAIL_TAU))
    return 100 * ((1 + overshoot + TAIL * np.exp(-30 * PS / TAIL_TAU)) / (1 + tail) - 1)


def reversal_table(bits=decks.FRONT_BITS, pulses=RUN_PULSES, overshoot=None, settled=None, offset=5e-3):
    """A front-end run of chain a whose reversals into a run of 6 carry known pulses and currents.

    The toggling edges carry larger pulses with rings of a quarter, which a wrong choice of edge
    would read. The coil current settles at the run's own level after a known overshoot and a slow
    tail, and both pin currents carry a common-mode pulse of 2 mA that the coil current must not see.
    """
    overshoot = overshoot or {1: 0.30, -1: 0.10}
    settled = settled or {1: 5e-3, -1: -4e-3}
    t = np.arange(0, T0 + (len(bits) + 1) * UI, 1 * PS)
    vin = np.full_like(t, offset)
    current = np.full_like(t, settled[1] if bits[0] else settled[-1])
    common = np.zeros_like(t)
    for k in range(1, len(bits)):
        sign = bits[k] - bits[k - 1]
        if not sign:
            continue
        edge = T0 + k * UI
        into_run = bits[k:k + 6] == [bits[k]] * 6 and len(bits) - k >= 6
        height, ring = pulses[sign] if into_run else (0.200, 0.050)
        vin += sign * (height * triangle(t, edge + 40 * PS, 20 * PS) - 0.030 * triangle(t, edge + 12 * PS, 6 * PS)
                       - ring * triangle(t, edge + 90 * PS, 20 * PS) + 0.020 * triangle(t, edge + 150 * PS, 15 * PS))
        before = current[t < edge][-1]
        ramp = np.clip((t - edge) / (10 * PS), 0, 1)
        level = before + (settled[sign] - before) * ramp
        level += overshoot[sign] * settled[sign] * triangle(t, edge + 30 * PS, 15 * PS)
        level += TAIL * settled[sign] * np.exp(-np.clip(t - edge, 0, None) / TAIL_TAU)
        current = np.where(t >= edge, level, current)
        common += 2e-3 * triangle(t, edge + 20 * PS, 10 * PS)
    return {"time": t, "v(a_ser)": stream(t, bits, T0, edge=4 * PS), "v(a_rxp)": 0.4 + vin / 2,
            "v(a_rxn)": 0.4 - vin / 2, "i(vasense)": current + common, "i(vansense)": -current + common}


@pytest.mark.parametrize("rise, fall", [((0.150, 0.012), (0.120, 0.018)), ((0.120, 0.018), (0.150, 0.012))])
def test_reversal_pulses_of_known_pulses_and_rings(rise, fall):
    print(f"rising pulse {rise}, falling pulse {fall} (peak, ring in V)")
    found = measure.reversal_pulses(reversal_table(pulses={1: rise, -1: fall}), "a", VDD, UI)
    for sign, (height, ring) in ((1, rise), (-1, fall)):
        assert found[sign]["peak_v"] == pytest.approx(height, abs=1e-6)
        assert found[sign]["ring_v"] == pytest.approx(ring, abs=1e-6)
        assert found[sign]["peak_t"] == pytest.approx(40 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("rise, fall, share", [
    ((0.150, 0.012), (0.120, 0.018), 0.15),
    ((0.150, 0.024), (0.120, 0.006), 0.16),
])
def test_input_ring_share_takes_the_worse_sign(rise, fall, share):
    print(f"rising pulse {rise}, falling pulse {fall}: ring share {share}")
    pulses = measure.reversal_pulses(reversal_table(pulses={1: rise, -1: fall}), "a", VDD, UI)
    assert measure.input_ring_share(pulses) == pytest.approx(share, abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(0.150, 0.120), (0.120, 0.150)])
def test_pulse_asymmetry_over_the_larger_pulse(rise, fall):
    print(f"pulses {rise * 1e3:.0f} and {fall * 1e3:.0f} mV differ by 20 % of the larger")
    table = reversal_table(pulses={1: (rise, 0.0), -1: (fall, 0.0)})
    pulses = measure.reversal_pulses(table, "a", VDD, UI)
    assert measure.pulse_asymmetry_pct(pulses) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("overshoot", [{1: 0.30, -1: 0.10}, {1: 0.10, -1: 0.30}, {1: 0.05, -1: 0.12}])
def test_bridge_overshoot_of_known_currents(overshoot):
    print(f"overshoot {overshoot} and a 5 % tail over 5 and 4 mA settled, with a common-mode pulse on both pins")
    found, by_sign = measure.bridge_overshoot_pct(reversal_table(overshoot=overshoot), "a", VDD, UI)
    assert by_sign[1] == pytest.approx(expected_overshoot_pct(overshoot[1]), abs=0.05)
    assert by_sign[-1] == pytest.approx(expected_overshoot_pct(overshoot[-1]), abs=0.05)
    assert found == pytest.approx(expected_overshoot_pct(max(overshoot.values())), abs=0.05)


def test_bridge_overshoot_refuses_a_current_of_the_wrong_sign():
    table = reversal_table()
    swapped = with_column(with_column(table, "i(vasense)", table["i(vansense)"]), "i(vansense)", table["i(vasense)"])
    with pytest.raises(measure.MeasureError, match="settle"):
        measure.bridge_overshoot_pct(swapped, "a", VDD, UI)


def test_reversal_pulses_refuse_a_pulse_of_the_wrong_sign():
    table = reversal_table()
    swapped = with_column(with_column(table, "v(a_rxp)", table["v(a_rxn)"]), "v(a_rxn)", table["v(a_rxp)"])
    with pytest.raises(measure.MeasureError, match="other sign"):
        measure.reversal_pulses(swapped, "a", VDD, UI)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "v(a_rxn)"),
    lambda table: without(table, "v(a_ser)"),
    lambda table: with_nan(table, "v(a_rxp)"),
    lambda table: truncated(table, T0 + 25 * UI),
    lambda table: reversal_table(bits=[0, 0] + [1, 0] * 8),
])
def test_reversal_pulses_refuse_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.reversal_pulses(broken(reversal_table()), "a", VDD, UI)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "i(vansense)"),
    lambda table: with_nan(table, "i(vasense)"),
    lambda table: truncated(table, T0 + 25 * UI),
])
def test_bridge_overshoot_refuses_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.bridge_overshoot_pct(broken(reversal_table()), "a", VDD, UI)


@pytest.mark.parametrize("pulses", [
    {1: {"peak_v": 0.15, "ring_v": 0.01}},
    {1: {"peak_v": 0.15, "ring_v": 0.01}, -1: {"peak_v": 0.0, "ring_v": 0.01}},
    {1: {"peak_v": 0.15, "ring_v": 0.01}, -1: {"peak_v": float("nan"), "ring_v": 0.01}},
    {1: {"ring_v": 0.01}, -1: {"peak_v": 0.12, "ring_v": 0.01}},
])
def test_pulse_figures_refuse_garbled_peaks(pulses):
    for figure in (measure.input_ring_share, measure.pulse_asymmetry_pct):
        with pytest.raises(measure.MeasureError):
            figure(pulses)


@pytest.mark.parametrize("ring", [-0.01, float("nan"), None])
def test_ring_share_refuses_a_garbled_ring(ring):
    pulses = {1: {"peak_v": 0.15, "ring_v": ring}, -1: {"peak_v": 0.12, "ring_v": 0.01}}
    with pytest.raises(measure.MeasureError):
        measure.input_ring_share(pulses)


# Neighbour share at the preamp input

def neighbour_table(bits=decks.CROSSTALK_BITS, rise_mv=6.0, fall_mv=4.0, offset=3e-3):
    """The quiet receiver's preamp input with a pulse of known size 40 ps after each neighbour edge."""
    t = np.arange(0, T0 + (len(bits) + 1) * UI, 1 * PS)
    vin = np.full_like(t, offset)
    for k in range(1, len(bits)):
        sign = bits[k] - bits[k - 1]
        if sign:
            vin += sign * 1e-3 * (rise_mv if sign > 0 else fall_mv) * triangle(t, T0 + k * UI + 40 * PS, 25 * PS)
    return {"time": t, "v(g_ser)": stream(t, bits, T0, edge=4 * PS), "v(x_rxp)": 0.4 + vin / 2,
            "v(x_rxn)": 0.4 - vin / 2}


def own_pulses(rise_v, fall_v):
    return {1: {"peak_v": rise_v, "ring_v": 0.0}, -1: {"peak_v": fall_v, "ring_v": 0.0}}


@pytest.mark.parametrize("rise_mv, fall_mv, own, share", [
    (6.0, 4.0, (0.150, 0.120), 4.0),
    (6.0, 4.0, (0.120, 0.150), 4.0),
    (4.0, 9.0, (0.150, 0.120), 6.0),
])
def test_neighbour_share_over_the_larger_own_pulse(rise_mv, fall_mv, own, share):
    print(f"neighbour pulses {rise_mv} and -{fall_mv} mV over own pulses {own} V: {share} %")
    found = measure.neighbour_share_pct(neighbour_table(rise_mv=rise_mv, fall_mv=fall_mv), VDD, UI, own_pulses(*own))
    assert found == pytest.approx(share, abs=1e-4)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "v(x_rxn)"),
    lambda table: with_nan(table, "v(x_rxp)"),
    lambda table: truncated(table, T0 + 12 * UI),
    lambda table: neighbour_table(bits=[0] * 3 + [1] * 12),
])
def test_neighbour_share_refuses_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.neighbour_share_pct(broken(neighbour_table()), VDD, UI, own_pulses(0.15, 0.12))


def test_neighbour_share_refuses_a_missing_own_pulse():
    with pytest.raises(measure.MeasureError):
        measure.neighbour_share_pct(neighbour_table(), VDD, UI, {1: {"peak_v": 0.15, "ring_v": 0.0}})


# Preamp linearity

def test_preamp_linearity_from_a_written_sweep():
    print("outputs -265.2 and 267.2 mV at -+109.8 mV: gain 2.4236, 0.8079 of 3.0")
    found = measure.preamp_linearity(measure.read_table(CASES / "preamp_linear.txt"), 3.0, decks.LINEAR_INPUT_V)
    assert found["gain"] == pytest.approx(2.42363, abs=1e-4)
    assert found["linearity"] == pytest.approx(0.80788, abs=1e-4)


def test_preamp_linearity_follows_the_small_signal_gain():
    found = measure.preamp_linearity(measure.read_table(CASES / "preamp_linear.txt"), 2.5, decks.LINEAR_INPUT_V)
    assert found["linearity"] == pytest.approx(2.42363 / 2.5, abs=1e-4)


def test_preamp_linearity_takes_the_points_in_either_order():
    table = measure.read_table(CASES / "preamp_linear.txt")
    reversed_table = {name: values[::-1] for name, values in table.items()}
    assert measure.preamp_linearity(reversed_table, 3.0, decks.LINEAR_INPUT_V)["gain"] == pytest.approx(2.42363,
                                                                                                          abs=1e-4)


@pytest.mark.parametrize("name", ["preamp_linear_garbled.txt", "preamp_linear_nan.txt", "preamp_linear_no_output.txt",
                                  "preamp_linear_swapped.txt", "preamp_linear_half.txt", "missing.txt"])
def test_preamp_linearity_refuses_a_bad_sweep(name):
    print(f"{name}: refused")
    with pytest.raises(measure.MeasureError):
        measure.preamp_linearity(measure.read_table(CASES / name), 3.0, decks.LINEAR_INPUT_V)


@pytest.mark.parametrize("gain", [0.0, -3.0, float("nan")])
def test_preamp_linearity_refuses_a_bad_small_signal_gain(gain):
    with pytest.raises(measure.MeasureError):
        measure.preamp_linearity(measure.read_table(CASES / "preamp_linear.txt"), gain, decks.LINEAR_INPUT_V)


# Settle

def settle_table(tau_current=0.5e-9, tau_common=0.3e-9, t_en=200 * PS, t_end=8e-9):
    """Bridge current rising to 1 mA and preamp common mode falling from 1.4 to 0.9 V after en."""
    t = np.arange(0, t_end, 1 * PS)
    after = np.clip(t - t_en, 0, None)
    current = -1e-3 * (1 - np.exp(-after / tau_current))
    common = 0.9 + 0.5 * np.exp(-after / tau_common)
    return {"time": t, "v(en)": np.where(t > t_en, VDD, 0.0), "i(vssense)": current, "v(s_op)": common / 2 + 0.01,
            "v(s_on)": common / 2 - 0.01, "v(s_q)": np.zeros_like(t)}


@pytest.mark.parametrize("taus", [(0.5e-9, 0.3e-9), (0.3e-9, 0.5e-9)])
def test_settle_time_of_known_exponentials(taus):
    longest, times = measure.settle_time(settle_table(*taus), 200 * PS)
    expected = [taus[0] * np.log(50), taus[1] * np.log(0.5 / (0.02 * 0.9))]
    assert times == pytest.approx(expected, abs=1.5 * PS)
    assert longest == pytest.approx(max(expected), abs=1.5 * PS)


@pytest.mark.parametrize("broken", [
    lambda: settle_table(tau_current=4e-9),
    lambda: settle_table(t_end=2.5e-9),
    lambda: without(settle_table(), "v(s_on)"),
    lambda: with_nan(settle_table(), "i(vssense)"),
])
def test_settle_time_refuses_a_broken_run(broken):
    with pytest.raises(measure.MeasureError):
        measure.settle_time(broken(), 200 * PS)


# Sampler aperture

APERTURE_BITS = [0, 0, 0] + [1, 0] * 4
SWEPT_PS = list(range(-12, 25, 4))
CLOCK_DELAY = 20 * PS


def aperture_table(limits_r, limits_f, rest_ps=2.0, references=(-65.0, 65.0), offsets_ps=SWEPT_PS):
    """Ideal samplers behind a clock that crosses 20 ps after each UI boundary from T0.

    A sampler whose data edge comes o ps after the clock crossing of capture m takes the new bit
    when o is below that capture's limit, which is rest_ps unless limits_r or limits_f name it.
    Its output settles 20 ps after the clock crossing.
    """
    t = np.arange(0, T0 + 14 * UI, 1 * PS)
    crossing = T0 + CLOCK_DELAY
    table = {"time": t, "v(ck)": stream(t, [0] + [1, 0] * 7, crossing - UI, edge=4 * PS)}
    for index, offset in enumerate(list(references) + list(offsets_ps)):
        table[f"v(d{index})"] = stream(t, APERTURE_BITS, crossing + offset * PS)
        for output, first, limits in (("r", 0, limits_r), ("f", 1, limits_f)):
            held = []
            for m in range(first, 14, 2):
                bits = APERTURE_BITS + APERTURE_BITS[-1:] * (m + 1 - len(APERTURE_BITS))
                new = offset < limits.get(m, rest_ps)
                held.append((crossing + m * UI + 20 * PS, bits[m] if new else bits[m - 1]))
            q = np.zeros_like(t)
            for when, value in held:
                q = np.where(t >= when, VDD * value, q)
            table[f"v(q{index}{output})"] = q
    return table, len(references) + len(offsets_ps)


@pytest.mark.parametrize("limits_r, limits_f", [({4: 10, 6: 10, 8: 6, 10: 2}, {}),
                                                ({}, {3: 10, 5: 10, 7: 6, 9: 2})])
def test_aperture_of_known_samplers(limits_r, limits_f):
    # The wide output shares 1, 0.75, 0.5 and 0 at 0, 4, 8 and 12 ps, so its instant is 8 ps and its
    # mixed offsets span 4 ps plus one step. The other output switches between 0 and 4 ps.
    table, count = aperture_table(limits_r, limits_f)
    found = measure.aperture(table, [0.0] * count, VDD, UI, T0 + 2 * UI)
    assert found["instant_ps"] == pytest.approx((8 + 2) / 2, abs=0.05)
    assert found["aperture_ps"] == pytest.approx((8 - 2) + 8, abs=0.05)


def test_aperture_of_a_sharp_sampler():
    table, count = aperture_table({}, {}, rest_ps=14.0)
    found = measure.aperture(table, [0.0] * count, VDD, UI, T0 + 2 * UI)
    assert found["instant_ps"] == pytest.approx(14.0, abs=0.05)
    assert found["aperture_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "v(q5f)"),
    lambda table: with_nan(table, "v(d3)"),
    lambda table: with_column(table, "v(q1r)", table["v(q0r)"]),
    lambda table: with_column(table, "v(d4)", np.zeros_like(table["time"])),
    lambda table: with_column(table, "v(ck)", np.zeros_like(table["time"])),
])
def test_aperture_refuses_a_broken_run(broken):
    table, count = aperture_table({}, {})
    with pytest.raises(measure.MeasureError):
        measure.aperture(broken(table), [0.0] * count, VDD, UI, T0 + 2 * UI)


def test_aperture_refuses_samplers_that_never_take_the_new_bit():
    table, count = aperture_table({}, {}, rest_ps=-30.0)
    with pytest.raises(measure.MeasureError):
        measure.aperture(table, [0.0] * count, VDD, UI, T0 + 2 * UI)


# Receive paths and delay lines

def delayed_edges(t, source, rise, fall):
    """The source with its rising edges delayed by rise and its falling edges by fall."""
    pick = np.minimum if rise > fall else np.maximum
    return pick(np.interp(t - rise, t, source, left=0.0), np.interp(t - fall, t, source, left=0.0))


@pytest.mark.parametrize("rise, fall", [(290 * PS, 310 * PS), (310 * PS, 290 * PS)])
def test_path_delays_keep_rise_and_fall_apart(rise, fall):
    t = np.arange(0, 4e-9, 1 * PS)
    source = stream(t, [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 0, 1, 0, 0, 0], 200 * PS)
    target = delayed_edges(t, source, rise, fall)
    guess = measure.lag(t, source, target, VDD, 600 * PS, 0.5e-9)
    found = measure.path_delays(t, source, target, VDD, 0.5e-9, guess)
    assert np.allclose(found[1], rise, atol=0.1 * PS)
    assert np.allclose(found[-1], fall, atol=0.1 * PS)


def test_line_delay_is_the_mean_of_both_edges():
    t = np.arange(0, 3e-9, 1 * PS)
    source = stream(t, decks.DELAY_BITS, T0)
    target = delayed_edges(t, source, 80 * PS, 100 * PS)
    # DELAY_BITS give two rising and three falling edges after 2.5 UI
    assert measure.line_delay(t, source, target, VDD, T0 + 2.5 * UI) == pytest.approx((2 * 80 + 3 * 100) / 5 * PS,
                                                                                      abs=0.1 * PS)


def test_lag_takes_the_shortest_of_equal_delays():
    t = np.arange(0, 4e-9, 1 * PS)
    source = stream(t, [0, 1] * 14, 100 * PS, ui=250 * PS)
    target = np.interp(t - 100 * PS, t, source, left=0.0)
    assert measure.lag(t, source, target, VDD, 700 * PS, 0.5e-9) == pytest.approx(100 * PS, abs=1 * PS)


def test_lag_refuses_an_unrelated_output():
    t = np.arange(0, 3e-9, 1 * PS)
    source = stream(t, [0, 1] * 10, 100 * PS)
    with pytest.raises(measure.MeasureError):
        measure.lag(t, source, np.full_like(t, VDD), VDD, 600 * PS, 0.5e-9)


@pytest.mark.parametrize("broken", ["flat", "nan"])
def test_path_delays_refuse_a_broken_output(broken):
    t = np.arange(0, 3e-9, 1 * PS)
    source = stream(t, [0, 1] * 10, 100 * PS)
    target = np.interp(t - 150 * PS, t, source, left=0.0)
    if broken == "flat":
        target = np.zeros_like(t)
    else:
        target[1500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.path_delays(t, source, target, VDD, 0.5e-9, 150 * PS)


def test_lag_refuses_a_nan_output():
    t = np.arange(0, 3e-9, 1 * PS)
    source = stream(t, [0, 1] * 10, 100 * PS)
    target = np.interp(t - 150 * PS, t, source, left=0.0)
    target[1500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lag(t, source, target, VDD, 600 * PS, 0.5e-9)


@pytest.mark.parametrize("measured", [{0: 100 * PS, 15: 130 * PS}, {0: 100 * PS, 15: 130 * PS, 127: 130 * PS}])
def test_delay_table_refuses_a_missing_or_flat_code(measured):
    with pytest.raises(measure.MeasureError):
        measure.build_table(measured)


# Hysteresis ladder

def test_window_steps_known_ladder():
    print("windows 25, 35, 80 and 92 mV with a 2.5 mV trim step: smallest rise 10 mV, 4 steps")
    assert measure.window_steps([25.0, 35.0, 80.0, 92.0], 2.5) == pytest.approx(4.0)


def test_window_steps_catch_a_halved_step():
    print("the same ladder read with a 5 mV step gives 2 steps, not 4")
    assert measure.window_steps([25.0, 35.0, 80.0, 92.0], 5.0) == pytest.approx(2.0)


@pytest.mark.parametrize("windows, smallest", [
    ([20.0, 23.0, 60.0, 80.0], 3.0),
    ([20.0, 60.0, 80.0, 83.0], 3.0),
])
def test_window_steps_take_the_smallest_rise_in_either_place(windows, smallest):
    print(f"ladder {windows}: the smallest rise {smallest} mV, first or last")
    assert measure.window_steps(windows, 1.0) == pytest.approx(smallest)


def test_window_steps_negative_for_a_code_below_the_one_under_it():
    print("code 2 narrower than code 1 by 6 mV gives -2 steps of 3 mV")
    assert measure.window_steps([25.0, 35.0, 29.0, 41.0], 3.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("windows, step", [
    ([25.0], 2.5),
    ([], 2.5),
    ([25.0, float("nan"), 40.0], 2.5),
    ([25.0, 35.0], 0.0),
    ([25.0, 35.0], -2.5),
    ([25.0, 35.0], float("nan")),
])
def test_window_steps_refuse_garbled_input(windows, step):
    print(f"windows {windows}, step {step}: refused")
    with pytest.raises(measure.MeasureError):
        measure.window_steps(windows, step)
