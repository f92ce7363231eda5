"""Delay line measurement."""

import csv
import math
from pathlib import Path

CODES = 128
COLUMNS = ("deskew_rise_ps", "deskew_fall_ps", "strobe_rise_ps", "strobe_fall_ps")
ROW_TAG = "delayrow"

# Codes simulated by default: every binary carry at the first thermometer
# level, every thermometer level and the last code
BINARY_CODES = (0, 1, 2, 3, 4, 7, 8, 15)
THERMOMETER_CODES = (16, 32, 48, 64, 80, 96, 112)
SWEEP_CODES = BINARY_CODES + THERMOMETER_CODES + (127,)

# Largest disagreement allowed between a simulated code and the same code
# built from the others
SUPERPOSITION_TOLERANCE_PS = 0.5


class DelayTableError(ValueError):
    """A delay table that is missing, incomplete or garbled."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DelayTableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DelayTableError(f"{where}: '{text}' is not finite")
    return value


def _code(text, where):
    value = _number(text, where)
    if value != int(value) or not 0 <= value < CODES:
        raise DelayTableError(f"{where}: code '{text}' out of range")
    return int(value)


def _missing(found, wanted, source):
    missing = [code for code in wanted if code not in found]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        more = " ..." if len(missing) > 8 else ""
        raise DelayTableError(f"{source}: {len(missing)} codes missing ({shown}{more})")


def parse_log(text, codes=range(CODES), source="ngspice log"):
    """Delays in ps by code from the lines 'delayrow CODE DR DF SR SF' (seconds).

    A measure that failed leaves its preset of -1, so any delay that is not
    positive is an error, as is a code given twice or one of codes missing.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != ROW_TAG:
            continue
        where = f"{source} line {number}"
        if len(fields) != 2 + len(COLUMNS):
            raise DelayTableError(f"{where}: expected a code and {len(COLUMNS)} delays, got '{line.strip()}'")
        code = _code(fields[1], where)
        if code in rows:
            raise DelayTableError(f"{where}: code {code} given twice")
        values = [_number(field, where) for field in fields[2:]]
        for column, value in zip(COLUMNS, values):
            if value <= 0:
                raise DelayTableError(f"{where}: {column} of code {code} was not measured")
        rows[code] = [value * 1e12 for value in values]
    _missing(rows, codes, source)
    return rows


def _binary_part(rows, index, low):
    """Delay added by the low four bits, from simulated codes where possible."""
    base = rows[0][index]
    if low in rows:
        return rows[low][index] - base
    part = 0.0
    for piece in (low & 8, low & 4, low & 3):
        if piece:
            part += rows[piece][index] - base
    return part


def build_table(rows):
    """Table of every code from the simulated rows.

    Each tap's load is switched by its own bits, so a code's delay is the
    delay of its thermometer level plus what its low bits add at level 0.
    Simulated codes are kept as they are. Returns the table, with a list
    'simulated' of 0 or 1 by code, and the largest disagreement in ps between
    a simulated code and the same code built from the others.
    """
    _missing(rows, SWEEP_CODES, "delay rows")
    table = {column: [] for column in COLUMNS}
    for code in range(CODES):
        level, low = code & ~15, code & 15
        for index, column in enumerate(COLUMNS):
            built = rows[level][index] + _binary_part(rows, index, low)
            table[column].append(rows[code][index] if code in rows else built)
    table["simulated"] = [1 if code in rows else 0 for code in range(CODES)]

    # Compare simulated codes with the same codes built from others
    worst = 0.0
    for index in range(len(COLUMNS)):
        base = rows[0][index]
        for code in rows:
            level, low = code & ~15, code & 15
            if level and low:
                built = rows[level][index] + _binary_part(rows, index, low)
                worst = max(worst, abs(rows[code][index] - built))
        for low, pieces in ((7, (4, 3)), (15, (8, 4, 3))):
            built = base + sum(rows[piece][index] - base for piece in pieces)
            worst = max(worst, abs(rows[low][index] - built))
    return table, worst


def write_table(path, table):
    """Write the table as CSV, delays in ps."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code",) + COLUMNS + ("simulated",))
        for code in range(CODES):
            writer.writerow([code] + [f"{table[column][code]:.3f}" for column in COLUMNS]
                            + [table["simulated"][code]])


def read_table(path):
    """Table written by write_table: {column: [value for codes 0..127]}."""
    path = Path(path)
    if not path.is_file():
        raise DelayTableError(f"{path}: no delay table")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    header = ("code",) + COLUMNS + ("simulated",)
    if not lines or tuple(lines[0]) != header:
        raise DelayTableError(f"{path}: header is not '{','.join(header)}'")
    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(fields) != len(header):
            raise DelayTableError(f"{where}: expected {len(header)} fields, got {len(fields)}")
        code = _code(fields[0], where)
        if code in rows:
            raise DelayTableError(f"{where}: code {code} repeated")
        simulated = fields[-1]
        if simulated not in ("0", "1"):
            raise DelayTableError(f"{where}: simulated must be 0 or 1, got '{simulated}'")
        rows[code] = [_number(field, where) for field in fields[1:-1]] + [int(simulated)]
    _missing(rows, range(CODES), path)
    table = {column: [rows[code][index] for code in range(CODES)]
             for index, column in enumerate(COLUMNS)}
    table["simulated"] = [rows[code][-1] for code in range(CODES)]
    return table


def largest_step(rise, fall):
    """Largest code-to-code change of either edge, in the units given."""
    steps = []
    for delays in (rise, fall):
        if len(delays) < 2:
            raise DelayTableError("a step needs at least two codes")
        steps += [abs(b - a) for a, b in zip(delays, delays[1:])]
    return max(steps)


def delay_range(rise, fall):
    """Last code less the first, the smaller of the two edges."""
    return min(rise[-1] - rise[0], fall[-1] - fall[0])


def decreasing_codes(delays):
    """Codes whose delay is less than that of the code below."""
    return [code for code in range(1, len(delays)) if delays[code] < delays[code - 1]]


def figures(table):
    """Step and range of both lines, in ps."""
    result = {}
    for line in ("deskew", "strobe"):
        rise, fall = table[f"{line}_rise_ps"], table[f"{line}_fall_ps"]
        result[f"{line}_step_ps"] = largest_step(rise, fall)
        result[f"{line}_range_ps"] = delay_range(rise, fall)
    return result
