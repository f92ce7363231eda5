"""Model prediction and transition spread"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
import readpath  # noqa: E402
from model.predict import predict  # noqa: E402

UI = 125.0
HYSTERESIS = 22.5
CODES = {"deskew": [0] * 8, "strobe_delay": 0}

# A rise alone (60 mV), a fall alone (50 mV), a rise after a fall (65 mV) and a fall after a rise (56 mV).
# The order puts the largest rise where a fall would take its peak if peaks were paired with the wrong edges.
BITS = [0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0]


def triangle(peak, ring, width=30.0, centre=40.0):
    """A pulse of known peak with a lobe of the other sign one UI later, on the model's grid."""
    time = np.arange(-125.0, 625.0, 1.0)
    wanted = peak * np.clip(1 - np.abs(time - centre) / width, 0, None)
    return wanted - ring * np.clip(1 - np.abs(time - centre - UI) / width, 0, None)


def model(overdrive_ps_mv, rise_ps=60.0, fall_ps=65.0, gain=3.0):
    """Parameters with rising pulses of 60 mV and falling of 50 mV, whose lobes add 6 and 5 mV one UI later."""
    return {
        "ui_ps": UI, "trip_mv": [14.5, HYSTERESIS, 31.5, 40.4], "hys_code": 1,
        "deskew_ps": [2.0 * k for k in range(128)], "strobe_delay_ps": [2.0 * k for k in range(128)],
        "data_path_ps": 244.0, "strobe_path_ps": 252.0, "input_peak_ps": 40.0,
        "pulse": {"step_ps": 1.0, "start_ps": -125.0, "rise_mv": list(triangle(60.0, 6.0)),
                  "fall_mv": list(-triangle(50.0, 5.0)), "neighbour_mv": list(triangle(0.0, 0.0))},
        "preamp_gain": gain,
        "receiver_delay": {"rise_ps": rise_ps, "fall_ps": fall_ps, "overdrive_ps_mv": overdrive_ps_mv},
        "digital_ps": {"data_rise": 200.0, "data_fall": 200.0},
    }


def comparator_delays(overdrive_ps_mv):
    """Delays of the four kinds of edge, rise and fall base plus the overdrive term at each peak."""
    return [60.0 + overdrive_ps_mv / (60.0 - HYSTERESIS), 60.0 + overdrive_ps_mv / (65.0 - HYSTERESIS),
            65.0 + overdrive_ps_mv / (50.0 - HYSTERESIS), 65.0 + overdrive_ps_mv / (56.0 - HYSTERESIS)]


# Overdrive delay

@pytest.mark.parametrize("overdrive_ps_mv", [0.0, 150.0, 300.0])
def test_width_follows_the_overdrive_delay(overdrive_ps_mv):
    # At 300 ps mV the delays are 68.0, 67.06, 75.91 and 73.96 ps, a spread of 8.85 ps. Doubled it
    # would be 12.70 ps, negated 4.05 ps and dropped 5.0 ps.
    delays = comparator_delays(overdrive_ps_mv)
    spread = max(delays) - min(delays)
    result = predict(model(overdrive_ps_mv), BITS, start=1)
    print(f"overdrive {overdrive_ps_mv:g} ps mV: spread {spread:.3f} ps, width {result['eye_width_ui']:.5f} UI")
    assert result["eye_width_ui"] == pytest.approx(1 - spread / UI, abs=0.05 / UI)


def test_overdrive_delay_moves_setup_and_hold():
    # Strobe at the sampler 252 + 40 ps after launch, data at 200 ps plus the comparator delay
    delays = comparator_delays(300.0)
    result = predict(model(300.0), BITS, start=1, deskew_code=0, strobe_code=0)
    assert result["setup_ps"] == pytest.approx(252 + 40 - 200 - max(delays), abs=0.05)
    assert result["hold_ps"] == pytest.approx(UI - (252 + 40 - 200 - min(delays)), abs=0.05)
    later = predict(model(300.0), BITS, start=1, deskew_code=0, strobe_code=5)
    assert later["setup_ps"] == pytest.approx(result["setup_ps"] + 10, abs=0.05)


