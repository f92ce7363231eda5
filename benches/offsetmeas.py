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

    A device written with the multiplier m=N becomes N instances, named with
    the suffixes _m1 to _mN, each with its own value, because one instance with
    m carries one threshold for all its parts. Returns the new text and the
    values in the order of the lines. Every other line is kept as it is.
    """
    lines = text.splitlines(keepends=True)
    wanted = {cell.lower() for cell in cells}
    found = {}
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
            devices.append([index, index, cell])
            last_device = index
            found[cell] += 1

    missing = [name for name in cells if found.get(name.lower(), 0) == 0]
    if missing:
        raise MeasureError(f"no transistor found in {', '.join(missing)}")

    # Write each device once for each of its parts, with one value at the end of each, ahead of any comment
    out, values, names = [], [], {}
    position = 0
    for first, last, cell in devices:
        out.extend(lines[position:first])
        position = last + 1
        block = lines[first:last + 1]
        if re.search(r"\bdelvtrand\s*=", "".join(block), re.IGNORECASE):
            raise MeasureError(f"line {first + 1} already sets delvtrand")
        count, block = split_multiplier(block, first + 1)
        name = block[0].split()[0]
        for part in range(1, count + 1):
            copy = list(block)
            if count > 1:
                copy[0] = re.sub(r"^(\s*)\S+", lambda match: f"{match.group(1)}{name}_m{part}", copy[0], count=1)
            instance = copy[0].split()[0].lower()
            if instance in names.setdefault(cell, set()):
                raise MeasureError(f"line {first + 1}: instance {instance} is named twice in {cell}")
            names[cell].add(instance)
            value = float(rng.normal(0.0, sigma))
            values.append(value)
            copy[-1] = with_value(copy[-1], f"delvtrand={value:.6e}")
            out.extend(copy)
    out.extend(lines[position:])
    return "".join(out), values


def split_multiplier(block, line_number):
    """Count of parts given by m=N on a device's lines, and the lines without it."""
    count = 1
    kept = []
    for line in block:
        body, note, ending = split_comment(line)
        match = re.search(r"\s+m\s*=\s*(\S+)", body, re.IGNORECASE)
        if match:
            try:
                number = float(match.group(1))
            except ValueError:
                number = math.nan
            if not (math.isfinite(number) and number >= 1 and number == int(number)):
                raise MeasureError(f"line {line_number}: m={match.group(1)} is not a whole count of parts")
            count = int(number)
            body = body[:match.start()] + body[match.end():]
        kept.append(f"{body}{note}{ending}")
    return count, kept


def split_comment(line):
    """Body, trailing comment and line ending of a netlist line."""
    body = line.rstrip("\r\n")
    ending = line[len(body):]
    comment = re.search(r"\s[$;]", body)
    if comment:
        return body[:comment.start()], body[comment.start():], ending
    return body, "", ending


def with_value(line, value):
    """A netlist line with value added at the end of its body."""
    body, note, ending = split_comment(line)
    return f"{body} {value}{note}{ending}"


def cell_devices(text, cell):
    """Transistors of one subcircuit as (name, nodes), continuation lines joined."""
    devices, inside, seen = [], False, False
    for line in text.splitlines():
        body = split_comment(line)[0]
        fields = body.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            seen = seen or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("+") and devices:
            name, words = devices[-1]
            devices[-1] = (name, words + [word for word in [head[1:]] + fields[1:] if word])
        elif head[0] == "n":
            devices.append((head, [field.lower() for field in fields[1:]]))
    if not seen:
        raise MeasureError(f"no subcircuit {cell}")
    return [(name, words[:4]) for name, words in devices]


def cell_ports(text, cell):
    """Ports of one subcircuit in order, continuation lines joined."""
    lines = [split_comment(line)[0].split() for line in text.splitlines()]
    for index, fields in enumerate(lines):
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more or not more[0].startswith("+"):
                    break
                ports += [word for word in [more[0][1:]] + more[1:] if word]
            return [port.lower() for port in ports if "=" not in port]
    raise MeasureError(f"no subcircuit {cell}")


