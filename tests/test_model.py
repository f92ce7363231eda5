"""Model tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, decks, eye, measure, params  # noqa: E402
from model.predict import phase_ps, predict  # noqa: E402
from test_measure import expected_overshoot_pct, neighbour_table, reversal_table  # noqa: E402
import readpath  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
UI = 125.0


def triangle(peak, width=30.0, centre=40.0, ring=0.0, start=-125.0, end=625.0):
    """A pulse of known peak on the model's grid, with an optional negative lobe one UI later."""
    time = np.arange(start, end, 1.0)
    wave = peak * np.clip(1 - np.abs(time - centre) / width, 0, None)
    wave -= ring * np.clip(1 - np.abs(time - centre - UI) / width, 0, None)
    return list(wave)


def known_pulses(rise=60.0, fall=50.0, ring=0.0, neighbour=0.0):
    pulse = {"step_ps": 1.0, "start_ps": -125.0, "rise_mv": triangle(rise, ring=ring),
             "fall_mv": list(-np.array(triangle(fall, ring=ring * fall / rise if rise else 0))),
             "neighbour_mv": triangle(neighbour)}
    return eye.Pulses(pulse, UI)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# Amplitude terms

def test_margins_of_a_known_pulse_and_offset():
    found = eye.margins(known_pulses(rise=60, fall=50), trip_mv=20, neighbours=0, offset_mv=8)
    miss_rise_pos, flip_rise_pos, _, _ = found["by_sign"][(1, 8)]
    miss_fall_pos, flip_fall_pos, _, _ = found["by_sign"][(-1, 8)]
    miss_fall_neg, _, _, _ = found["by_sign"][(-1, -8)]
    assert miss_rise_pos == pytest.approx(60 - 20 - 8, abs=0.05)
    assert miss_fall_pos == pytest.approx(50 - 20 + 8, abs=0.05)
    assert miss_fall_neg == pytest.approx(50 - 20 - 8, abs=0.05)
    assert flip_rise_pos == pytest.approx(20 - 8, abs=0.05)
    assert flip_fall_pos == pytest.approx(20 + 8, abs=0.05)
    assert found["miss"] == pytest.approx(22, abs=0.05)
    assert found["flip"] == pytest.approx(12, abs=0.05)


def test_ring_and_crosstalk_reduce_the_flip_margin():
    found = eye.margins(known_pulses(rise=60, fall=60, ring=6, neighbour=2), trip_mv=20, neighbours=2,
                        offset_mv=8)
    assert found["flip"] == pytest.approx(20 - 8 - 6 - 2 * 2, abs=0.1)
    assert found["miss"] == pytest.approx(60 - 2 * 2 - 20 - 8, abs=0.1)


def lobed_pulses(lobe_mv, after_ps):
    """Narrow pulses of 60 mV with an opposite lobe after_ps after their peak."""
    time = np.arange(-125.0, 625.0, 1.0)
    wave = 60 * np.clip(1 - np.abs(time - 40) / 10, 0, None)
    wave -= lobe_mv * np.clip(1 - np.abs(time - 40 - after_ps) / 8, 0, None)
    pulse = {"step_ps": 1.0, "start_ps": -125.0, "rise_mv": list(wave), "fall_mv": list(-wave),
             "neighbour_mv": list(0 * wave)}
    return eye.Pulses(pulse, UI)


@pytest.mark.parametrize("after_ps", [20, 30, 40])
def test_an_early_opposite_lobe_lowers_the_flip_margin_by_its_size(after_ps):
    clean = eye.margins(lobed_pulses(0, after_ps), trip_mv=25, neighbours=0, offset_mv=8)
    lobed = eye.margins(lobed_pulses(15, after_ps), trip_mv=25, neighbours=0, offset_mv=8)
    assert clean["flip"] == pytest.approx(25 - 8, abs=0.05)
    assert lobed["flip"] == pytest.approx(25 - 8 - 15, abs=0.05)
    assert lobed["miss"] == pytest.approx(clean["miss"], abs=0.05)


def test_the_held_window_runs_from_the_peak_to_the_next_onset():
    pulses = lobed_pulses(0, 30)
    window = pulses.held_window(1)
    assert window[0] == pytest.approx(40 - UI)
    assert window[-1] == pytest.approx(UI + 31, abs=1.0)


def test_amplitude_rate_against_analytic_q_values():
    found = eye.margins(known_pulses(rise=60, fall=50), trip_mv=20, neighbours=0, offset_mv=8)
    rate = eye.amplitude_ber(found, noise_mv=4.0)

    # Positive offset: rise misses at 32 and flips at 12, fall misses at 38 and flips at 28
    positive = 2 * 0.25 * (q(32 / 4) + q(12 / 4) + q(38 / 4) + q(28 / 4))
    negative = 2 * 0.25 * (q(48 / 4) + q(28 / 4) + q(22 / 4) + q(12 / 4))
    assert rate == pytest.approx(max(positive, negative), rel=1e-3)
    assert rate > 2 * 0.25 * q(12 / 4)


def test_eye_is_closed_when_the_amplitude_terms_exceed_the_target():
    phases, rates = eye.bathtub(UI, (0, 0), 1.0, 0.0, 0.0, amplitude=1e-9)
    assert eye.eye_width(phases, rates, UI, 1e-9) == 0.0
    phases, rates = eye.bathtub(UI, (0, 0), 1.0, 0.0, 0.0, amplitude=0.0)
    assert 0.8 < eye.eye_width(phases, rates, UI, 0.0) < 0.9


