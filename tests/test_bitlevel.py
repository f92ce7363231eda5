"""Bit-level model and training entry"""

import copy
import json
import math
from pathlib import Path

import pytest

from model import bitlevel, train
from codes import deskew_pins, trim_pins

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "model" / "params_nominal.json"


@pytest.fixture
def params():
    return bitlevel.load_params(NOMINAL)


# Trip codes

@pytest.mark.parametrize("offset, sign, trip, rising, falling, code", [
    (10.0, 1, 22.0, 71, 47, 59),
    (-10.0, 1, 22.0, 81, 57, 69),
    (10.0, -1, 22.0, 81, 57, 69),
    (-10.0, -1, 22.0, 71, 47, 59),
    (10.0, 1, 11.0, 65, 53, 59),
    (0.0, 1, 22.0, 76, 52, 64),
])
def test_trip_codes(offset, sign, trip, rising, falling, code):
    assert bitlevel.trip_codes(offset, 2.0, sign, trip) == (rising, falling, code, False)


def test_midpoint_rounds_up():
    # Trips at 75 and 52 put the midpoint at 63.5
    assert bitlevel.trip_codes(1.0, 2.0, 1, 22.0)[:3] == (75, 52, 64)


@pytest.mark.parametrize("offset, code", [(150.0, 0), (-150.0, 127)])
def test_trip_out_of_range(offset, code):
    rising, falling, end, flagged = bitlevel.trip_codes(offset, 2.0, 1, 11.0)
    assert flagged and end == code and falling is None


def test_comparator_holds_between_trips():
    comparator = bitlevel.Comparator()
    assert [comparator.update(value, 10.0) for value in (5.0, 11.0, 5.0, -5.0, -11.0, 5.0)] == [0, 1, 1, 1, 0, 0]


def test_trim_input(params):
    assert bitlevel.trim_input_mv(params, 3, 70) == pytest.approx(12.0 + 6 * 2.0)
    assert bitlevel.trim_input_mv(params, 7, 60) == pytest.approx(-18.8 - 4 * 2.0)


# Sampling phase

def test_phase_unequal_paths(params):
    params = dict(params, strobe_path_ps=140.0, data_path_ps=95.0)
    assert bitlevel.sampling_phase(params, 10, 31) == (pytest.approx(87.0), 0)
    assert bitlevel.sampling_phase(params, 67, 31) == (pytest.approx(140 + 62 - 95 - 134 + 125), -1)
    phase, shift = bitlevel.sampling_phase(params, 100, 31)
    assert (phase, shift) == (pytest.approx(140 + 62 - 95 - 200 + 125), -1)


def test_phase_skew_moves_whole_bits(params):
    plain = bitlevel.sampling_phase(params, 20, 31)
    skewed = bitlevel.sampling_phase(params, 20, 31, skew_ps=2 * params["ui_ps"])
    assert skewed[0] == pytest.approx(plain[0]) and skewed[1] == plain[1] - 2


def test_phase_uses_the_strobe_table(params):
    params = dict(params, strobe_delay_ps=[3.0 * code for code in range(128)])
    assert bitlevel.sampling_offset_ps(params, 0, 20) - bitlevel.sampling_offset_ps(params, 0, 10) == pytest.approx(30.0)
    assert bitlevel.sampling_offset_ps(params, 20, 0) - bitlevel.sampling_offset_ps(params, 10, 0) == pytest.approx(-20.0)


# Error rate

def test_error_rate_on_the_grid(params):
    for phase, rate in zip(params["phase_ps"], params["ber"]):
        assert bitlevel.error_rate(params, phase) == pytest.approx(rate, rel=1e-9)


def test_error_rate_between_points():
    params = {"ui_ps": 100.0, "phase_ps": [0.0, 50.0], "ber": [1e-3, 1e-5]}
    assert bitlevel.error_rate(params, 25.0) == pytest.approx(1e-4, rel=1e-9)
    assert bitlevel.error_rate(params, 75.0) == pytest.approx(1e-4, rel=1e-9)
    assert bitlevel.error_rate(params, 110.0) == pytest.approx(10 ** -3.4, rel=1e-9)