def tail_devices(text, cell="rx_preamp", gate="tailg", source="vss"):
    """Tail devices of a cell as (name, drain): every transistor with its gate on gate and its source on source."""
    tails = [(name, nodes[0]) for name, nodes in cell_devices(text, cell)
             if len(nodes) >= 3 and nodes[1] == gate.lower() and nodes[2] == source.lower()]
    if not tails:
        raise MeasureError(f"{cell} has no transistor with its gate on {gate} and its source on {source}")
    return tails


def least_headroom(columns, probes, row=0):
    """Least headroom above saturation of the tail devices, v(drain) less vdssat, at one row of a sweep.

    probes maps each device to its (drain, saturation) columns. Returns (headroom, device).
    """
    if not probes:
        raise MeasureError("no tail device to read")
    headroom = {}
    for device, pair in probes.items():
        try:
            drain, saturation = (float(columns[name][row]) for name in pair)
        except KeyError as error:
            raise MeasureError(f"no column {error.args[0]!r} for tail device {device}") from None
        except IndexError:
            raise MeasureError(f"no row {row} for tail device {device}") from None
        if not (math.isfinite(drain) and math.isfinite(saturation)):
            raise MeasureError(f"tail device {device} has a value that is not finite")
        headroom[device] = drain - saturation
    device = min(headroom, key=headroom.get)
    return headroom[device], device


def seed_generator(base, index):
    """Random source of one seed, fixed by the base and the seed's index."""
    return np.random.default_rng([base, index])


# Sweep outputs

def failed_point(log_text, source="vx"):
    """Sweep value at which an ngspice dc sweep stopped, from its log, or None when the log names none."""
    found = re.findall(rf"doAnalyses:\s*DC:.*?\b{re.escape(source)}\s*=\s*([-+0-9.eE]+)", log_text, re.IGNORECASE)
    if not found:
        return None
    try:
        return float(found[-1].rstrip("."))
    except ValueError:
        return None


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


