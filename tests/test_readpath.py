"""Read path bench: model against transistors"""

import pytest

import benchlib
import readpath

CODES = {"deskew": [60, 61, 62, 63, 64, 65, 66, 67], "strobe_delay": 31}
LANE = {"eye_height_mv": 200.0, "eye_width_ui": 0.8}


def fake_predict(values):
    """A predict that returns the given figures, one set a call."""
    calls = iter(values)

    def predict(params, bits, neighbours, deskew_code, strobe_code, start=0):
        assert (deskew_code, strobe_code) == (60, 31)
        height, width = next(calls)
        return {"eye_height_mv": height, "eye_width_ui": width, "setup_ps": 50.0 * width, "hold_ps": 40.0}
    return predict


def test_error_pct_against_the_transistors():
    assert readpath.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert readpath.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert readpath.error_pct(50.0, 100.0) == pytest.approx(50.0)


def test_error_pct_refuses_no_transistor_eye():
    with pytest.raises(benchlib.BenchError):
        readpath.error_pct(0.5, 0.0)


@pytest.mark.parametrize("order", [[(220.0, 0.9), (180.0, 0.6)], [(180.0, 0.6), (220.0, 0.9)]])
def test_compare_takes_the_worse_sequence(monkeypatch, order):
    monkeypatch.setattr(readpath, "predict", fake_predict(order))
    sequences = [{"bits": [0, 1] * 8, "neighbours": [], "start": 4}] * 2
    got = readpath.compare({}, CODES, sequences, LANE)
    assert got["predicted_eye_height_mv"] == 180.0 and got["predicted_eye_width_ui"] == 0.6
    assert got["height_error_pct"] == pytest.approx(10.0)
    assert got["width_error_pct"] == pytest.approx(25.0)


def test_code_figures_flatten_lists():
    flat = readpath.code_figures({"trim": [64, 63], "hys": 3, "trim_flags": [False, True], "gate_open_ui": 38.3,
                                  "wake_clocks_hot": None})
    assert flat == {"code_trim_0": 64, "code_trim_1": 63, "code_hys": 3, "code_trim_flags_0": 0,
                    "code_trim_flags_1": 1, "code_gate_open_ui": 38.3}


def test_unknown_stage_refused(capsys):
    assert readpath.main(["readpath.py", "eye"]) == 2
    assert "unknown stage" in capsys.readouterr().err
