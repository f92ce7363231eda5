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
ERROR_LINE = re.compile(r"^\[[a-z_]+\] error:")
REASON_LENGTH = 40

# A line that starts as a figure must parse as one, so that a garbled figure is never skipped
FIGURE_START = re.compile(r"^[a-z][a-z0-9_]*\s*=(?!=)")

# Benches whose decks hold no front-end cell, so the factor cannot reach their rows
UNREACHED = {
    "delay": "the delay bench drives the deskew and strobe lines from bench drivers and holds no front-end cell",
    "logic": "the logic bench runs the RTL on the bit-level model",
    "flow": "the flow takes the RTL through OpenROAD",
    "coil": "the coil bench draws and extracts the coil pair alone, without a cell",
}

# Earlier names of benches, whose run folders an older sweep holds
EARLIER_NAME = {"offset": "offset_trim"}

# Design margins beside the rows: bench, figure, whether the least ("min") or the greatest ("max") of
# repeated values is the worst, unit, what it is
DESIGN = (
    ("model", "margin_flip_mv", "min", "mV", "false-flip margin at the preamp input, hysteresis code in use"),
    ("model", "margin_miss_mv", "min", "mV", "missed-pulse margin at the preamp input, hysteresis code in use"),
    ("model", "ring_share", "max", "", "ring after a pulse at the comparator input, share of the pulse"),
    ("model", "preamp_bandwidth_ghz", "min", "GHz", "preamp bandwidth"),
    ("model", "spread_ps", "max", "ps", "comparator delay spread over the pulse heights"),
    ("lane", "setup_ps", "min", "ps", "setup margin at the sampler, transistors"),
    ("lane", "hold_ps", "min", "ps", "hold margin at the sampler, transistors"),
    ("lane", "eye_height_mv", "min", "mV", "eye height at the preamp output, transistors"),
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


@dataclass(frozen=True)
class BenchLog:
    """Figures of one bench log, each name with every value printed under it, and its first error line."""
    figures: dict
    error: str = ""
    last: str = ""


@dataclass(frozen=True)
class Cell:
    """One figure of the table: its value and source, or the reason it has none."""
    value: float | None = None
    source: str = ""
    why: str = ""
    failed: bool = False

    @property
    def text(self):
        if self.value is not None:
            return number(self.value)
        return self.why or "no figure"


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

            # Refuse a place given twice with two values, because no row says which one signoff judged
            key = (record["row"], corner, factor)
            if key in values and values[key] != value:
                raise MarginsError(f"{path}: row {record['row']} at {record['where']} has two values, "
                                   f"{values[key]:g} and {value:g}")
            values[key] = value
    return values


def read_log(path):
    """Figures, first error line and last message of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"bench log {path} not found")
    figures, error, last = {}, "", ""
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        # Read a figure line, or fail on one that does not parse
        if FIGURE_START.match(line):
            match = FIGURE_LINE.match(line)
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MarginsError(f"{path}, line {line_number}: figure line {line!r} does not parse "
                                   "as 'name = number'")
            figures.setdefault(match.group(1), []).append(value)
            continue

        # Keep the first error line and the last message
        if not error and ERROR_LINE.match(line):
            error = line
        last = line
    return BenchLog({name: tuple(values) for name, values in figures.items()}, error, last)


def worst(values, kind):
    """Worst of the values printed under one name, against a lower ('min') or upper ('max') bound."""
    return min(values) if kind == "min" else max(values)


def bench_log(run, bench, corner, factor):
    """Log of one bench run. A run made without --at, such as CI's, serves the factor 1."""
    path = Path(run) / "spec" / bench / f"{corner}_front_wire_scale_{factor:.1f}" / "command.log"
    plain = Path(run) / "spec" / bench / corner / "command.log"
    return plain if factor == 1.0 and not path.is_file() and plain.is_file() else path


def plain_words(text):
    """A log line cut short, with no reStructuredText markup."""
    text = re.sub(r"^\[[a-z_]+\]\s*", "", text)
    text = re.sub(r"[`*|\\]", "", text)
    text = re.sub(r"_+(?=\W|$)", "", text)
    words = text.split()
    kept = []
    while words and len(" ".join(kept + words[:1])) <= REASON_LENGTH:
        kept.append(words.pop(0))
    if not words:
        return " ".join(kept)
    return (" ".join(kept).rstrip(" ,;:.") or words[0][:REASON_LENGTH]) + "..."


class Run:
    """One sweep folder: its values.csv and the logs of its bench runs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.logs = {}
        self.disagreements = []
        self.renamed = set()

    def log(self, bench, corner, factor):
        """The bench log of one run, or the reason it cannot be read."""
        key = (bench, corner, factor)
        if key not in self.logs:
            path = bench_log(self.folder, bench, corner, factor)
            if not path.parent.is_dir():
                self.logs[key] = "no run folder"
            elif not path.is_file():
                self.logs[key] = "no command.log in its run folder"
            else:
                try:
                    self.logs[key] = read_log(path)
                except OSError as error:
                    self.logs[key] = f"command.log unreadable ({error.strerror or 'no reason given'})"
        return self.logs[key]

    def cell(self, bench, figure, kind, corner, factor, row=None):
        """One figure of this run, from values.csv for a row where it has one, or else from the log."""
        log = self.log(bench, corner, factor)
        if log == "no run folder" and bench in EARLIER_NAME:
            earlier = self.log(EARLIER_NAME[bench], corner, factor)
            if earlier != "no run folder":
                log = earlier
                self.renamed.add(bench)
        failed = isinstance(log, BenchLog) and bool(log.error)
        printed = log.figures.get(figure) if isinstance(log, BenchLog) else None
        logged = worst(printed, kind) if printed else None

        # Keep values.csv's figure where both hold one, because it is the value that signoff itself judged
        # for the row and wrote to the sweep's table.md. A log that differs is reported.
        if row is not None and (row, corner, factor) in self.values:
            value = self.values[(row, corner, factor)]
            if logged is not None and not math.isclose(value, logged, rel_tol=1e-6, abs_tol=1e-12):
                self.disagreements.append(f"{row} at {corner}, factor {factor:g}: values.csv {value:g}, "
                                          f"log {logged:g}")
            return Cell(value, "values.csv", failed=failed)
        if logged is not None:
            return Cell(logged, "log", failed=failed)

        # Say why there is no figure
        if not isinstance(log, BenchLog):
            return Cell(why=log)
        if log.error:
            return Cell(why=f"not printed; {plain_words(log.error)}", failed=True)
        if log.last:
            return Cell(why=f"not printed; log: {plain_words(log.last)}")
        return Cell(why="not printed; no message in its log")


def sweep_cell(runs, bench, figure, kind, corner, factor, row=None):
    """A figure from the runs, a later run serving over an earlier one, or every run's reason."""
    found, misses = None, []
    for run in runs:
        cell = run.cell(bench, figure, kind, corner, factor, row)
        if cell.value is not None:
            found = cell
        else:
            misses.append(cell)
    if found is not None:
        return found
    reasons = dict.fromkeys(cell.why for cell in misses)
    return Cell(why="; ".join(reasons), failed=any(cell.failed for cell in misses))


def row_cells(runs, rows):
    """Cells of every reached row: {(row, corner, factor): Cell}."""
    return {(row.name, corner, factor): sweep_cell(runs, row.bench, row.figure, row.kind, corner, factor, row.name)
            for row in rows if row.bench not in UNREACHED for corner in row.corners for factor in FACTORS}


def design_cells(runs):
    """Cells of the design margins: {(bench.figure, corner, factor): Cell}."""
    return {(f"{bench}.{name}", corner, factor): sweep_cell(runs, bench, name, kind, corner, factor)
            for bench, name, kind, *_ in DESIGN for corner in CORNERS for factor in FACTORS}


def number(value, digits=4):
    return "no figure" if value is None else f"{value:.{digits}g}"


def row_table(rows, cells):
    """Lines of the row table and the list of rows without a figure or whose bench failed."""
    lines, missing, broken = [], [], []
    for row in rows:
        if row.bench in UNREACHED:
            continue
        for corner in row.corners:
            at = [cells.get((row.name, corner, factor), Cell()) for factor in FACTORS]
            values = [cell.value for cell in at]
            missing += [f"{row.name} at {corner}, factor {f:g}" for f, v in zip(FACTORS, values) if v is None]
            broken += [f"{row.name} at {corner}, factor {f:g}, whose bench failed"
                       for f, cell in zip(FACTORS, at) if cell.failed and cell.value is not None]
            margins = [None if v is None else row.margin(v) for v in values]
            status = "no figure" if None in values else ("met" if margins[1] >= 0 else "missed")
            if any(cell.failed for cell in at) and status != "no figure":
                status = "bench failed"
            if row.stretch and status != "no figure":
                status += " (stretch)"
            lines.append([row.name, corner, f"{row.limit_text} {row.unit}".strip(), *(cell.text for cell in at),
                          *map(number, margins), status])
    return lines, missing + broken


def design_table(cells):
    lines, missing = [], []
    for bench, name, _, unit, _ in DESIGN:
        for corner in CORNERS:
            at = [cells.get((f"{bench}.{name}", corner, factor), Cell()) for factor in FACTORS]
            missing += [f"{bench}.{name} at {corner}, factor {f:g}"
                        for f, cell in zip(FACTORS, at) if cell.value is None]
            move = None if any(cell.value is None for cell in at) else at[1].value - at[0].value
            lines.append([f"{bench}.{name}", corner, unit, *(cell.text for cell in at), number(move, 3)])
    return lines, missing


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def format_line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule, *map(format_line, lines), rule])


