"""Lane bench helpers"""

import numpy as np
import pytest

import lane

PS = 1e-12
VDD = 0.7
STEP = 200 * PS


def square(t, period, t_rise, vdd=VDD, edge=4 * PS):
    """A clock that rises at t_rise + k*period and falls half a period later."""
    phase = np.mod(t - t_rise, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def test_crossings_direction():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    v = square(t, 250 * PS, 100 * PS)
    rising = lane.crossings(t, v, VDD / 2, +1)
    falling = lane.crossings(t, v, VDD / 2, -1)
    np.testing.assert_allclose(rising, [102e-12, 352e-12, 602e-12, 852e-12], atol=0.01 * PS)
    np.testing.assert_allclose(falling, [227e-12, 477e-12, 727e-12, 977e-12], atol=0.01 * PS)


def trim_waveform(schedule, n_up, up_code, down_code):
    """q rises in the up segment at up_code and falls in the down segment at down_code."""
    t = np.arange(0, lane.TRIM_SETTLE + len(schedule) * STEP, 1 * PS)
    q = np.zeros_like(t)
    high = False
    judged = 0
    for k, (code, judge) in enumerate(schedule):
        if judge:
            judged += 1
            if judged <= n_up and code == up_code:
                high = True
            if judged > n_up and code == down_code:
                high = False
        start = lane.TRIM_SETTLE + (k - 1) * STEP + 0.3 * STEP
        q[t >= max(start, 0)] = VDD if high else 0.0
    return t, q


@pytest.mark.parametrize("up_code, down_code", [(77, 51), (51, 40)])
def test_trip_codes_fine(up_code, down_code):
    schedule, n_up = lane.fine_schedule(up_code + 3, down_code - 3)
    t, q = trim_waveform(schedule, n_up, up_code, down_code)
    assert lane.trip_codes(t, q, schedule, n_up, STEP, VDD / 2) == (up_code, down_code)


def test_trip_codes_after_early_coarse_trip():
    # A code step of 8 can trip the comparator before its static trip
    schedule, n_up = lane.fine_schedule(72, 47)
    t, q = trim_waveform(schedule, n_up, 75, 43)
    assert lane.trip_codes(t, q, schedule, n_up, STEP, VDD / 2) == (75, 43)


def test_trip_codes_coarse():
    schedule, n_up = lane.coarse_schedule()
    t, q = trim_waveform(schedule, n_up, 80, 47)
    assert lane.trip_codes(t, q, schedule, n_up, STEP, VDD / 2) == (80, 47)


def test_trip_codes_bad_bracket():
    schedule, n_up = lane.fine_schedule(70, 50)
    t, q = trim_waveform(schedule, n_up, 58, 50)
    with pytest.raises(lane.LaneError, match="already high at code 58"):
        lane.trip_codes(t, q, schedule, n_up, STEP, VDD / 2)
    t, q = trim_waveform(schedule, n_up, 70, 62)
    with pytest.raises(lane.LaneError, match="already past the trip"):
        lane.trip_codes(t, q, schedule, n_up, STEP, VDD / 2)


def test_trip_codes_refuses():
    schedule, n_up = lane.coarse_schedule()
    t = np.arange(0, lane.TRIM_SETTLE + len(schedule) * STEP, 1 * PS)
    with pytest.raises(lane.LaneError, match="never tripped high"):
        lane.trip_codes(t, np.zeros_like(t), schedule, n_up, STEP, VDD / 2)
    with pytest.raises(lane.LaneError, match="already high"):
        lane.trip_codes(t, np.full_like(t, VDD), schedule, n_up, STEP, VDD / 2)


def test_serial_from_demux_order():
    # ck2 rises at k*500 ps; q1 of each demux is read on ck2 rising, q0 on ck2 falling
    t = np.arange(0, 6000 * PS, 0.5 * PS)
    ck2 = square(t, 500 * PS, 0.0)
    bits = np.array(lane.lanemeas.prbs7(64, seed=0x29))
    sample_time = {"v(r1)": 0.0, "v(f1)": 125 * PS, "v(r0)": 250 * PS, "v(f0)": 375 * PS}
    read_delay = {"v(r0)": 2 * lane.TCK, "v(r1)": 2 * lane.TCK, "v(f0)": 1.5 * lane.TCK, "v(f1)": 1.5 * lane.TCK}
    cols = {"v(ck2r)": ck2}
    for node, offset in sample_time.items():
        wave = np.zeros_like(t)
        for k in range(len(bits) // 4):
            sampled = offset + k * 500 * PS
            read = sampled + read_delay[node]
            # Hold each bit for the 500 ps before its read edge
            wave[(t > read - 400 * PS) & (t <= read + 50 * PS)] = VDD * bits[4 * k + list(sample_time).index(node)]
        cols[node] = wave
    received, times = lane.serial_from_demux(t, cols, VDD, 600 * PS, 5600 * PS)
    assert np.all(np.diff(times) > 0)
    first = int(round(times[0] / (125 * PS)))
    np.testing.assert_array_equal(received, bits[first:first + len(received)])


@pytest.mark.parametrize("centre_ps, expected", [(10.0, 59), (-40.0, 84), (40.0, 44), (-10.0, 69)])
def test_pick_code(centre_ps, expected):
    deskew = 20.0 + 2.0 * np.arange(128)
    assert lane.pick_code(deskew, centre_ps, 64) == expected


def test_pick_code_refuses():
    flat = np.full(128, 50.0)
    with pytest.raises(lane.LaneError):
        lane.pick_code(flat, 60.0, 64)
