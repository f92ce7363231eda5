"""Offset trim measurement"""

import math
import re
from pathlib import Path

import numpy as np

CODES = 128
MID_CODE = 64
TRIM_CELLS = ("rx_preamp", "rx_trimdac", "rx_hyst")
PINS = ("enn5", "enn4", "enn3", "enn2", "enn1", "enn0",
        "enp5", "enp4", "enp3", "enp2", "enp1", "enp0", "enx")

# Pin weights in DAC units, for picking the heaviest pin that moves at a step
WEIGHTS = dict(zip(PINS, (32, 16, 8, 4, 2, 1, 32, 16, 8, 4, 2, 1, 1)))
TOP_PINS = ("enx", "enn5", "enp5")

# A waveform written on a 1 ps grid may stop short of the deck's end by rounding
COVER_TOLERANCE = 1e-12


class MeasureError(ValueError):
    """An output that is missing, short or garbled, or a search that went astray."""


# Mismatch netlist

def mismatch_netlist(text, rng, sigma, cells=TRIM_CELLS):
    """Append delvtrand to every transistor instance of cells.

    Returns the new text and the values in the order of the lines. Every other
    line is kept as it is.
    """
    lines = text.splitlines(keepends=True)
    wanted = {cell.lower() for cell in cells}
    found = {}
    values = []
    cell = None
    last_device = None

    # Find each transistor with its continuation lines
    devices = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise MeasureError(f"line {index + 1}: .subckt inside .subckt {cell}")
            if len(fields) < 2:
                raise MeasureError(f"line {index + 1}: .subckt without a name")
            cell = fields[1].lower()
            last_device = None
            if cell in wanted:
                found[cell] = 0
            continue
        if head.startswith(".ends"):
            cell = None
            last_device = None
            continue
        if head.startswith("+"):
            if last_device is not None:
                devices[-1][1] = index
            continue
        last_device = None
        if cell in wanted and head[0] == "n":
            devices.append([index, index])
            last_device = index
            found[cell] += 1

    missing = [name for name in cells if found.get(name.lower(), 0) == 0]
    if missing:
        raise MeasureError(f"no transistor found in {', '.join(missing)}")

    # Add one value at the end of each device, ahead of any comment
    for first, last in devices:
        device = "".join(lines[first:last + 1])
        if re.search(r"\bdelvtrand\s*=", device, re.IGNORECASE):
            raise MeasureError(f"line {first + 1} already sets delvtrand")
        value = float(rng.normal(0.0, sigma))
        values.append(value)
        line = lines[last]
        body = line.rstrip("\r\n")
        ending = line[len(body):]
        comment = re.search(r"\s[$;]", body)
        if comment:
            body, note = body[:comment.start()], body[comment.start():]
        else:
            note = ""
        lines[last] = f"{body} delvtrand={value:.6e}{note}{ending}"
    return "".join(lines), values


def seed_generator(base, index):
    """Random source of one seed, fixed by the base and the seed's index."""
    return np.random.default_rng([base, index])


# Sweep outputs

