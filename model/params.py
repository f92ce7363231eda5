"""Model parameter files"""

import json
import math
from pathlib import Path

RECEIVERS = 9
CODES = 128

SCALARS = ("temp_c", "vdd_v", "ui_ps", "settle_ns", "trim_step_mv", "data_path_ps", "strobe_path_ps",
           "strobe_latency_ps", "serializer_latency_ps", "tx_latency_ps")
LISTS = {"offset_mv": RECEIVERS, "trip_mv": 4, "deskew_ps": CODES, "strobe_delay_ps": CODES}


class ParamsError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is not a finite number: {value!r}")
    return float(value)


def check(params, where="parameters"):
    """Raise ParamsError unless every field of the interface is present and well formed."""
    if not isinstance(params, dict):
        raise ParamsError(f"{where}: not a JSON object")
    if not isinstance(params.get("corner"), str) or not params["corner"]:
        raise ParamsError(f"{where}: corner is missing or not a name")
    for key in SCALARS:
        if key not in params:
            raise ParamsError(f"{where}: {key} is missing")
        number(params[key], f"{where}: {key}")
    for key, length in LISTS.items():
        values = params.get(key)
        if not isinstance(values, list) or len(values) != length:
            raise ParamsError(f"{where}: {key} must be a list of {length} numbers")
        for index, value in enumerate(values):
            number(value, f"{where}: {key}[{index}]")
    if params.get("trim_sign") not in (1, -1) or isinstance(params.get("trim_sign"), bool):
        raise ParamsError(f"{where}: trim_sign must be 1 or -1")
    if not isinstance(params.get("hys_code"), int) or not 0 <= params["hys_code"] <= 3:
        raise ParamsError(f"{where}: hys_code must be an integer 0..3")
    phases, rates = params.get("phase_ps"), params.get("ber")
    if not isinstance(phases, list) or not isinstance(rates, list) or len(phases) != len(rates) or not phases:
        raise ParamsError(f"{where}: phase_ps and ber must be lists of one length")
    for index, (phase, rate) in enumerate(zip(phases, rates)):
        if not 0 <= number(phase, f"{where}: phase_ps[{index}]") < params["ui_ps"]:
            raise ParamsError(f"{where}: phase_ps[{index}] is outside one UI")
        if not 0 <= number(rate, f"{where}: ber[{index}]") <= 1:
            raise ParamsError(f"{where}: ber[{index}] is not a probability")
    if params["ui_ps"] <= 0 or params["settle_ns"] <= 0 or params["trim_step_mv"] <= 0:
        raise ParamsError(f"{where}: ui_ps, settle_ns and trim_step_mv must be positive")
    return params


def write(params, path):
    check(params, str(path))
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
    return Path(path)


def read(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    return check(params, str(path))