def read_nodes(path, row=0, exclude=()):
    """Node voltages of one row of a sweep written by wrdata with every vector.

    Returns {node: voltage}, leaving out the sweep variable, branch currents and
    device-internal nodes (names with #), the internal nodes of ngspice's
    tables (names ending in _int and a number) and the nodes in exclude.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 + row:
        raise MeasureError(f"{path}: no row {row}")
    header, fields = lines[0], lines[1 + row]
    if len(fields) != len(header):
        raise MeasureError(f"{path}:{2 + row}: {len(fields)} fields, header has {len(header)}")
    skip = {name.lower() for name in exclude}
    nodes = {}
    for name, field in zip(header[1:], fields[1:]):
        if "#" in name or re.search(r"_int\d+$", name) or name.lower() in skip | {"v-sweep"}:
            continue
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{2 + row}: {name} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{2 + row}: {name} is not finite")
        nodes[name] = value
    if not nodes:
        raise MeasureError(f"{path}: no node among its columns")
    return nodes


def nodeset(nodes, width=100):
    """.nodeset card of {node: voltage}, continued over lines of about width characters."""
    if not nodes:
        raise MeasureError("no node to set")
    lines, line = [], ".nodeset"
    for name, value in nodes.items():
        item = f" v({name})={value:.6g}"
        if len(line) + len(item) > width:
            lines.append(line)
            line = "+"
        line += item
    return "\n".join(lines + [line]) + "\n"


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


# Comparator branches

class BranchProgram:
    """Points of one dc sweep through the forced branches of the comparator.

    At each point the latch's differential state is forced, and a loop of the
    given gain sets the comparator input that holds it there. The sweep starts
    at the held end of the side that holds q low, with the loop open so that
    the forced latch has one solution at zero input, and closes the loop in
    steps. Each branch sets its hysteresis code and common mode at its held
    end, runs in to its inner end, retraces its last steps and goes back.
    Unless a branch is free, the outputs of the level shifters and of the
    comparator are clamped to the rails they hold on that side, so that no
    output stage can switch. The code and the clamps change with the loop
    open, where the forced latch has one solution. To change sides the state
    crosses the middle with the loop open and the output stages clamped, and
    the clamps move to the other side's rails, rail 1 on the side that holds
    q low and 0 on the other. The first two points are equal, so that the
    operating point sits on a flat part of ngspice's smoothed tables. With
    approach set the sweep starts instead with the state at the middle and
    moves it out to the held end in steps of approach before the loop closes.
    Branches are (code, cm, side, free, first, last) with the indices of their
    inward points.
    """

    FIELDS = ("state", "gain", "cm", "hys1", "hys0", "clamp", "rail")

    def __init__(self, code, cm, ends, gains, clamps, approach=None):
        self.side, self.ends, self.gains, self.clamps = -1, ends, gains, clamps
        self.points = []
        self.branches = []
        held = self.end(code)[0]
        if approach is not None and not 0 < approach <= held:
            raise MeasureError(f"an approach step of {approach:g} lies outside zero to the held end {held:g}")
        start = (0.0 if approach else -held, gains[0], cm, (code >> 1) & 1, code & 1, clamps[-1], 1)
        self.add(*start)
        self.add(*start)
        if approach:
            self.move("state", -held, approach)
        self.ladder("gain", gains)

    def end(self, code):
        if code not in self.ends:
            raise MeasureError(f"no branch ends for hysteresis code {code}")
        held, inner = self.ends[code]
        if not 0 < inner < held:
            raise MeasureError(f"branch ends {held} and {inner} of code {code} do not run inward")
        return held, inner

    def __len__(self):
        return len(self.points)

    def last(self, field):
        return self.points[-1][self.FIELDS.index(field)]

    def add(self, *point):
        self.points.append(tuple(float(value) for value in point))

    def set(self, **values):
        """Add a point with fields changed to values."""
        point = list(self.points[-1])
        for field, value in values.items():
            point[self.FIELDS.index(field)] = value
        self.add(*point)

    def move(self, field, target, step):
        """Move field to target in equal steps of at most step."""
        start = self.last(field)
        count = math.ceil(abs(target - start) / step - 1e-9)
        for index in range(1, count + 1):
            self.set(**{field: start + (target - start) * index / count})

    def ladder(self, field, values):
        """Move field through each of values after the present one, in their order."""
        present = self.last(field)
        if present not in values:
            raise MeasureError(f"{field} {present:g} is not on its ladder")
        for value in values[values.index(present) + 1:]:
            self.set(**{field: value})

    def branch(self, code, cm, steps, back, cm_step, free=False, inner=None, retrace=0.0, pin_step=0.5,
               through=0.0):
        """Sweep one branch of code at common mode cm in from its held end and back.

        steps holds (state, step) pairs: from the held end in to each state in
        steps of its step, the last state no further in than the inner end,
        which inner can move out. With through set the branch runs on past the
        middle to through on the other side instead, in the last step. The way
        back retraces the last steps for retrace, then steps back. With free
        set the output stages are released, so that q can be read.
        """
        held, least = self.end(code)
        inner = least if inner is None else max(inner, least)
        if through < 0:
            raise MeasureError(f"a branch cannot run {through:g} past the middle")
        if through > 0:
            inner = -through
        if inner >= held:
            raise MeasureError(f"an inner end of {inner:g} lies at or past the held end {held:g}")
        self.move("state", self.side * min(held, abs(self.last("state"))), back)
        levels = ((code >> 1) & 1, code & 1)
        clamp = self.clamps[0] if free else self.clamps[-1]
        if (self.last("hys1"), self.last("hys0"), self.last("clamp")) != (*levels, clamp):
            self.ladder("gain", self.gains[::-1])
            for field, level in zip(("hys1", "hys0"), levels):
                self.move(field, level, pin_step)
            self.move("state", self.side * held, back)
            self.ladder("clamp", self.clamps[::-1] if free else self.clamps)
            self.ladder("gain", self.gains)
        self.move("state", self.side * held, back)
        self.move("cm", cm, cm_step)
        self.add(*self.points[-1])
        first = len(self) - 1
        for state, step in steps:
            self.move("state", self.side * max(min(state, held), inner), step)
        self.move("state", self.side * inner, steps[-1][1])
        self.branches.append((code, float(cm), self.side, free, first, len(self) - 1))
        self.move("state", self.side * min(inner + retrace, held), steps[-1][1])
        self.move("state", self.side * held, back)

    def cross(self, step, rail_step=0.1):
        """Clamp the output stages, open the loop, cross to the same held end on the side that holds q
        high, move the clamps to that side's rails and close the loop."""
        if self.side > 0:
            raise MeasureError("the sweep has crossed already")
        self.ladder("clamp", self.clamps)
        self.ladder("gain", self.gains[::-1])
        self.side = 1
        self.move("state", -self.last("state"), step)
        self.move("rail", 0, rail_step)
        self.ladder("gain", self.gains)

    def column(self, field):
        return [point[self.FIELDS.index(field)] for point in self.points]