def read_sweep(path, names, expected, tolerance=1e-6):
    """Columns of a dc sweep written by wrdata (wr_singlescale, wr_vecnames).

    The sweep must hold exactly the expected points, in order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = [field.lower() for field in rows[0]]
    index = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasureError(f"{path}: no column {name!r} among {' '.join(rows[0])}")
        index[name] = header.index(name.lower())

    # Parse every row
    data = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        data.append(values)
    data = np.array(data).reshape(-1, len(header))

    # Check the sweep points
    expected = np.asarray(expected, float)
    if len(data) != len(expected):
        raise MeasureError(f"{path}: {len(data)} sweep points, expected {len(expected)}")
    scale = max(float(np.max(np.abs(np.diff(expected)))) if len(expected) > 1 else 1.0, 1e-12)
    if np.max(np.abs(data[:, 0] - expected)) > tolerance * scale:
        raise MeasureError(f"{path}: the sweep values differ from the expected points")
    return {name: data[:, column] for name, column in index.items()}


# Register decode

def code_tables(pins_of, ramp=0.45):
    """Level of every pin against a swept code, as (code, level) corners of a table.

    Each pin moves linearly within ramp of the midpoint between two codes and
    holds its level elsewhere, so every whole code reads exactly the register's pins.
    """
    if not 0 < ramp < 0.5:
        raise MeasureError(f"a ramp of {ramp} codes leaves no flat level at the codes")
    tables = {pin: [(-1.0, level)] for pin, level in zip(PINS, pins_of(0))}
    for code in range(1, CODES):
        for pin, old, new in zip(PINS, pins_of(code - 1), pins_of(code)):
            if old != new:
                tables[pin] += [(code - 0.5 - ramp, old), (code - 0.5 + ramp, new)]
    for pin, level in zip(PINS, pins_of(CODES - 1)):
        tables[pin].append((float(CODES), level))
    return tables


def table_level(table, code):
    """Level of a table at a code, linear between its corners and held beyond them."""
    xs, ys = zip(*table)
    return float(np.interp(code, xs, ys))


# Sweep programs

class Program:
    """Points of one dc sweep: at each point a trim code, a series source and a coil emf.

    The sweep moves one of them at a time from the last point, so every point
    follows on from the one before and the comparator keeps its state.
    Named segments hold the points of one measurement, with the point before
    them.
    """

    FIELDS = ("code", "vd", "emf")

    def __init__(self, code, vd, emf=0.0):
        self.points = {"code": [float(code)], "vd": [float(vd)], "emf": [float(emf)]}
        self.segments = {}

    def __len__(self):
        return len(self.points["code"])

    def last(self, field):
        return self.points[field][-1]

    def go(self, field, target, step, name=None):
        """Move field to target in equal steps of at most step."""
        if field not in self.FIELDS:
            raise MeasureError(f"no field {field!r} in a sweep program")
        if step <= 0:
            raise MeasureError(f"a step of {step} does not move")
        start = self.last(field)
        count = math.ceil(abs(target - start) / step - 1e-9)
        first = len(self) - 1
        for index in range(1, count + 1):
            for key in self.FIELDS:
                value = start + (target - start) * index / count if key == field else self.last(key)
                self.points[key].append(value)
        if name is not None:
            self.add_segment(name, first)

    def add_segment(self, name, first):
        if name in self.segments:
            raise MeasureError(f"segment {name!r} is named twice")
        self.segments[name] = slice(first, len(self))

    def array(self, field):
        return np.array(self.points[field])


class Ramps:
    """Corners of a transient program: at each a time, a code, a series source and a coil emf, linear between.

    folds holds, for each named fold, the times at which the fast approach, the
    slow ramp and the fast exit start, the end of the settle after it, and its
    direction.
    """

    def __init__(self, code, vd, settle):
        self.points = {"time": [0.0], "code": [float(code)], "vd": [float(vd)], "emf": [0.0]}
        self.folds = {}
        self.hold(settle)

    def last(self, field):
        return self.points[field][-1]

    def append(self, duration, **changes):
        if duration <= 0:
            raise MeasureError(f"a program step of {duration} s does not move on")
        for key in self.points:
            value = self.last("time") + duration if key == "time" else changes.get(key, self.last(key))
            self.points[key].append(float(value))

    def hold(self, duration):
        self.append(duration)

    def move(self, code, duration, settle):
        """Move to another code, then let the preamp settle."""
        self.append(duration, code=code)
        self.hold(settle)

    def ramp(self, target, rate, shortest=10e-12):
        self.append(max(abs(target - self.last("vd")) / rate, shortest), vd=target)

    def fold(self, name, estimate, window, rising, rate, fast, pin, settle, approach, medium):
        """Cross one fold: fast to near the window, at a medium rate to it, slowly through it, fast to
        the held side.

        A fast ramp into the window can flip the comparator early, and it drags
        the preamp outputs through the comparator's input capacitance, so the
        last approach is slower and the ramp waits there for them to settle.
        """
        if name in self.folds:
            raise MeasureError(f"fold {name!r} is named twice")
        sign = 1 if rising else -1
        start = self.last("time")
        self.ramp(estimate - sign * (window + approach), fast)
        self.ramp(estimate - sign * window, max(medium, rate))
        self.hold(settle)
        slow = self.last("time")
        self.ramp(estimate + sign * window, rate)
        exit = self.last("time")
        self.ramp(sign * pin, fast)
        self.hold(settle)
        self.folds[name] = (start, slow, exit, self.last("time"), rising)

    def array(self, field):
        return np.array(self.points[field])


def ramp_fold(time, q, level, vp, cm, ramps, name):
    """Fold read from a slow ramp of the series source.

    The comparator input at the flip is the preamp output difference at the
    start of the slow ramp, where it is static, plus the series source when q
    crosses level. Returns (threshold, common mode, position), position -1 or
    +1 when the flip falls before or after the slow ramp, so the reading is
    only an estimate, and 0 inside it. The lag of the reading behind the
    static fold is left in.
    """
    time, q, vp, cm = (np.asarray(values, float) for values in (time, q, vp, cm))
    if not len(time) == len(q) == len(vp) == len(cm) or len(time) < 2:
        raise MeasureError("a ramp needs at least two points of every column")
    start, slow, exit, end, rising = ramps.folds[name]
    if time[0] > start or time[-1] < end - COVER_TOLERANCE:
        raise MeasureError(f"the waveform does not cover fold {name}")
    part = (time >= start) & (time <= end + COVER_TOLERANCE)
    t, level_q = time[part], q[part]
    high = level_q > level
    if high[0] == rising:
        raise MeasureError(f"the comparator starts {'high' if rising else 'low'} before fold {name}")
    flips = np.nonzero(np.diff(high.astype(int)))[0]
    if len(flips) != 1:
        raise MeasureError(f"the comparator flips {len(flips)} times across fold {name}")
    k = flips[0]
    share = (level - level_q[k]) / (level_q[k + 1] - level_q[k])
    crossing = t[k] + share * (t[k + 1] - t[k])
    source = float(np.interp(crossing, ramps.array("time"), ramps.array("vd")))
    static = float(np.interp(slow, time, vp))
    common = float(np.interp(slow, time, cm))
    position = -1 if crossing < slow else 1 if crossing > exit else 0
    return static + source, common, position


def lag_at(rate, slow_rate, reading, slow_reading, exponent=2.0 / 3.0):
    """Lag of a ramp reading behind the static fold, from readings at two rates.

    The lag grows as the rate to the power exponent, as for a slow passage
    through a saddle-node fold, and carries the sign of the reading's direction.
    """
    if not rate > slow_rate > 0:
        raise MeasureError("the slow rate must be below the rate and above zero")
    scale = (reading - slow_reading) / (rate ** exponent - slow_rate ** exponent)
    return scale * rate ** exponent


# Thresholds

class Threshold:
    """Comparator threshold against its input common mode, through measured folds.

    Between the folds it is linear from one to the next. Past them it follows slope where one is
    given (the nominal receiver's), since a line through two close folds can run far off; without
    one it follows the line through the outer folds, whose slope is kept in slope either way.
    """

    def __init__(self, points, slope=None):
        merged = {}
        for cm, value in points:
            merged.setdefault(round(float(cm), 6), []).append(float(value))
        if not merged:
            raise MeasureError("no fold to draw a threshold through")
        self.cms = np.array(sorted(merged))
        self.values = np.array([np.mean(merged[cm]) for cm in self.cms])
        if len(self.cms) == 1:
            if slope is None:
                raise MeasureError("one common mode gives no slope for the threshold")
            self.slope = slope
        else:
            self.slope = (self.values[-1] - self.values[0]) / (self.cms[-1] - self.cms[0])
        self.outer = self.slope if slope is None else slope

    def __call__(self, cm):
        cm = np.asarray(cm, float)
        inside = np.interp(cm, self.cms, self.values)
        below = self.values[0] + self.outer * (cm - self.cms[0])
        above = self.values[-1] + self.outer * (cm - self.cms[-1])
        return np.where(cm < self.cms[0], below, np.where(cm > self.cms[-1], above, inside))


# Trim search

def midpoint(rising, falling):
    """Kept code as the logic rounds it."""
    return (rising + falling + 1) >> 1


def trim_search(vp, rise, fall, invert=False):
    """Codes found by the logic's search on a static comparator.

    vp[c] is the preamp output difference at code c, rise[c] and fall[c] the
    comparator's thresholds at that code's common mode. The comparator goes high
    at or above rise, low at or below fall, and holds its state between them.
    It starts low, or in the state that reads low to the logic if code 0 lies
    inside its window. Where rise is not above fall the output has no
    hysteresis, and both trip at their mean. The logic sees the state through invert, steps up from 0
    to the first code that reads high, then down from the code below it to the
    first code that reads low. A trip not found keeps the end code. Returns
    (rising, falling, kept, out_of_range) with None for a trip not found.
    """
    vp, rise, fall = (np.asarray(values, float) for values in (vp, rise, fall))
    for name, values in (("preamp output", vp), ("rising threshold", rise), ("falling threshold", fall)):
        if len(values) != CODES:
            raise MeasureError(f"the {name} holds {len(values)} codes, not {CODES}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"the {name} holds a value that is not finite")

    # A comparator whose output has lost its hysteresis at a code trips both ways at one threshold
    lost = rise <= fall
    middle = 0.5 * (rise + fall)
    rise, fall = np.where(lost, middle, rise), np.where(lost, middle, fall)

    def settle(state, code):
        if vp[code] > rise[code] or (vp[code] == rise[code] and not lost[code]):
            return True
        if vp[code] < fall[code] or vp[code] == fall[code]:
            return False
        return state

    # Step up to the rising trip
    code = 0
    state = settle(invert, code)
    while state == invert:
        if code == CODES - 1:
            return None, None, code, True
        code += 1
        state = settle(state, code)
    rising = code
    if rising == 0:
        return 0, None, 0, True

    # Step down to the falling trip
    code = rising - 1
    state = settle(state, code)
    while state != invert:
        if code == 0:
            return rising, None, 0, True
        code -= 1
        state = settle(state, code)
    return rising, code, midpoint(rising, code), False


def centred_shift(vp, rise, fall, slope, invert=False, clearance=0.2, step=0.025):
    """Smallest shift of the preamp output, in codes, that keeps both trips of the search the same
    for a further clearance of a code either way.

    The timed check runs at that shift, so a threshold that the dc sweep puts within a hair of a
    code cannot read as a one-code error. slope is the preamp output step a code. The trips move
    in steps with the shift, so trips equal at both ends of the clearance hold across it. Returns
    (shift, rising, falling).
    """
    vp = np.asarray(vp, float)
    if len(vp) != CODES:
        raise MeasureError(f"the preamp output holds {len(vp)} codes, not {CODES}")
    if not math.isfinite(slope) or slope == 0:
        raise MeasureError("the preamp output does not move with the code")
    count = int(round(0.5 / step))
    shifts = sorted((index * step for index in range(-count, count + 1)), key=lambda shift: (abs(shift), shift))
    for shift in shifts:
        trips = {trim_search(vp + (shift + side) * slope, rise, fall, invert)[:2]
                 for side in (-clearance, 0.0, clearance)}
        if len(trips) == 1:
            rising, falling = trips.pop()
            if rising is not None and falling is not None:
                return float(shift), rising, falling
    raise MeasureError(f"no shift within half a code keeps both trips {clearance} of a code from a step")


# Input trips and residual

def input_trip(vin, vp, threshold, fine):
    """Input at which vp first meets threshold along an input sweep, linear between the two points around it.

    threshold holds the threshold at each point's common mode. Returns
    (input, resolved), resolved False when the points around the crossing are
    more than fine apart, so the input is only an estimate.
    """
    vin, vp, threshold = (np.asarray(values, float) for values in (vin, vp, threshold))
    if not len(vin) == len(vp) == len(threshold) or len(vin) < 2:
        raise MeasureError("an input sweep needs at least two points of every column")
    if not (np.all(np.diff(vin) > 0) or np.all(np.diff(vin) < 0)):
        raise MeasureError("the input sweep does not run one way")
    difference = vp - threshold
    if difference[0] == 0:
        raise MeasureError(f"the input sweep starts on the threshold at {vin[0] * 1e3:.3f} mV")
    changes = np.nonzero(np.sign(difference[1:]) != np.sign(difference[0]))[0]
    if len(changes) == 0:
        raise MeasureError(f"the preamp output does not reach the threshold between {vin[0] * 1e3:.2f} "
                           f"and {vin[-1] * 1e3:.2f} mV")
    k = changes[0] + 1
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    value = vin[k - 1] + (vin[k] - vin[k - 1]) * share
    return float(value), abs(vin[k] - vin[k - 1]) <= fine * (1 + 1e-6)


def extrapolated_trip(vin, vp, threshold):
    """Input at which vp would meet threshold, on the line through the last two points of a sweep."""
    vin, vp, threshold = (np.asarray(values, float) for values in (vin, vp, threshold))
    if len(vin) < 2:
        raise MeasureError("an input sweep needs at least two points to extrapolate")
    slope = (vp[-1] - vp[-2]) / (vin[-1] - vin[-2])
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError("the preamp output does not move with the input")
    return float(vin[-1] + (threshold[-1] - vp[-1]) / slope)


def residual(rising, falling):
    """Centre of the window."""
    return 0.5 * (rising + falling)


def input_estimate(vin, vp, vp_zero, level):
    """Input at which a receiver meets level, from the nominal curve vp(vin) moved along the input
    so that it passes through vp_zero at zero input."""
    vin, vp = np.asarray(vin, float), np.asarray(vp, float)
    order = np.argsort(vin)
    vin, vp = vin[order], vp[order]
    if not np.all(np.diff(vp) > 0):
        raise MeasureError("the nominal preamp curve does not rise with the input")
    for value in (vp_zero, level):
        if not vp[0] <= value <= vp[-1]:
            raise MeasureError(f"{value * 1e3:.1f} mV lies outside the nominal preamp curve, "
                               f"{vp[0] * 1e3:.1f} to {vp[-1] * 1e3:.1f} mV")
    return float(np.interp(level, vp, vin) - np.interp(vp_zero, vp, vin))


def worst(values):
    """Index of the largest magnitude, the first of equals."""
    if len(values) == 0:
        raise MeasureError("no values to judge")
    magnitudes = [abs(value) for value in values]
    if not all(math.isfinite(value) for value in magnitudes):
        raise MeasureError("a value is not finite")
    return magnitudes.index(max(magnitudes))


# Timed code steps

def step_sequence(rising, falling, margin=2):
    """Codes of the timed check: up from below the falling trip to past the rising trip, then back."""
    low = max(0, min(falling - margin, MID_CODE - 2))
    high = min(CODES - 1, max(rising + margin, MID_CODE + 1))
    if not low < falling < rising < high:
        raise MeasureError(f"trips {rising} and {falling} leave no room to step across them")
    return list(range(low, high + 1)) + list(range(high - 1, low - 1, -1))


def skewed_pins(before, after, pins_of):
    """Pins that move at a step and lead or lag the others: the top pins and the heaviest mover."""
    old, new = dict(zip(PINS, pins_of(before))), dict(zip(PINS, pins_of(after)))
    moving = [pin for pin in PINS if old[pin] != new[pin]]
    if not moving:
        return set()
    heaviest = max(WEIGHTS[pin] for pin in moving)
    return {pin for pin in moving if pin in TOP_PINS or WEIGHTS[pin] == heaviest}


def pin_waves(sequence, pins_of, t_first, dwell, skew, edge):
    """Edge times of every pin for a code sequence, the skewed pins moved by skew.

    Returns {pin: [(time, level), ...]} starting at time 0, levels 0 or 1.
    """
    if dwell <= 2 * abs(skew) + edge:
        raise MeasureError("the dwell is too short for the skew and the edge")
    waves = {pin: [(0.0, level)] for pin, level in zip(PINS, pins_of(sequence[0]))}
    for step in range(1, len(sequence)):
        before, after = sequence[step - 1], sequence[step]
        t = t_first + (step - 1) * dwell
        skewed = skewed_pins(before, after, pins_of)
        for pin, old, new in zip(PINS, pins_of(before), pins_of(after)):
            if old != new:
                waves[pin].append((t + (skew if pin in skewed else 0.0), new))
    return waves


def pwl_points(events, vdd, edge, invert=True):
    """PWL text of one pin's source from its events; inverted for the bench driver."""
    level = [(vdd - vdd * value) if invert else vdd * value for _, value in events]
    points = [(0.0, level[0])]
    for (t, _), old, new in zip(events[1:], level[:-1], level[1:]):
        points.append((t - edge / 2, old))
        points.append((t + edge / 2, new))
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("pin edges overlap")
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def read_times(sequence, t_first, dwell, guard):
    """Time at the end of each code's dwell, guard ahead of the next step."""
    return [t_first + step * dwell - guard for step in range(len(sequence))]


def stepped_trips(sequence, high):
    """Rising trip on the way up and falling trip on the way down, from the state at each dwell's end.

    A trip not seen is None.
    """
    if len(sequence) != len(high):
        raise MeasureError(f"{len(high)} states for {len(sequence)} codes")
    top = sequence.index(max(sequence))
    rising = next((code for code, state in zip(sequence[:top + 1], high[:top + 1]) if state), None)
    falling = next((code for code, state in zip(sequence[top:], high[top:]) if not state), None)
    return rising, falling


def step_error(dc, stepped, sequence):
    """Largest distance in codes between the stepped and the dc trips.

    A trip the stepping never saw counts as one code beyond the end of its sweep.
    """
    worst_error = 0
    ends = (max(sequence) + 1, min(sequence) - 1)
    for dc_code, code, end in zip(dc, stepped, ends):
        if dc_code is None:
            raise MeasureError("the dc sweep found no trip to compare with")
        worst_error = max(worst_error, abs((end if code is None else code) - dc_code))
    return worst_error