def test_timing_term_against_analytic_q_values():
    assert eye.timing_ber(10.0, UI, (0, 0), 2.0, 0.0, 0.0) == pytest.approx(0.5 * (q(5) + q(57.5)))
    assert eye.timing_ber(10.0, UI, (-4, 6), 2.0, 3.0, 2.0) == pytest.approx(0.5 * (q((10 + 3 - 1 - 6) / 2)
                                                                                    + q((125 - 10 - 3 - 1 - 4) / 2)))


def test_bathtub_width_follows_the_spread():
    narrow = eye.eye_width(*eye.bathtub(UI, (-5, 5), 1.5, 0, 0, 0.0), UI, 0.0)
    wide = eye.eye_width(*eye.bathtub(UI, (-25, 25), 1.5, 0, 0, 0.0), UI, 0.0)
    assert narrow - wide == pytest.approx(40 / UI, abs=0.02)


# Worst and best picks

def test_best_code_in_both_orders():
    assert bench.best_code([1.0, 3.0, 2.0]) == 1
    assert bench.best_code([2.0, 3.0, 1.0]) == 1
    assert bench.best_code([-4.0, -1.0]) == 1
    assert bench.best_code([-1.0, -4.0]) == 0


def test_worse_hot_case_in_both_orders():
    assert bench.worse_case({"hot": 3.0, "hot_low_vdd": -5.0}) == "hot_low_vdd"
    assert bench.worse_case({"hot": -5.0, "hot_low_vdd": 3.0}) == "hot"


def test_margins_pick_the_worse_edge_sign_in_both_orders():
    one = eye.margins(known_pulses(rise=60, fall=40), trip_mv=20, neighbours=0, offset_mv=0)
    other = eye.margins(known_pulses(rise=40, fall=60), trip_mv=20, neighbours=0, offset_mv=0)
    assert one["miss"] == pytest.approx(20, abs=0.05)
    assert other["miss"] == pytest.approx(20, abs=0.05)


# Pulse response against the channel's FFT

def test_pulse_through_network_matches_the_channel_fft(tmp_path):
    from channel.network import PulseCase, fft_grid, fft_pulse, network, build_circuit

    _, extraction, _ = bench.make_channel(tmp_path, 1.0, 15.0, 25.0)
    case = PulseCase()
    freqs, transfer = bench.transfer_impedances(extraction, case.load_ohm, case.load_f)
    time = np.arange(bench.FFT_POINTS) * bench.FFT_STEP
    current = case.start_a + case.step_a * np.clip((time - case.delay_s) / case.edge_s, 0, 1)
    flat = {"frequency_hz": np.array([1e6, 1e13]), "response": np.array([1.0, 1.0]) + 0j, "gain": 1.0}
    wave = bench.through_network(freqs, [transfer["tx0p"], transfer["tx0n"]], flat, [current, -current])
    _, reference = fft_pulse(network(build_circuit(extraction), fft_grid(case)[1]), case)
    reference_peak = reference[np.argmax(np.abs(reference))]
    assert np.min(wave) == pytest.approx(reference_peak, rel=0.03)
    assert abs(np.max(wave)) < abs(reference_peak)


# Measurements

def staircase(code, trip_mv, vdd=0.7, start_high=False, lag=40e-12):
    """A staircase run of 1 mV steps 150 ps long from 2 ns, with q rising lag after the trip is passed."""
    t = np.arange(0, 12e-9, 1e-12)
    step = np.floor((t - 2e-9) / 150e-12)
    vin = np.where(t < 2e-9, -50e-3, 1e-3 * step)
    passed = t[np.argmax(vin > trip_mv * 1e-3)] if np.any(vin > trip_mv * 1e-3) else np.inf
    q = np.where(t > passed + lag, vdd, 0.0)
    if start_high:
        q[t < 1.95e-9] = vdd
    return {"time": t, f"v(h{code}_inp)": 0.4 + vin / 2, f"v(h{code}_inn)": 0.4 - vin / 2, f"v(h{code}_q)": q}


def test_trip_of_a_known_staircase():
    assert measure.trip(staircase(2, 30.2), 0.7, 2, 2e-9, 150e-12) == pytest.approx(30.5, abs=0.01)
    assert measure.trip(staircase(1, 12.7), 0.7, 1, 2e-9, 150e-12) == pytest.approx(12.5, abs=0.01)


@pytest.mark.parametrize("trip_mv, start_high", [(80.0, False), (-10.0, False), (20.0, True)])
def test_trip_fails_on_a_bad_staircase(trip_mv, start_high):
    with pytest.raises(measure.MeasureError):
        measure.trip(staircase(0, trip_mv, start_high=start_high), 0.7, 0, 2e-9, 150e-12)