def parabola_vertex(x, y):
    """Position and value of the vertex of the parabola through three points; it must lie between them."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != 3 or len(y) != 3:
        raise MeasureError("a parabola needs three points")
    centre, scale = x.mean(), np.ptp(x)
    if scale == 0:
        raise MeasureError("the three points of a parabola share one abscissa")
    a, b, c = np.polyfit((x - centre) / scale, y, 2)
    if a == 0:
        raise MeasureError("the three points lie on a line")
    u = -b / (2 * a)
    position = centre + u * scale
    if not x.min() <= position <= x.max():
        raise MeasureError("the vertex lies outside its three points")
    return float(position), float(c - b * b / (4 * a))


class NoTurn(MeasureError):
    """A branch that runs to its inner end without turning back."""


def branch_fold(state, vd, rising, tolerance=1e-6):
    """Fold at the end of a stable branch, from its points swept in from the held end.

    Along the branch that holds q low the input climbs to the rising fold and
    falls back beyond it; along the other it sinks to the falling fold. The
    fold is the first point from which the input turns back by more than
    tolerance, refined by the vertex of the parabola through it and its
    neighbours. A branch swept on past the middle turns again at the other
    fold and may then pass the first, so the first turn counts, not the
    extreme. Returns (fold, index of the turning point, state at the fold).
    """
    state, vd = np.asarray(state, float), np.asarray(vd, float)
    if len(state) != len(vd) or len(vd) < 3:
        raise MeasureError("a branch needs three points of state and input at least")
    sign = 1 if rising else -1
    back = np.nonzero(sign * np.diff(vd) < -tolerance)[0]
    if len(back) == 0:
        raise NoTurn(f"the branch has not turned by its inner end, at {vd[-1] * 1e3:+.2f} mV")
    k = int(np.argmax(sign * vd[:back[0] + 1]))
    if k == 0:
        raise MeasureError("the branch turns at its held end")
    position, fold = parabola_vertex(state[k - 1:k + 2], vd[k - 1:k + 2])
    return fold, k, position


def middle_input(state, vd):
    """Input at which a branch crosses the middle (state zero), linear between the points around it."""
    state, vd = np.asarray(state, float), np.asarray(vd, float)
    if len(state) != len(vd) or len(state) < 2:
        raise MeasureError("a branch needs two points of state and input at least")
    across = np.sign(state) != np.sign(state[0])
    if state[0] == 0 or not across.any():
        raise MeasureError("the branch does not reach the middle")
    k = int(np.argmax(across))
    share = state[k - 1] / (state[k - 1] - state[k])
    return float(vd[k - 1] + share * (vd[k] - vd[k - 1]))


def crossing(vd, q, level):
    """Input at which q first crosses level along a branch, linear between the points around it, or None."""
    vd, q = np.asarray(vd, float), np.asarray(q, float)
    above = q > level
    changes = np.nonzero(above[1:] != above[0])[0]
    if len(changes) == 0:
        return None
    k = changes[0] + 1
    share = (level - q[k - 1]) / (q[k] - q[k - 1])
    return float(vd[k - 1] + share * (vd[k] - vd[k - 1]))


def physical(vd, limit):
    """Count of points from the start of a sweep whose input lies within limit.

    A continuation that fails and falls back to gmin stepping can land on a
    solution with the inputs far outside the rails, and every later point
    follows it.
    """
    outside = np.nonzero(np.abs(np.asarray(vd, float)) >= limit)[0]
    return int(outside[0]) if len(outside) else len(vd)


def branch_folds(low, high, limit):
    """Folds of the branch that holds q low and of the one that holds it high.

    Each branch is (state, input, q) swept in from its held end past its fold,
    its points kept up to the first that is not physical. A branch that runs
    on past the middle without turning belongs to a comparator without
    hysteresis at that code: if neither branch turns, both folds lie at the
    mean of the inputs where the branches cross the middle, so the window is
    zero, and the states at the folds are zero. Returns (rising fold, falling
    fold, state at the rising fold, state at the falling fold).
    """
    folds, middles, straight = [], [], []
    for name, branch, rising in (("low", low, True), ("high", high, False)):
        state, vd, q = (np.asarray(values, float) for values in branch)
        if not len(state) == len(vd) == len(q):
            raise MeasureError(f"the {name} branch has columns of unequal length")
        count = physical(vd, limit)
        state, vd = state[:count], vd[:count]
        try:
            fold, _, position = branch_fold(state, vd, rising)
        except NoTurn:
            if state[0] * state[-1] >= 0:
                raise
            middles.append(middle_input(state, vd))
            straight.append(name)
            continue
        folds.append((fold, position))
    if len(straight) == 2:
        middle = float(np.mean(middles))
        return middle, middle, 0.0, 0.0
    if straight:
        raise MeasureError(f"the {straight[0]} branch runs past the middle without turning, yet the other turns")
    return folds[0][0], folds[1][0], folds[0][1], folds[1][1]


def comparator_trips(rise_fold, fall_fold, low, high, level, limit):
    """Rising and falling trips of q from the latch's folds and q along the stable branches.

    low and high are (state, input, q) of the branches that hold q low and
    high with the output stages free, swept in from their held ends towards
    their folds, their points kept up to the first that is not physical and up
    to the fold if they reach it. q trips at a fold, when the latch jumps to
    the other branch, unless q changes along the stable part of its own branch
    first. After a jump q holds the other branch's state, which it has all the
    way out past that branch's held end, unless it changes along the stable
    part of that branch; then it trips where the input reaches that change.
    """
    changes = []
    for name, branch, rising in (("low", low, True), ("high", high, False)):
        state, vd, q = (np.asarray(values, float) for values in branch)
        if not len(state) == len(vd) == len(q) or len(vd) < 2:
            raise MeasureError(f"the free {name} branch needs two points of every column at least")
        count = physical(vd, limit)
        if count < 2:
            raise MeasureError(f"the free {name} branch leaves the circuit's solution at once")
        sign = 1 if rising else -1
        stable = int(np.argmax(sign * vd[:count])) + 1
        if (q[0] > level) == rising:
            raise MeasureError(f"the branch forced {name} reads q {'high' if rising else 'low'} at its held end")
        changes.append(crossing(vd[:stable], q[:stable], level))
    low_change, high_change = changes
    if low_change is not None:
        rising = low_change
    else:
        rising = rise_fold if high_change is None else max(rise_fold, high_change)
    if high_change is not None:
        falling = high_change
    else:
        falling = fall_fold if low_change is None else min(fall_fold, low_change)
    return rising, falling


# Slow ramps

class Ramps:
    """Corners of a transient program: at each a time, a code, an input source and a coil emf, linear between.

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