def test_rate_threshold():
    assert bitlevel.rate_threshold(0.0) == 0
    assert bitlevel.rate_threshold(0.5) == 2 ** 31
    assert bitlevel.rate_threshold(1.0) == 2 ** 32 - 1


# Register pins

def test_deskew_pins_round_trip():
    for code in range(128):
        pins = deskew_pins(code)
        thermometer = sum(bit << (6 - k) for k, bit in enumerate(pins[:7]))
        binary = sum(bit << (3 - k) for k, bit in enumerate(pins[7:11]))
        assert bitlevel.deskew_code_from_pins(thermometer, binary) == code


def test_trim_pins_round_trip():
    for code in range(128):
        pins = trim_pins(code)
        negative = sum(bit << (5 - k) for k, bit in enumerate(pins[:6]))
        positive = sum(bit << (5 - k) for k, bit in enumerate(pins[6:12]))
        assert bitlevel.trim_code_from_pins(negative, positive, pins[12]) == code


def test_pins_that_no_code_gives():
    with pytest.raises(ValueError):
        bitlevel.deskew_code_from_pins(0b0000101, 0)
    with pytest.raises(ValueError):
        bitlevel.trim_code_from_pins(1, 0, 1)


# Parameter files

def test_nominal_file_loads(params):
    assert len(params["offset_mv"]) == 9 and params["trip_mv"][params["hys_code"]] == 22.0


@pytest.mark.parametrize("name", ["params_truncated.json", "params_eight_offsets.json", "missing.json"])
def test_bad_file_fails(name):
    with pytest.raises(bitlevel.ParamsError):
        bitlevel.load_params(CASES / "logic" / name)


@pytest.mark.parametrize("key, value", [
    ("ber", None), ("trim_sign", 0), ("hys_code", 4), ("ui_ps", "125"), ("settle_ns", math.nan),
    ("phase_ps", "reversed"), ("ber", "above one"), ("deskew_ps", "short"), ("serializer_latency_ps", None),
    ("serializer_latency_ps", 0.0), ("serializer_latency_ps", "417"),
])
def test_bad_field_fails(params, key, value):
    raw = json.loads(NOMINAL.read_text())
    broken = copy.deepcopy(raw)
    if value == "reversed":
        broken[key] = list(reversed(raw[key]))
    elif value == "above one":
        broken[key][3] = 1.5
    elif value == "short":
        broken[key] = raw[key][:-1]
    elif value is None:
        del broken[key]
    else:
        broken[key] = value
    with pytest.raises(bitlevel.ParamsError):
        bitlevel.check_params(broken)


# Training entry

def test_training_entry(tmp_path, params):
    out = tmp_path / "codes.json"
    assert train.main([str(NOMINAL), "--out", str(out)]) == 0
    codes = json.loads(out.read_text())
    trip = params["trip_mv"][params["hys_code"]]
    for receiver in range(9):
        expected = bitlevel.trip_codes(params["offset_mv"][receiver], params["trim_step_mv"],
                                       params["trim_sign"], trip)[2]
        assert codes["trim"][receiver] == expected
    assert not any(codes["trim_flags"])
    for code in codes["deskew"]:
        phase, _ = bitlevel.sampling_phase(params, code, codes["strobe_delay"])
        assert bitlevel.error_rate(params, phase) <= 1e-12
    assert codes["hys"] == params["hys_code"] and codes["strobe_delay"] == 31
    assert 0 < codes["training_us"] <= 20 and 0 < codes["wake_clocks"] <= 64
    assert 16 <= codes["gate_open_ui"] <= 64 and codes["wake_clocks_hot"] is None


def test_training_entry_refuses_a_bad_file(tmp_path):
    out = tmp_path / "codes.json"
    assert train.main([str(CASES / "logic" / "params_truncated.json"), "--out", str(out)]) == 1
    assert not out.exists()