def two_way_staircase(code, rise_mv, fall_mv, vdd=0.7, lag=40e-12):
    """Rising 1 mV steps from 2 ns to 40 mV, then falling steps from 12 ns, each 150 ps long."""
    t = np.arange(0, 20e-9, 1e-12)
    up = np.floor((t - 2e-9) / 150e-12)
    down = np.floor((t - 12e-9) / 150e-12)
    vin = np.where(t < 2e-9, -50e-3, np.where(t < 8.15e-9, 1e-3 * np.minimum(up, 40),
                                               np.where(t < 12e-9, 0.0, -1e-3 * np.minimum(down, 40))))
    q = np.zeros(t.size)
    rising_at = t[np.argmax((t > 2e-9) & (vin > rise_mv * 1e-3))] + lag
    falling_at = t[np.argmax((t > 12e-9) & (vin < fall_mv * 1e-3))] + lag
    q[(t > rising_at) & (t <= falling_at)] = vdd
    return {"time": t, f"v(h{code}_inp)": 0.4 + vin / 2, f"v(h{code}_inn)": 0.4 - vin / 2, f"v(h{code}_q)": q}


@pytest.mark.parametrize("rise_mv, fall_mv", [(20.2, -15.3), (15.3, -20.2)])
def test_both_trips_of_a_known_staircase_in_both_orders(rise_mv, fall_mv):
    rising, falling = measure.trip(two_way_staircase(3, rise_mv, fall_mv), 0.7, 3, 2e-9, 150e-12, 12e-9)
    assert rising == pytest.approx(round(rise_mv) + 0.5, abs=0.01)
    assert falling == pytest.approx(-(round(-fall_mv) + 0.5), abs=0.01)


def test_falling_trip_fails_when_q_never_falls():
    with pytest.raises(measure.MeasureError):
        measure.trip(two_way_staircase(3, 20.2, -60.0), 0.7, 3, 2e-9, 150e-12, 12e-9)