def needed_common_modes(vp, cm, rise, fall, found, close):
    """Common modes at which the search's decisions need folds of their own.

    These are the trip codes, the kept code and every code whose output lies
    within close of a threshold. Returns {"rise": [...], "fall": [...]}.
    """
    vp, cm, rise, fall = (np.asarray(values, float) for values in (vp, cm, rise, fall))
    if not len(vp) == len(cm) == len(rise) == len(fall) == CODES:
        raise MeasureError(f"the search tables do not all hold {CODES} codes")
    rising, falling, kept = found[:3]
    codes = {"rise": {kept, *np.nonzero(np.abs(vp - rise) < close)[0]},
             "fall": {kept, *np.nonzero(np.abs(vp - fall) < close)[0]}}
    if rising is not None:
        codes["rise"].add(rising)
    if falling is not None:
        codes["fall"].add(falling)
    return {key: sorted(float(cm[code]) for code in values) for key, values in codes.items()}


def missing_common_modes(needed, measured, match):
    """Needed common modes with no measured one within match, merged where they lie within match of each other."""
    missing = []
    for value in sorted(needed):
        if any(abs(value - other) <= match for other in list(measured) + missing):
            continue
        missing.append(float(value))
    return missing


# Input trips and residual

def input_trips(emf, vp, rise, fall, fine):
    """Coil emf at which q trips up and at which it trips down, at one code.

    The emf rises along the sweep, and the preamp output crosses each
    threshold, taken at each point's common mode, exactly once. Each trip is
    linear between the two points around its crossing. Returns (up, down,
    resolved), resolved False when a crossing lies between points more than
    fine apart, so that the trip is only an estimate.
    """
    emf, vp, rise, fall = (np.asarray(values, float) for values in (emf, vp, rise, fall))
    if not len(emf) == len(vp) == len(rise) == len(fall) or len(emf) < 2:
        raise MeasureError("an emf sweep needs two points of every column at least")
    if not np.all(np.diff(emf) > 0):
        raise MeasureError("the emf does not rise along the sweep")
    trips, resolved = [], True
    for name, threshold in (("rising", rise), ("falling", fall)):
        above = vp >= threshold
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if len(changes) == 0:
            raise MeasureError(f"the preamp output does not reach the {name} threshold between "
                               f"{emf[0] * 1e3:+.2f} and {emf[-1] * 1e3:+.2f} mV")
        if len(changes) > 1:
            raise MeasureError(f"the preamp output crosses the {name} threshold {len(changes)} times")
        k = changes[0] + 1
        difference = vp - threshold
        share = difference[k - 1] / (difference[k - 1] - difference[k])
        trips.append(float(emf[k - 1] + share * (emf[k] - emf[k - 1])))
        resolved = resolved and emf[k] - emf[k - 1] <= fine * (1 + 1e-6)
    return trips[0], trips[1], resolved