def log_counts(cells, bench_of):
    """Figures read from bench logs, counted by bench and factor."""
    counts = {}
    for (name, _, factor), cell in cells.items():
        if cell.source == "log":
            counts[(bench_of[name], factor)] = counts.get((bench_of[name], factor), 0) + 1
    return counts


def write_table(runs, out, source, rows=None):
    """Write the margins tables from the sweep folders; returns what had no figure."""
    rows = read_rows() if rows is None else rows
    runs = [Run(folder) for folder in runs]

    # Gather the figures
    cells = row_cells(runs, rows)
    design = design_cells(runs)
    counts = log_counts(cells, {row.name: row.bench for row in rows})
    design_counts = log_counts(design, {f"{bench}.{name}": bench for bench, name, *_ in DESIGN})
    for what, found in (("row", counts), ("design", design_counts)):
        for (bench, factor), count in sorted(found.items()):
            print(f"[margins] {count} {what} figures of {bench} at factor {factor:g} read from its logs",
                  file=sys.stderr)
    for run in runs:
        for item in run.disagreements:
            print(f"[margins] note: the log differs from values.csv, which is kept: {item}", file=sys.stderr)

    # Build the document
    rows_lines, rows_missing = row_table(rows, cells)
    design_lines, design_missing = design_table(design)
    unreached = sorted({row.name for row in rows if row.bench in UNREACHED})
    from_logs = sum(counts.values())
    text = [
        ".. Generated by benches/margins.py from the sweep of 'make margins'; do not edit.",
        "",
        f"Sweep: {source}. Schematic figures at the five corners, front-end wire load at 1 and 2 times. "
        "The model bench's figures are those of the model characterised on the schematic. "
        + " ".join(f"The {bench} bench ran under its earlier name {EARLIER_NAME[bench]}."
                   for bench in sorted(set().union(*(run.renamed for run in runs))))
        + " A row's figure comes from the sweep's values.csv, or where that has none, from the command.log"
        f" of its bench run ({from_logs} of the {len(cells)} figures of the first table, and every figure of"
        " the second). Where neither holds a figure, its cell gives the reason: a missing run folder or log, or"
        " that the bench printed no such figure, followed by the log's first error line or, if it has none, by"
        " its last message after 'log'.",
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