def test_delay_table_of_known_weights():
    table = measure.build_table({0: 100e-12, 15: 130e-12, 127: 130e-12 + 7 * 33e-12})
    assert table[1] == pytest.approx(2e-12)
    assert table[16] == pytest.approx(33e-12)
    assert table[127] == pytest.approx(7 * 33e-12 + 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.build_table({0: 100e-12, 15: 90e-12, 127: 300e-12})


def test_delay_fit_recovers_a_known_law():
    rows = []
    for sign, base in ((1, 60.0), (-1, 58.0)):
        for peak in (40.0, 60.0, 100.0):
            overdrive = peak - 20.0
            rows.append({"sign": sign, "out_peak_mv": sign * 3 * peak, "edge": 1e-9,
                         "q_t": 1e-9 + (base + 300.0 / overdrive) * 1e-12})
    found = bench.fit_delay(rows, 3.0, 20.0)
    assert found["rise_ps"] == pytest.approx(60.0)
    assert found["fall_ps"] == pytest.approx(58.0)
    assert found["overdrive_ps_mv"] == pytest.approx(300.0)


def test_path_delay_pairs_edges_past_one_ui():
    t = np.arange(0, 3e-9, 1e-12)
    source = np.where((t // 250e-12) % 2 == 0, 0.7, 0.0)
    target = np.interp(t - 290e-12, t, source, left=0.7)
    guess = measure.lag(t, source, target, 0.7, 600e-12, 0.5e-9)
    found = measure.path_delays(t, source, target, 0.7, 0.5e-9, guess)
    assert np.allclose(found[1], 290e-12, atol=1.5e-12)
    assert np.allclose(found[-1], 290e-12, atol=1.5e-12)


# Parameter files

def valid_params():
    return {
        "corner": "tt", "temp_c": 25.0, "vdd_v": 0.70, "ui_ps": UI, "settle_ns": 4.0,
        "offset_mv": [0.0] * 9, "trim_step_mv": 2.0, "trim_sign": 1, "trip_mv": [14.5, 22.5, 31.5, 40.4],
        "hys_code": 1, "deskew_ps": [2.0 * k for k in range(128)], "strobe_delay_ps": [2.0 * k for k in range(128)],
        "data_path_ps": 244.0, "strobe_path_ps": 252.0, "phase_ps": [float(p) for p in range(125)],
        "ber": [0.5] * 125, "strobe_latency_ps": 60.0, "serializer_latency_ps": 417.0, "tx_latency_ps": 460.0,
    }


def test_valid_parameters_round_trip(tmp_path):
    path = params.write(valid_params(), tmp_path / "params.json")
    assert params.read(path)["trip_mv"][3] == 40.4


@pytest.mark.parametrize("name", ["garbled.json", "missing_key.json", "absent.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(params.ParamsError):
        params.read(CASES / name)


@pytest.mark.parametrize("key, value", [("deskew_ps", [0.0] * 127), ("trim_sign", 0), ("hys_code", 4),
                                        ("settle_ns", float("nan")), ("ber", [1.5] * 125), ("trip_mv", "22"),
                                        ("serializer_latency_ps", "417"), ("tx_latency_ps", None)])
def test_garbled_fields_fail(tmp_path, key, value):
    broken = valid_params()
    broken[key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(params.ParamsError):
        params.read(path)


@pytest.mark.parametrize("key", ["serializer_latency_ps", "tx_latency_ps"])
def test_missing_transmit_latency_fails(tmp_path, key):
    broken = valid_params()
    del broken[key]
    with pytest.raises(params.ParamsError, match=key):
        params.write(broken, tmp_path / "params.json")


# Phase and prediction

def test_phase_moves_with_the_codes():
    found = valid_params()
    assert phase_ps(found, 0, 0) == pytest.approx(8.0)
    assert phase_ps(found, 0, 10) == pytest.approx(28.0)
    assert phase_ps(found, 10, 0) == pytest.approx(125 - 12.0)


def test_prediction_of_a_known_pulse():
    found = valid_params()
    found.update({"pulse": {"step_ps": 1.0, "start_ps": -125.0, "rise_mv": triangle(60), "fall_mv":
                            list(-np.array(triangle(50))), "neighbour_mv": triangle(0)},
                  "preamp_gain": 3.0, "receiver_delay": {"rise_ps": 60.0, "fall_ps": 60.0, "overdrive_ps_mv": 0.0},
                  "digital_ps": {"data_rise": 200.0, "data_fall": 200.0}, "input_peak_ps": 40.0})
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    result = predict(found, bits, start=1)
    assert result["eye_height_mv"] == pytest.approx(3 * 50, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx(1.0)

    # A rise and fall delay split of 10 ps closes the eye by 10 ps
    found["receiver_delay"]["fall_ps"] = 70.0
    assert predict(found, bits, start=1)["eye_width_ui"] == pytest.approx(1 - 10 / UI)


def test_prediction_with_a_shifted_neighbour():
    found = valid_params()
    found.update({"pulse": {"step_ps": 1.0, "start_ps": -125.0, "rise_mv": triangle(60), "fall_mv":
                            list(-np.array(triangle(60))), "neighbour_mv": triangle(5)},
                  "preamp_gain": 2.0, "receiver_delay": {"rise_ps": 60.0, "fall_ps": 60.0, "overdrive_ps_mv": 0.0},
                  "digital_ps": {"data_rise": 200.0, "data_fall": 200.0}, "input_peak_ps": 40.0})
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0]
    aligned = predict(found, bits, [bits], start=1)["eye_height_mv"]
    apart = predict(found, bits, [(bits, 62.0)], start=1)["eye_height_mv"]
    against = predict(found, bits, [[1 - b for b in bits]], start=1)["eye_height_mv"]
    assert aligned == pytest.approx(2 * (60 + 5), abs=0.5)
    assert apart == pytest.approx(2 * (60 - 5), abs=0.5)
    assert against == pytest.approx(2 * (60 - 5), abs=0.5)


def front_table(q_starts_high=False):
    """A front-end run with known pulses, delays and bridge current, from 100 ps."""
    ui, vdd = 125e-12, 0.7
    t = np.arange(0, 3.3e-9, 1e-12)
    bits = [0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    level = np.array([bits[min(int(max(x - 100e-12, 0) // ui), len(bits) - 1)] for x in t], float)
    edges = [(100e-12 + k * ui, bits[k] - bits[k - 1]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    vin = np.zeros_like(t)
    current = np.where(level > 0, 5e-3, -5e-3)
    q = np.zeros_like(t)
    for edge, sign in edges:
        height = 0.15 if sign > 0 else 0.12
        vin += sign * height * np.clip(1 - np.abs(t - edge - 40e-12) / 20e-12, 0, None)
    for edge, sign in edges:
        q = np.where(t > edge + 60e-12, vdd if sign > 0 else 0.0, q)
    if q_starts_high:
        q[t < 250e-12] = vdd
    table = {"time": t, "v(a_ser)": level * vdd, "i(vasense)": current, "v(a_rxp)": vin / 2, "v(a_rxn)": -vin / 2,
             "v(a_op)": 1.5 * vin, "v(a_on)": -1.5 * vin, "v(a_q)": q}
    return table


def test_front_chain_reads_known_pulses_and_delays():
    rows, bridge = measure.front_chain(front_table(), "a", 0.7, 125e-12, 3.0)
    assert [row["sign"] for row in rows] == [1, -1] * 4
    assert rows[6]["in_peak_mv"] == pytest.approx(150, abs=0.5)
    assert rows[7]["in_peak_mv"] == pytest.approx(-120, abs=0.5)
    assert rows[0]["out_peak_mv"] == pytest.approx(450, abs=1.5)
    assert (rows[0]["q_t"] - rows[0]["edge"]) * 1e12 == pytest.approx(60, abs=1.5)
    assert (rows[0]["in_peak_t"] - rows[0]["edge"]) * 1e12 == pytest.approx(40, abs=1)
    assert bridge["current_a"] == pytest.approx(5e-3)


def test_front_chain_skips_an_edge_that_finds_q_moved_already():
    rows, _ = measure.front_chain(front_table(q_starts_high=True), "a", 0.7, 125e-12, 3.0)
    assert [row["sign"] for row in rows] == [-1] + [1, -1] * 3


# Dynamic trips

def replay_q(tests, trip_scale, vdd=0.7, delay=30e-12, weak=()):
    """q of a comparator that follows every full-size pulse and test pulses of at least trip_scale.

    A flipping pulse before a test of a sign in weak does not move q.
    """
    schedule = decks.dynamic_schedule(tests)
    time = np.arange(0.0, schedule[-1][2] + 2 * (schedule[0][2] - schedule[0][1]), 1e-12)
    level = np.zeros(time.size)
    for (setting, flipping, test, sign), (_, scale) in zip(schedule, tests):
        level[time >= setting + delay] = 1.0 if sign > 0 else 0.0
        if sign not in weak:
            level[time >= flipping + delay] = 1.0 if sign < 0 else 0.0
        if scale >= trip_scale[sign]:
            level[time >= test + delay] = 1.0 if sign > 0 else 0.0
    return schedule, {"time": time, "v(d1p_q)": vdd * level}


def by_sign(tests, readings):
    found = {1: ([], []), -1: ([], [])}
    for (sign, _), (held, flipped) in zip(tests, readings):
        found[sign][0].append(held)
        found[sign][1].append(flipped)
    return found


def interleaved(scales):
    return [(sign, scale) for scale in scales for sign in (1, -1)]


def test_dynamic_trip_of_a_known_replay_in_both_orders():
    scales = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    tests = interleaved(scales)
    for trip_scale in ({1: 0.3, -1: 0.5}, {1: 0.5, -1: 0.3}):
        schedule, table = replay_q(tests, trip_scale)
        states = by_sign(tests, measure.dynamic_states(table, "d1p", 0.7, schedule))
        assert measure.flip_scale(scales, *states[1]) == pytest.approx(trip_scale[1])
        assert measure.flip_scale(scales, *states[-1]) == pytest.approx(trip_scale[-1])


def test_dynamic_trip_that_never_flips_is_none():
    scales = [0.0, 0.1, 0.2]
    tests = interleaved(scales)
    schedule, table = replay_q(tests, {1: 0.15, -1: 5.0})
    states = by_sign(tests, measure.dynamic_states(table, "d1p", 0.7, schedule))
    assert measure.flip_scale(scales, *states[1]) == pytest.approx(0.2)
    assert measure.flip_scale(scales, *states[-1]) is None


def test_dynamic_test_after_a_flipping_pulse_that_failed_is_not_held():
    tests = interleaved([0.0, 0.1, 0.2])
    schedule, table = replay_q(tests, {1: 0.15, -1: 0.15}, weak=(1,))
    states = by_sign(tests, measure.dynamic_states(table, "d1p", 0.7, schedule))
    assert states[-1][0] == [True, True, True]
    assert states[1][0] == [False, False, False]
    with pytest.raises(measure.MeasureError, match="wrong level"):
        measure.flip_scale([0.0, 0.1, 0.2], *states[1])


def test_dynamic_sweep_that_does_not_bracket_fails():
    scales = [0.2, 0.3, 0.4]
    tests = interleaved(scales)
    schedule, table = replay_q(tests, {1: 0.1, -1: 0.3})
    states = by_sign(tests, measure.dynamic_states(table, "d1p", 0.7, schedule))
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.flip_scale(scales, *states[1])
    assert measure.flip_scale(scales, *states[-1]) == pytest.approx(0.3)


@pytest.mark.parametrize("held, flipped, scales", [
    ([True, False, True], [False, False, True], [0.0, 0.1, 0.2]),
    ([True, True, True], [False, True, True], [0.0, 0.2, 0.1]),
    ([True, True], [False, True], [0.0, 0.1, 0.2]),
])
def test_dynamic_trip_fails_on_bad_readings(held, flipped, scales):
    with pytest.raises(measure.MeasureError):
        measure.flip_scale(scales, held, flipped)


def test_dynamic_states_fail_on_a_missing_or_short_table():
    tests = interleaved([0, 1, 2])
    schedule, table = replay_q(tests, {1: 1, -1: 1})
    with pytest.raises(measure.MeasureError):
        measure.dynamic_states(table, "d2n", 0.7, schedule)
    cut = {name: column[: column.size // 2] for name, column in table.items()}
    with pytest.raises(measure.MeasureError):
        measure.dynamic_states(cut, "d1p", 0.7, schedule)


def test_replayed_test_pulse_scales_with_its_scale():
    grid = np.arange(-125e-12, 625e-12, 1e-12)
    shape = 0.1 * np.exp(-((grid - 40e-12) / 10e-12) ** 2)
    pulses = {1: shape, -1: -0.8 * shape}
    tests = [(1, 0.5), (-1, 0.25)]
    time, wave = decks.replay_wave(grid, pulses, tests, 0.008)
    (set_up, flip_up, test_up, _), (set_down, flip_down, test_down, _) = decks.dynamic_schedule(tests)
    near = lambda edge: (time > edge) & (time < edge + 100e-12)  # noqa: E731
    assert np.max(wave[near(set_up)]) == pytest.approx(0.008 + 0.1, rel=1e-2)
    assert np.min(wave[near(flip_up)]) == pytest.approx(0.008 - 0.08, rel=1e-2)
    assert np.max(wave[near(test_up)]) == pytest.approx(0.008 + 0.05, rel=1e-2)
    assert np.min(wave[near(set_down)]) == pytest.approx(0.008 - 0.08, rel=1e-2)
    assert np.max(wave[near(flip_down)]) == pytest.approx(0.008 + 0.1, rel=1e-2)
    assert np.min(wave[near(test_down)]) == pytest.approx(0.008 - 0.02, rel=1e-2)
    sparse_t, sparse_v = decks.sparse_points(time, wave)
    assert np.max(np.abs(np.interp(time, sparse_t, sparse_v) - wave)) <= decks.PWL_TOLERANCE_V * 1.01
    assert sparse_t.size < time.size / 3


def test_dynamic_trip_replaces_the_dc_trip_in_the_miss_term():
    pulses = known_pulses(rise=60, fall=50)
    dynamic = {(1, 8): 40.0, (1, -8): 30.0, (-1, 8): 20.0, (-1, -8): None}
    found = eye.margins(pulses, trip_mv=20, neighbours=0, offset_mv=8, dynamic=dynamic)
    assert found["by_sign"][(1, 8)][0] == pytest.approx(60 - 40, abs=0.05)
    assert found["by_sign"][(1, -8)][0] == pytest.approx(60 - 30, abs=0.05)
    assert found["by_sign"][(-1, 8)][0] == pytest.approx(50 - 20, abs=0.05)
    assert found["by_sign"][(-1, -8)][0] == -np.inf
    assert found["miss"] == -np.inf
    dynamic[(-1, -8)] = 45.0
    assert eye.margins(pulses, trip_mv=20, neighbours=0, offset_mv=8, dynamic=dynamic)["miss"] == \
        pytest.approx(5.0, abs=0.05)


def fake_dynamic_runs(trip_scales):
    """Stand-in for the replay runs: a comparator that flips at a known scale per code, offset and sign."""
    def run(runner, paths, found, stage, plan):
        states = {}
        for (code, offset), scales in plan.items():
            states[(code, offset)] = {}
            for sign, sweep in scales.items():
                flipped = [scale >= trip_scales(code, offset, sign) for scale in sweep]
                states[(code, offset)][sign] = ([True] * len(flipped), flipped)
        return states
    return run


@pytest.mark.parametrize("peak_v", [0.1, 0.2])
def test_dynamic_trips_find_a_known_scale_and_follow_the_pulse(monkeypatch, peak_v):
    def trip_scale(code, offset, sign):
        return 0.5 + 0.1 * code + (0.05 if sign * offset < 0 else 0.0) if code < 3 else 9.0
    monkeypatch.setattr(bench, "run_dynamic", fake_dynamic_runs(trip_scale))
    grid = np.arange(-125e-12, 625e-12, 1e-12)
    shape = np.exp(-((grid - 40e-12) / 10e-12) ** 2)
    found = {"label": "corner", "inputs": {1: 2 * peak_v * shape, -1: -peak_v * shape}, "preamp": {"gain": 3.0},
             "responses": {1: {"out": 3 * peak_v * shape}, -1: {"out": -1.5 * peak_v * shape}}}
    trips = bench.dynamic_trips(None, {}, found)
    fine = (bench.DYNAMIC_COARSE[1] - bench.DYNAMIC_COARSE[0]) / bench.DYNAMIC_SPLIT ** bench.DYNAMIC_ROUNDS
    for code in range(3):
        for sign, size in ((1, 1.0), (-1, 0.5)):
            for threshold_offset in (8.0, 0.0, -8.0):
                # An input offset of -8 mV stands for a threshold offset of +8 mV, and a test that the
                # offset helps takes the trip without offset
                helped = sign * threshold_offset < 0
                expected = trip_scale(code, 0.0 if helped else -threshold_offset, sign) * size * peak_v * 1e3
                resolution = fine
                got = trips[code][(sign, threshold_offset)]
                assert expected - 1e-9 <= got <= expected + resolution * size * peak_v * 1e3 + 1e-9
    assert all(value is None for value in trips[3].values())


def test_code_in_use_at_the_bound_and_without_offset():
    pulses = known_pulses(rise=60, fall=60)
    dynamic = lambda trip: {(sign, offset): trip for sign in (1, -1) for offset in (8.0, -8.0, 0.0)}  # noqa: E731

    # Code 1 clears the bound best
    found = {"trips": [(10.0, 10.0), (20.0, 20.0)], "dynamic": [dynamic(30.0), dynamic(35.0)]}
    _, _, code = bench.code_margins(pulses, found)
    assert code == 1

    # No code clears the bound, so the die without offset decides: code 0 keeps 5 mV against a miss,
    # code 1 only 4 mV against a flip
    found = {"trips": [(6.0, 6.0), (4.0, 4.0)], "dynamic": [dynamic(55.0), dynamic(30.0)]}
    by_code, die, code = bench.code_margins(pulses, found)
    assert max(min(c["miss"], c["flip"]) for c in by_code) <= 0
    assert code == 0
    found["trips"].reverse()
    found["dynamic"].reverse()
    assert bench.code_margins(pulses, found)[2] == 1


def test_dynamic_sweep_above_a_known_hold_may_flip_at_once():
    assert measure.flip_scale([0.3, 0.4], [True, True], [True, True], below=0.2) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        measure.flip_scale([0.3, 0.4], [True, True], [True, True], below=0.35)


def test_narrowed_bracket_in_both_orders():
    assert bench.narrowed([0.1, 0.2, 0.3], 0.2, (0.0, 0.4)) == (0.1, 0.2)
    assert bench.narrowed([0.1, 0.2, 0.3], 0.1, (0.0, 0.4)) == (0.0, 0.1)
    assert bench.narrowed([0.1, 0.2, 0.3], None, (0.0, 0.4)) == (0.3, 0.4)


def test_dynamic_trips_refine_only_the_codes_asked(monkeypatch):
    monkeypatch.setattr(bench, "run_dynamic", fake_dynamic_runs(lambda code, offset, sign: 0.5))
    grid = np.arange(-125e-12, 625e-12, 1e-12)
    shape = np.exp(-((grid - 40e-12) / 10e-12) ** 2)
    found = {"label": "corner", "inputs": {1: shape, -1: -shape}, "preamp": {"gain": 1.0},
             "responses": {1: {"out": 0.1 * shape}, -1: {"out": -0.1 * shape}}}
    trips = bench.dynamic_trips(None, {}, found, refine=[2])
    coarse_upper = min(scale for scale in bench.DYNAMIC_COARSE if scale >= 0.5)
    assert trips[0][(1, 8.0)] == pytest.approx(coarse_upper * 100)
    assert 50 <= trips[2][(1, 8.0)] <= 50 + 100 * 0.4 / bench.DYNAMIC_SPLIT ** 2 + 1e-9


def hot_model(data_path_ps):
    table = [float(k) for k in range(128)]
    return {"ui_ps": UI, "sampler": {"instant_ps": 0.0, "aperture_ps": 0.0}, "spread_ps": [-5.0, 5.0],
            "sigma_ps": 1.5, "amplitude_ber_by_code": [1e-3, 1e-20, 1e-20, 1e-20], "strobe_path_ps": 100.0,
            "data_path_ps": data_path_ps, "strobe_delay_ps": table, "deskew_ps": table}


def test_hot_rate_at_the_cold_register_and_codes():
    # Strobe 100 + 0 less data 37.5 + 0 puts the sample mid-UI, where only the amplitude term is left
    model = hot_model(37.5)
    codes = {"hys": 0, "deskew": [0] * 8, "strobe_delay": 0}
    assert bench.hot_rate(model, codes) == pytest.approx(1e-3, rel=0.05)
    codes["hys"] = 1
    assert bench.hot_rate(model, codes) < 1e-15

    # A bit whose deskew puts its sample 6.5 ps after the mean transition, 1.5 ps past the spread,
    # sets the worst, in either place
    for deskew in ([0] * 7 + [56], [56] + [0] * 7):
        rate = bench.hot_rate(model, dict(codes, deskew=deskew))
        assert rate == pytest.approx(0.5 * eye.q_function(1.0), rel=0.1)


def test_condition_that_keeps_a_register_uses_its_code():
    pulses = known_pulses(rise=60, fall=60)
    dynamic = {(sign, offset): 30.0 for sign in (1, -1) for offset in (8.0, -8.0, 0.0)}
    found = {"trips": [(10.0, 10.0), (20.0, 20.0)], "dynamic": [dict(dynamic), dict(dynamic)], "register": 0}
    assert bench.code_margins(pulses, found)[2] == 0
    found["register"] = None
    assert bench.code_margins(pulses, found)[2] == 1


def test_dynamic_trips_of_codes_not_asked_are_none(monkeypatch):
    monkeypatch.setattr(bench, "run_dynamic", fake_dynamic_runs(lambda code, offset, sign: 0.5))
    shape = np.exp(-((np.arange(-125e-12, 625e-12, 1e-12) - 40e-12) / 10e-12) ** 2)
    found = {"label": "hot", "inputs": {1: shape, -1: -shape}, "preamp": {"gain": 1.0},
             "responses": {1: {"out": 0.1 * shape}, -1: {"out": -0.1 * shape}}}
    trips = bench.dynamic_trips(None, {}, found, refine=[3], codes=[3])
    assert all(value is None for code in range(3) for value in trips[code].values())
    assert all(50 <= value <= 53 for value in trips[3].values())


# Runs after a collapsed time step

COLLAPSING = "* Gurd model test deck\n.options method=trap reltol=0.001\n.control\ntran 1p 1.9800e-08 0 2p\n.endc\n.end\n"


def test_collapse_under_gear_runs_again_with_trap():
    print("a gear deck falls back to trap, its cap kept")
    deck, change = bench.fallback(COLLAPSING.replace("method=trap", "method=gear"))
    assert change == "with trap"
    assert "method=trap" in deck and "tran 1p 1.9800e-08 0 2p\n" in deck


@pytest.mark.parametrize("cap, halved", [("2p", "1p"), ("5p", "2.5p"), ("3p", "1.5p")])
def test_collapse_under_trap_halves_the_cap(cap, halved):
    print(f"a trap deck capped at {cap} runs again at {halved}")
    deck, change = bench.fallback(COLLAPSING.replace("0 2p", f"0 {cap}"))
    assert change == f"with the step capped at {halved[:-1]} ps"
    assert f"tran 1p 1.9800e-08 0 {halved}\n" in deck
    assert deck.splitlines()[0] == "* Gurd model test deck"


def test_collapse_halves_the_cap_once_only():
    print("a deck whose cap was halved already has no further fallback")
    deck, _ = bench.fallback(COLLAPSING)
    assert bench.fallback(deck) == (None, None)


def test_collapse_without_a_capped_transient_has_no_fallback():
    print("a deck without a capped tran line has no fallback")
    assert bench.fallback(COLLAPSING.replace("tran 1p 1.9800e-08 0 2p", "tran 1p 1.9800e-08")) == (None, None)


# Front-end figures at the preamp input

PATHS = {"header": "header.spice", "netlist": "cells.spice", "channel": "channel.sp"}
FRONT_FIGURES = {"ring_share_input", "pulse_asymmetry_pct", "neighbour_share_pct", "bridge_overshoot_pct",
                 "preamp_gain_110mv", "preamp_linearity"}


def bridge_reference(deck, chain):
    line = next(line for line in deck.splitlines() if line.startswith(f"Iref_{chain}hb "))
    return line.split()[-1]


def test_crosstalk_bridges_share_the_reference_of_front_chain_a():
    print("the neighbour's share is taken over chain a's pulse, so both decks must bias the bridge alike")
    front, _, _ = decks.front_deck(PATHS, 0.7, "front.txt")
    crosstalk, _, _ = decks.crosstalk_deck(PATHS, 0.7, "crosstalk.txt")
    assert bridge_reference(front, "a") == "20u"
    assert bridge_reference(crosstalk, "g") == bridge_reference(front, "a")
    assert bridge_reference(crosstalk, "v") == bridge_reference(front, "a")


def trim_pins(deck, prefix):
    line = next(line for line in deck.splitlines() if line.startswith(f"X{prefix}dac "))
    return line.split()[1:-7]


def test_linear_deck_sweeps_both_inputs_and_writes_what_is_measured():
    print("one receiver swept to -110 and +110 mV, with the mid trim code and the comparator as load")
    deck = decks.preamp_linear_deck(PATHS, "linear.txt")
    lines = deck.splitlines()
    assert "dc Vlin -0.11 0.11 0.22" in lines
    assert "let vin = v(lin_inp) - v(lin_inn)" in lines and "let vout = v(lin_op) - v(lin_on)" in lines
    assert "wrdata linear.txt vin vout" in lines
    assert any(line.startswith("Xlinhy lin_op lin_on ") for line in lines)
    assert trim_pins(deck, "lin") == trim_pins(decks.preamp_ac_deck(PATHS, "ac.txt"), "pa")


def front_found(**changes):
    found = {"label": "corner", "vdd": 0.7, "preamp": {"gain": 3.0}, "front_table": reversal_table(),
             "crosstalk_table": neighbour_table(),
             "linear_table": measure.read_table(ROOT / "tests" / "cases" / "measure" / "preamp_linear.txt")}
    found.update(changes)
    return found


def test_front_figures_of_known_runs():
    figures, problems = bench.front_figures(front_found())
    assert problems == []
    assert set(figures) == FRONT_FIGURES
    assert figures["ring_share_input"] == pytest.approx(0.15, abs=1e-4)
    assert figures["pulse_asymmetry_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["neighbour_share_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["bridge_overshoot_pct"] == pytest.approx(expected_overshoot_pct(0.30), abs=0.05)
    assert figures["preamp_gain_110mv"] == pytest.approx(2.42363, abs=1e-4)
    assert figures["preamp_linearity"] == pytest.approx(0.80788, abs=1e-4)


@pytest.mark.parametrize("broken, lost", [
    ({"crosstalk_table": {}}, {"neighbour_share_pct"}),
    ({"front_table": {key: value for key, value in reversal_table().items() if key != "v(a_rxn)"}},
     {"ring_share_input", "pulse_asymmetry_pct", "neighbour_share_pct"}),
    ({"front_table": {key: value for key, value in reversal_table().items() if key != "i(vansense)"}},
     {"bridge_overshoot_pct"}),
    ({"linear_table": {"vin": np.array([-0.11, 0.11])}}, {"preamp_gain_110mv", "preamp_linearity"}),
])
def test_front_figure_that_cannot_be_measured_is_left_out_with_its_reason(broken, lost):
    print(f"lost: {sorted(lost)}")
    figures, problems = bench.front_figures(front_found(**broken))
    assert set(figures) == FRONT_FIGURES - lost
    assert problems and all(any(name in problem for problem in problems) for name in lost)


def fake_model_bench(monkeypatch, unmeasured):
    result = {"ring_share": 0.07, "ring_share_input": 0.05, "models": {}, "unmeasured": unmeasured}
    monkeypatch.setattr(readpath.bl, "setup", lambda stage: {"header": "h", "netlist": "n", "workdir": "w",
                                                             "corner": "tt"})
    monkeypatch.setattr(readpath.model_bench, "model_stage", lambda *args, **kwargs: ("w", result, None, None, {}))


@pytest.mark.parametrize("trains", [True, False])
def test_model_bench_fails_after_its_figures_when_one_is_not_measured(monkeypatch, capsys, trains):
    print(f"training {'passes' if trains else 'fails'}; the figures come first, then the error")
    fake_model_bench(monkeypatch, ["neighbour_share_pct: crosstalk: no column v(x_rxp)"])

    def train(*state):
        if not trains:
            raise bench.TrainingFailed("no wake")
        return {"codes": {"hys": 1}, "wake_clocks": 20.0}

    monkeypatch.setattr(readpath.model_bench, "train_stage", train)
    assert readpath.main(["readpath.py"]) == 1
    out = capsys.readouterr()
    assert "ring_share = 0.07" in out.out and f"trained = {int(trains)}" in out.out
    assert "error: not measured: neighbour_share_pct: crosstalk: no column v(x_rxp)" in out.err


def test_model_bench_passes_with_every_figure_measured(monkeypatch, capsys):
    fake_model_bench(monkeypatch, [])
    monkeypatch.setattr(readpath.model_bench, "train_stage",
                        lambda *state: {"codes": {"hys": 1}, "wake_clocks": 20.0})
    assert readpath.main(["readpath.py"]) == 0
    assert "not measured" not in capsys.readouterr().err