def preamp_gain(emf, vp, span):
    """Slope of the preamp output against the coil emf, fitted within span of zero emf."""
    emf, vp = np.asarray(emf, float), np.asarray(vp, float)
    if len(emf) != len(vp):
        raise MeasureError("the emf and the preamp output differ in length")
    near = np.abs(emf) <= span * (1 + 1e-6)
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three points within {span * 1e3:g} mV of zero emf")
    return float(np.polyfit(emf[near], vp[near], 1)[0])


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


def extreme(values, largest=False):
    """Smallest value, or largest, and its index, the first of equals."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    value = max(values) if largest else min(values)
    return value, values.index(value)


# Timed code steps

def step_runs(rising, falling, lead=3):
    """Codes of the two timed runs: up from lead codes under 64 to the rising trip, and down from
    lead codes over 63 to the falling trip.

    Each run crosses 63 and 64 and reaches its own trip. The down run starts
    no higher than the code below the rising trip, where the logic's own
    descent starts.
    """
    if rising is None or falling is None:
        raise MeasureError("a timed check needs both trips")
    up_start, down_start = MID_CODE - lead, MID_CODE - 1 + lead
    if not (up_start < rising and falling < down_start <= rising - 1):
        raise MeasureError(f"trips {rising} and {falling} leave no room for runs from {up_start} and {down_start}")
    up = list(range(up_start, max(rising, MID_CODE) + 1))
    down = list(range(down_start, min(falling, MID_CODE - 1) - 1, -1))
    return up, down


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


def run_trip(sequence, states, toward):
    """First code of a timed run at which q reads toward, or None if it never does.

    The run starts held in the other state, which its first reading must show.
    """
    if len(sequence) != len(states):
        raise MeasureError(f"{len(states)} states for {len(sequence)} codes")
    if not states or bool(states[0]) == toward:
        raise MeasureError(f"the run does not start {'low' if toward else 'high'}")
    return next((code for code, state in zip(sequence, states) if bool(state) == toward), None)


def step_error(dc, stepped, ends):
    """Largest distance in codes between the stepped and the dc trips.

    A trip that a run never saw counts as one code beyond the end of its run.
    """
    worst_error = 0
    for dc_code, code, end in zip(dc, stepped, ends):
        if dc_code is None:
            raise MeasureError("the dc search found no trip to compare with")
        worst_error = max(worst_error, abs((end if code is None else code) - dc_code))
    return worst_error
