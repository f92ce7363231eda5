#!/usr/bin/env python3
"""Front-end wire-load margins table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gurd.limits.toml"
CONFIG = ROOT / "signoff" / "gurd.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FACTORS = (1.0, 2.0)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# Benches whose decks hold no front-end cell, so the factor cannot reach their rows
UNREACHED = {
    "delay": "the delay bench drives the deskew and strobe lines from bench drivers and holds no front-end cell",
    "logic": "the logic bench runs the RTL on the bit-level model",
    "flow": "the flow takes the RTL through OpenROAD",
}

# Rows whose figures come from a bench of another name, because no CI row may read that bench yet
BENCH_OF_ROW = {"offset": "offset_trim"}
ERROR_LINE = re.compile(r"^\[[a-z_]+\] error:")

# Design margins beside the rows: bench, figure, unit, what it is
DESIGN = (
    ("model", "margin_flip_mv", "mV", "false-flip margin at the preamp input, hysteresis code in use"),
    ("model", "margin_miss_mv", "mV", "missed-pulse margin at the preamp input, hysteresis code in use"),
    ("model", "ring_share", "", "ring after a pulse at the comparator input, share of the pulse"),
    ("model", "preamp_bandwidth_ghz", "GHz", "preamp bandwidth"),
    ("model", "spread_ps", "ps", "comparator delay spread over the pulse heights"),
    ("lane", "setup_ps", "ps", "setup margin at the sampler, transistors"),
    ("lane", "hold_ps", "ps", "hold margin at the sampler, transistors"),
    ("lane", "eye_height_mv", "mV", "eye height at the preamp output, transistors"),
)


class MarginsError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    bound: float
    kind: str
    unit: str
    corners: tuple
    stretch: bool

    def margin(self, value):
        """Distance from the limit, positive when the row is met."""
        return value - self.bound if self.kind == "min" else self.bound - value

    @property
    def limit_text(self):
        return f"{'at least' if self.kind == 'min' else 'at most'} {self.bound:g}"


def read_rows(paths=(LIMITS, CONFIG)):
    """Every [[spec]] row of the limits and of the project's configuration."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MarginsError(f"configuration {path} not found")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MarginsError(f"{path} is not valid TOML: {error}") from None
        for spec in data.get("spec", []):
            kinds = [k for k in ("min", "max") if k in spec]
            if len(kinds) != 1 or "." not in spec.get("figure", ""):
                raise MarginsError(f"{path}: row {spec.get('name')!r} needs a BENCH.NAME figure and one bound")
            bench, figure = spec["figure"].split(".", 1)
            rows.append(Row(spec["name"], bench, figure, float(spec[kinds[0]]), kinds[0], spec.get("unit", ""),
                            tuple(spec.get("corners", CORNERS)), bool(spec.get("stretch", False))))
    return rows


def parse_where(text):
    """Corner and factor of a values.csv place, such as 'tt front_wire_scale=2.0'."""
    parts = text.split()
    if not parts or parts[0] not in CORNERS:
        raise MarginsError(f"unknown place {text!r}")
    factor = 1.0
    for part in parts[1:]:
        name, _, value = part.partition("=")
        if name != "front_wire_scale":
            raise MarginsError(f"unexpected setting {part!r} in place {text!r}")
        try:
            factor = float(value)
        except ValueError:
            raise MarginsError(f"front_wire_scale {value!r} is not a number") from None
    return parts[0], factor


def read_values(path):
    """Row figures of one run: {(row, corner, factor): value}."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"values file {path} not found")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginsError(f"{path} has no row, where and value columns")
        for record in reader:
            corner, factor = parse_where(record["where"])
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MarginsError(f"{path}: value {record['value']!r} of row {record['row']} is not a number") from None
            if not math.isfinite(value):
                raise MarginsError(f"{path}: value of row {record['row']} is not finite")
            values[(record["row"], corner, factor)] = value
    return values


def read_figures(path):
    """Figures that a bench printed, 'name = number' a line."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"bench log {path} not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def logged_values(run, rows):
    """Row figures that a bench of another name printed, and the places where that bench failed.

    Returns ({(row, corner, factor): value}, {(row, corner, factor)}). A bench that failed may still
    have printed its figures, which are kept, so that the table shows them beside the failure.
    """
    values, failed = {}, set()
    for row in rows:
        bench = BENCH_OF_ROW.get(row.bench)
        if bench is None:
            continue
        for corner in row.corners:
            for factor in FACTORS:
                path = bench_log(run, bench, corner, factor)
                if not path.is_file():
                    continue
                lines = path.read_text(errors="replace").splitlines()
                key = (row.name, corner, factor)
                if any(ERROR_LINE.match(line.strip()) for line in lines):
                    failed.add(key)
                else:
                    failed.discard(key)
                value = read_figures(path).get(row.figure)
                if value is not None:
                    values[key] = value
    return values, failed


