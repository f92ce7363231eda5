"""Bit-level model of the receivers and the sampling clock"""

import json
import math
from pathlib import Path

RECEIVERS = 9
DATA_LANES = 8
CODES = 128
RATE_FLOOR = 1e-30

SCALARS = ("ui_ps", "settle_ns", "trim_step_mv", "data_path_ps", "strobe_path_ps", "strobe_latency_ps",
           "serializer_latency_ps")


class ParamsError(ValueError):
    """A parameter file that the model cannot use."""


def _number(params, key):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{key} is {value!r}, not a finite number")
    return float(value)


def _numbers(params, key, length=None):
    values = params.get(key)
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{key} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParamsError(f"{key} holds {len(values)} values, not {length}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{key} holds {value!r}, not a finite number")
    return [float(v) for v in values]


def check_params(params):
    """Return the parameters with every field checked, or raise ParamsError."""
    if not isinstance(params, dict):
        raise ParamsError("the parameter file does not hold an object")
    out = dict(params)
    for key in SCALARS:
        out[key] = _number(params, key)
    if out["ui_ps"] <= 0 or out["trim_step_mv"] <= 0 or out["settle_ns"] < 0:
        raise ParamsError("ui_ps and trim_step_mv must be positive and settle_ns not negative")
    if out["serializer_latency_ps"] <= 0:
        raise ParamsError("serializer_latency_ps must be positive")
    if params.get("trim_sign") not in (1, -1):
        raise ParamsError(f"trim_sign is {params.get('trim_sign')!r}, not +1 or -1")
    if params.get("hys_code") not in (0, 1, 2, 3):
        raise ParamsError(f"hys_code is {params.get('hys_code')!r}, not 0 to 3")
    out["offset_mv"] = _numbers(params, "offset_mv", RECEIVERS)
    out["trip_mv"] = _numbers(params, "trip_mv", 4)
    if "trip_fall_mv" in params:
        out["trip_fall_mv"] = _numbers(params, "trip_fall_mv", 4)
    if any(trip < 0 for trip in out["trip_mv"] + out.get("trip_fall_mv", [])):
        raise ParamsError("a hysteresis trip is negative")
    out["deskew_ps"] = _numbers(params, "deskew_ps", CODES)
    out["strobe_delay_ps"] = _numbers(params, "strobe_delay_ps", CODES)
    out["phase_ps"] = _numbers(params, "phase_ps")
    out["ber"] = _numbers(params, "ber", len(out["phase_ps"]))
    phases = out["phase_ps"]
    if any(b <= a for a, b in zip(phases, phases[1:])) or phases[0] < 0 or phases[-1] >= out["ui_ps"]:
        raise ParamsError("phase_ps must rise strictly inside [0, ui_ps)")
    if any(not 0 <= rate <= 1 for rate in out["ber"]):
        raise ParamsError("an error rate lies outside [0, 1]")
    return out


def load_params(path):
    """Read and check one corner's parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from error
    return check_params(params)


# Comparator during trim

def trim_input_mv(params, receiver, code):
    """Differential input seen by a comparator: its offset plus the DAC's contribution."""
    return params["offset_mv"][receiver] + params["trim_sign"] * (code - 64) * params["trim_step_mv"]


def trips(params, code):
    """Rising trip and the falling trip's size at a hysteresis code; hand-written parameters without
    falling trips mirror the rising ones."""
    return params["trip_mv"][code], params.get("trip_fall_mv", params["trip_mv"])[code]


class Comparator:
    """Hysteresis comparator that holds its state between the two trips."""

    def __init__(self, state=0):
        self.state = state

    def update(self, input_mv, trip_mv, fall_mv=None):
        if input_mv > trip_mv:
            self.state = 1
        elif input_mv < -(trip_mv if fall_mv is None else fall_mv):
            self.state = 0
        return self.state


def trip_codes(offset_mv, step_mv, sign, trip_mv, start_state=0, fall_mv=None):
    """Codes the sequencer finds: rising trip going up from 0, falling trip going down from it.

    The output is taken as high when the input is above the trip, which is what the sequencer
    sees once its polarity bit matches the sign. Returns (rising, falling, code, flagged).
    """
    comparator = Comparator(start_state)
    polarity = 1 if sign > 0 else 0

    def high(code):
        return comparator.update(offset_mv + sign * (code - 64) * step_mv, trip_mv, fall_mv) == polarity

    code = 0
    while not high(code):
        if code == CODES - 1:
            return None, None, code, True
        code += 1
    rising = code
    if code == 0:
        return rising, None, 0, True
    code -= 1
    while high(code):
        if code == 0:
            return rising, None, 0, True
        code -= 1
    return rising, code, (rising + code + 1) // 2, False


# Sampling phase

def sampling_offset_ps(params, deskew_code, strobe_code, skew_ps=0.0):
    """Strobe edge minus data transition at the sampler, before taking it modulo the UI."""
    return (params["strobe_path_ps"] + params["strobe_delay_ps"][strobe_code]
            - params["data_path_ps"] - params["deskew_ps"][deskew_code] - skew_ps)


def sampling_phase(params, deskew_code, strobe_code, skew_ps=0.0):
    """Return (phase in [0, UI), whole UI between the strobe's bit and the bit it samples)."""
    offset = sampling_offset_ps(params, deskew_code, strobe_code, skew_ps)
    ui = params["ui_ps"]
    shift = math.floor(offset / ui)
    return offset - shift * ui, shift


def error_rate(params, phase_ps):
    """Error rate of one bit sampled at a phase, interpolated in log10 around the UI."""
    ui = params["ui_ps"]
    phases = params["phase_ps"]
    logs = [math.log10(max(rate, RATE_FLOOR)) for rate in params["ber"]]
    phase = phase_ps % ui
    grid = [phases[-1] - ui] + phases + [phases[0] + ui]
    values = [logs[-1]] + logs + [logs[0]]
    for k in range(len(grid) - 1):
        if grid[k] <= phase <= grid[k + 1]:
            span = grid[k + 1] - grid[k]
            weight = 0.0 if span == 0 else (phase - grid[k]) / span
            rate = 10 ** (values[k] + weight * (values[k + 1] - values[k]))
            return 0.0 if rate <= RATE_FLOOR * 10 else min(rate, 1.0)
    raise ParamsError(f"phase {phase_ps} ps falls outside the grid")


def rate_threshold(rate):
    """Error rate as the 32-bit threshold that the testbench compares its draws against."""
    return min(int(round(rate * 2 ** 32)), 2 ** 32 - 1)


def settle_ps(params):
    return params["settle_ns"] * 1e3


# Register pins back to codes

def deskew_code_from_pins(thermometer, binary):
    """Code from th[7:1] (bit k-1 for level >= k) and bin[3:0]."""
    level = bin(thermometer & 0x7F).count("1")
    if thermometer != (1 << level) - 1:
        raise ValueError(f"thermometer bits {thermometer:07b} are not a thermometer code")
    return level * 16 + (binary & 0xF)


def trim_code_from_pins(negative, positive, extra):
    """Code from the sign-magnitude enables enn[5:0], enp[5:0] and enx."""
    if extra:
        if negative:
            raise ValueError("enn and enx are both set")
        return (~positive) & 0x3F
    if positive:
        raise ValueError("enp is set with enx clear")
    return 64 + negative