def test_height_scales_with_the_gain():
    # The smallest rise of 60 mV less the 5 mV lobe after a lone fall, the smallest fall of 50 mV less
    # the 6 mV lobe after a lone rise
    for gain in (3.0, 6.0):
        result = predict(model(300.0, gain=gain), BITS, start=1)
        assert result["eye_height_mv"] == pytest.approx(gain * min(60 - 5, 50 - 6), abs=0.05)


# Transition spread beside the lane's

def test_compare_gives_the_model_transition_spread():
    delays = comparator_delays(300.0)
    sequences = [{"bits": BITS, "neighbours": [], "start": 1}]
    got = readpath.compare(model(300.0), CODES, sequences, {"eye_height_mv": 130.0, "eye_width_ui": 0.9})
    assert got["model_transition_spread_ps"] == pytest.approx(max(delays) - min(delays), abs=0.05)
    assert got["predicted_eye_width_ui"] == pytest.approx(1 - got["model_transition_spread_ps"] / UI)


@pytest.mark.parametrize("order", [[0.9, 0.7], [0.7, 0.9]])
def test_compare_takes_the_wider_spread(monkeypatch, order):
    widths = iter(order)

    def fixed(params, bits, neighbours, deskew_code, strobe_code, start=0):
        return {"eye_height_mv": 150.0, "eye_width_ui": next(widths), "setup_ps": 40.0, "hold_ps": 40.0}
    monkeypatch.setattr(readpath, "predict", fixed)
    sequences = [{"bits": BITS, "neighbours": [], "start": 1}] * 2
    got = readpath.compare({}, CODES, sequences, {"eye_height_mv": 150.0, "eye_width_ui": 0.8})
    assert got["model_transition_spread_ps"] == pytest.approx(0.3 * UI)


@pytest.mark.parametrize("widths", [(0.9, 0.7), (0.7, 0.9)])
def test_lane_spread_is_that_of_the_narrower_eye(widths):
    parts = []
    for width in widths:
        parts.append({"errors": 0, "bits": 127, "pulse_mv": 70.0, "eye_height_mv": 50.0, "eye_height_pos_mv": 51.0,
                      "eye_height_neg_mv": 49.0, "eye_width_ui": width, "transition_spread_ps": UI * (1 - width),
                      "setup_ps": 40.0, "hold_ps": 45.0, "centring_ui": 0.01, "centre_offset_ps": 1.0,
                      "energy_pj": 1.0, "energy_tx_pj": 0.5, "energy_rx_pj": 0.25, "energy_strobe_pj": 0.25,
                      "energy_bits": 100, "tail_data_ma": 5.0, "tail_strobe_ma": 5.1, "tail_neighbour1_ma": 5.2,
                      "tail_neighbour2_ma": 5.3})
    assert lane.combine(parts)["transition_spread_ps"] == pytest.approx(0.3 * UI)


def test_lane_measures_the_transition_spread(tmp_path):
    # Rising data edges at the sampler input come 6 ps late. The known lane has 1 ps of its own spread,
    # where its 8-sample edges put the rising crossing one sample after the falling one.
    from test_lane import SERIALIZER_LATENCY, lane_waveforms

    plan = lane.lane_plans(0.7, SERIALIZER_LATENCY)[0]
    path = tmp_path / "lane.txt"
    lane_waveforms(plan, path)
    base = lane.measure(plan, path, 0.7)
    header = path.read_text().splitlines()[0]
    data = np.loadtxt(path, skiprows=1)
    column = 1 + lane.PROBES.index("v(dsin)")
    t, dsin = data[:, 0], data[:, column]
    data[:, column] = np.minimum(dsin, np.interp(t - 6e-12, t, dsin))
    np.savetxt(path, data, header=header, comments="", fmt="%.6e")
    late = lane.measure(plan, path, 0.7)
    print(f"transition spread {base['transition_spread_ps']:.2f} ps, "
          f"with rising edges 6 ps late {late['transition_spread_ps']:.2f} ps")
    assert base["transition_spread_ps"] == pytest.approx(1.0, abs=0.3)
    assert late["transition_spread_ps"] - base["transition_spread_ps"] == pytest.approx(6.0, abs=0.3)
    assert late["transition_spread_ps"] == pytest.approx(UI * (1 - late["eye_width_ui"]), abs=1e-9)
