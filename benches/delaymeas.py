"""Delay line measurement."""

import csv
import math
from pathlib import Path

import numpy

CODES = 128
LINES = ("deskew", "strobe")
EDGES = ("rise", "fall")
COLUMNS = tuple(f"{line}_{edge}_ps" for line in LINES for edge in EDGES)
FLAGS = tuple(f"{line}_simulated" for line in LINES)
ROW_TAG = "delayrow"

# Codes simulated by default on the deskew line: every binary carry at the
# first thermometer level and both ends of every thermometer level
SWEEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15) + tuple(code for level in range(16, CODES, 16)
                                                for code in (level, level + 15))

# Codes simulated by default on the strobe line, which differs from the
# deskew line only in its load
STROBE_CODES = (0, 15, 16, 127)

# Largest disagreement allowed between a simulated code and the same code
# built from others
BUILD_TOLERANCE_PS = 0.5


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
    """{code: (rise, fall)} in ps from the lines 'delayrow CODE RISE FALL' (seconds).

    A measure that failed leaves its preset of -1, so any delay that is not
    positive is an error, as is a code given twice or one of codes missing.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != ROW_TAG:
            continue
        where = f"{source} line {number}"
        if len(fields) != 2 + len(EDGES):
            raise DelayTableError(f"{where}: expected a code and {len(EDGES)} delays, got '{line.strip()}'")
        code = _code(fields[1], where)
        if code in rows:
            raise DelayTableError(f"{where}: code {code} given twice")
        values = [_number(field, where) for field in fields[2:]]
        for edge, value in zip(EDGES, values):
            if value <= 0:
                raise DelayTableError(f"{where}: {edge} delay of code {code} was not measured")
        rows[code] = tuple(value * 1e12 for value in values)
    _missing(rows, codes, source)
    return rows


def _low_bits(rows, index):
    """Delay added by each value of the low four bits at level 0.

    All binary loads sit on one tap, so what they add is a smooth function of
    the code. Simulated values are kept and the others come from a cubic fit
    through them. Returns the 16 values and the largest fit residual in ps.
    """
    base = rows[0][index]
    known = sorted(low for low in rows if low < 16)
    added = [rows[low][index] - base for low in known]
    fit = numpy.polyfit(known, added, 3)
    residual = max(abs(value - numpy.polyval(fit, low)) for low, value in zip(known, added))
    values = [rows[low][index] - base if low in rows else float(numpy.polyval(fit, low))
              for low in range(16)]
    return values, residual


def build_line(rows):
    """Every code of one line from its simulated rows.

    A code's delay is that of its thermometer level plus what its low bits
    add. The low bits add a little more where the units are on, so at each
    level their delays are scaled to meet the simulated top code of the level.
    Simulated codes are kept as they are. Returns {"rise": [...], "fall":
    [...], "simulated": [0 or 1, ...]} by code, and the largest residual in
    ps of the fit through the simulated low codes.
    """
    _missing(rows, SWEEP_CODES, "delay rows")
    table = {"simulated": [1 if code in rows else 0 for code in range(CODES)]}
    worst = 0.0
    for index, edge in enumerate(EDGES):
        low_bits, residual = _low_bits(rows, index)
        worst = max(worst, residual)
        table[edge] = []
        for level in range(0, CODES, 16):
            scale = (rows[level + 15][index] - rows[level][index]) / low_bits[15]
            for code in range(level, level + 16):
                built = rows[level][index] + scale * low_bits[code - level]
                table[edge].append(rows[code][index] if code in rows else built)
    return table, worst


def follow_line(reference, rows):
    """A line that differs from reference only after its last tap.

    Its delay is the reference delay plus an offset that runs straight from
    code 0 to code 127, both of which must be in rows. Simulated rows are
    kept. Returns the table as build_line does and the largest disagreement
    in ps between a simulated row and the offset line.
    """
    _missing(rows, (0, CODES - 1), "delay rows")
    table = {}
    worst = 0.0
    for index, edge in enumerate(EDGES):
        first = rows[0][index] - reference[edge][0]
        last = rows[CODES - 1][index] - reference[edge][CODES - 1]
        built = [reference[edge][code] + first + (last - first) * code / (CODES - 1)
                 for code in range(CODES)]
        for code, values in rows.items():
            worst = max(worst, abs(values[index] - built[code]))
        table[edge] = [rows[code][index] if code in rows else built[code] for code in range(CODES)]
    table["simulated"] = [1 if code in rows else 0 for code in range(CODES)]
    return table, worst


def join(lines):
    """One table from {"deskew": line table, "strobe": line table}."""
    table = {}
    for line in LINES:
        for edge in EDGES:
            table[f"{line}_{edge}_ps"] = list(lines[line][edge])
        table[f"{line}_simulated"] = list(lines[line]["simulated"])
    return table


def write_table(path, table):
    """Write the table as CSV, delays in ps."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code",) + COLUMNS + FLAGS)
        for code in range(CODES):
            writer.writerow([code] + [f"{table[column][code]:.3f}" for column in COLUMNS]
                            + [table[flag][code] for flag in FLAGS])


def read_table(path):
    """Table written by write_table: {column: [value for codes 0..127]}."""
    path = Path(path)
    if not path.is_file():
        raise DelayTableError(f"{path}: no delay table")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    header = ("code",) + COLUMNS + FLAGS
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
        flags = fields[1 + len(COLUMNS):]
        if any(flag not in ("0", "1") for flag in flags):
            raise DelayTableError(f"{where}: a simulated flag is not 0 or 1")
        rows[code] = [_number(field, where) for field in fields[1:1 + len(COLUMNS)]] + [int(flag) for flag in flags]
    _missing(rows, range(CODES), path)
    return {name: [rows[code][index] for code in range(CODES)]
            for index, name in enumerate(COLUMNS + FLAGS)}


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
    for line in LINES:
        rise, fall = table[f"{line}_rise_ps"], table[f"{line}_fall_ps"]
        result[f"{line}_step_ps"] = largest_step(rise, fall)
        result[f"{line}_range_ps"] = delay_range(rise, fall)
    return result