def bench_log(run, bench, corner, factor):
    """Log of one bench run. A run made without --at, such as CI's, serves the factor 1."""
    path = Path(run) / "spec" / bench / f"{corner}_front_wire_scale_{factor:.1f}" / "command.log"
    plain = Path(run) / "spec" / bench / corner / "command.log"
    return plain if factor == 1.0 and not path.is_file() and plain.is_file() else path


def number(value, digits=4):
    return "no figure" if value is None else f"{value:.{digits}g}"


def row_table(rows, values, failed=frozenset()):
    """Lines of the row table and the list of rows without a figure or whose bench failed."""
    lines, missing = [], []
    for row in rows:
        if row.bench in UNREACHED:
            continue
        for corner in row.corners:
            at = [values.get((row.name, corner, factor)) for factor in FACTORS]
            missing += [f"{row.name} at {corner}, factor {f:g}" for f, v in zip(FACTORS, at) if v is None]
            margins = [None if v is None else row.margin(v) for v in at]
            broken = [f for f in FACTORS if (row.name, corner, f) in failed]
            missing += [f"{row.name} at {corner}, factor {f:g}, whose bench failed" for f in broken]
            status = "no figure" if None in at else ("met" if margins[1] >= 0 else "missed")
            if broken and status != "no figure":
                status = "bench failed"
            if row.stretch and status != "no figure":
                status += " (stretch)"
            lines.append([row.name, corner, f"{row.limit_text} {row.unit}".strip(), *map(number, at),
                          *map(number, margins), status])
    return lines, missing


def design_table(figures):
    lines, missing = [], []
    for bench, name, unit, _ in DESIGN:
        for corner in CORNERS:
            at = [figures.get((bench, corner, factor), {}).get(name) for factor in FACTORS]
            missing += [f"{bench}.{name} at {corner}, factor {f:g}" for f, v in zip(FACTORS, at) if v is None]
            move = None if None in at else at[1] - at[0]
            lines.append([f"{bench}.{name}", corner, unit, *map(number, at), number(move, 3)])
    return lines, missing


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def format_line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule, *map(format_line, lines), rule])


def write_table(runs, out, source, rows=None):
    """Write the margins tables from the sweep folders; returns what had no figure."""
    rows = read_rows() if rows is None else rows
    values, figures, failed = {}, {}, set()
    for run in map(Path, runs):
        values.update(read_values(run / "spec" / "values.csv"))
        logged, broken = logged_values(run, rows)
        values.update(logged)
        failed = (failed - set(logged)) | broken
        for bench in sorted({bench for bench, *_ in DESIGN}):
            for corner in CORNERS:
                for factor in FACTORS:
                    path = bench_log(run, bench, corner, factor)
                    if path.is_file():
                        figures[(bench, corner, factor)] = read_figures(path)
    rows_lines, rows_missing = row_table(rows, values, failed)
    design_lines, design_missing = design_table(figures)
    unreached = sorted({row.name for row in rows if row.bench in UNREACHED})
    text = [
        ".. Generated by benches/margins.py from the sweep of 'make margins'; do not edit.",
        "",
        f"Sweep: {source}. Schematic figures at the five corners, front-end wire load at 1 and 2 times. "
        + " ".join(f"The {row} rows come from the bench {bench}, which CI does not run."
                   for row, bench in BENCH_OF_ROW.items()),
        "",
        rst_table(["row", "corner", "limit", "at 1", "at 2", "margin at 1", "margin at 2", "status at 2"], rows_lines),
        "",
        rst_table(["figure", "corner", "unit", "at 1", "at 2", "move"], design_lines),
        "",
        "Rows the factor does not reach: " + ", ".join(unreached) + ". "
        + " ".join(f"The {bench} rows are not rerun because {why}." for bench, why in UNREACHED.items()),
        "",
    ]
    missing = rows_missing + design_missing
    if missing:
        text += ["No figure, or a failed bench: " + "; ".join(missing) + ".", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins table of the front-end wire-load sweep")
    parser.add_argument("out", help="reStructuredText file to write")
    parser.add_argument("runs", nargs="+", help="out folders of the signoff sim sweep, or of a whole run at the factor 1")
    parser.add_argument("--source", required=True, help="what the sweep ran, such as the commit")
    args = parser.parse_args(argv)
    print(f"[margins] reading {', '.join(args.runs)}", file=sys.stderr)
    try:
        missing = write_table(args.runs, args.out, args.source)
    except MarginsError as error:
        print(f"[margins] error: {error}", file=sys.stderr)
        return 1
    print(f"[margins] wrote {args.out}", file=sys.stderr)
    if missing:
        print(f"[margins] {len(missing)} figures missing: {'; '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
