"""Coil layout"""

import argparse
import math
import os
import shutil
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GEOMETRY_FILE = Path(__file__).resolve().parent / "geometry.toml"

# GDS layers, from the layer map in $FLOW_HOME/platforms/asap7/KLayout/asap7.lyt
M8 = (80, 0)
V8 = (85, 0)
M9 = (90, 0)
M9_LABEL = (90, 2)
M9_PIN = (90, 251)

# One file and one top cell a die, because the DRC deck reads a single top cell
DIES = {"memory_die": "tx", "host_die": "rx"}
DRC_DECK = Path("platforms") / "asap7" / "drc" / "asap7.lydrc"
DRC_TIMEOUT_S = 600

# ASAP7 design rule manual, M8-M9 design rules (M8.W.5, M8.S.1 to M8.S.8). The kit's DRC deck
# shrinks twice by 1 um for M8.W.5 and M9.W.5, so it flags only strips over 4 um; the 2 um limit is held here.
MAX_STRIP_UM = 2.0
MIN_STRIP_UM = 0.04
SPACING_BINS = ((1.0, 1.0), (0.5, 0.5), (0.12, 0.12), (0.08, 0.08), (0.0, 0.04))

TAIL_UM = 4.0
VIA_UM = 0.04
VIA_PITCH_UM = 0.1
DBU = 0.001

FIELDS = {
    "coil": {"outer_um": float, "turns": int, "turn_pitch_um": float,
             "strip_width_um": float, "strips": int, "strip_gap_um": float},
    "array": {"pitch_um": float},
    "feed": {"length_um": float},
}


class GeometryError(ValueError):
    pass


class DrcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    outer_um: float
    turns: int
    turn_pitch_um: float
    strip_width_um: float
    strips: int
    strip_gap_um: float
    pitch_um: float
    feed_length_um: float

    @property
    def trace_um(self):
        return self.strips * self.strip_width_um + (self.strips - 1) * self.strip_gap_um

    def half_side(self, turn):
        return (self.outer_um - self.trace_um) / 2 - turn * self.turn_pitch_um


@dataclass(frozen=True)
class Piece:
    """Straight strip piece, drawn in the direction of current from p to n."""
    x0: float
    y0: float
    x1: float
    y1: float
    layers: tuple


def min_spacing(width_um):
    return next(space for edge, space in SPACING_BINS if width_um >= edge)


def load_geometry(path=GEOMETRY_FILE):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"geometry file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"geometry file {path} is not valid TOML: {error}") from None

    # Check every table and key
    values = {}
    for table, keys in FIELDS.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise GeometryError(f"geometry file {path} has no [{table}] table")
        unknown = set(section) - set(keys)
        if unknown:
            raise GeometryError(f"geometry file {path}: unknown key(s) {sorted(unknown)} in [{table}]")
        for key, kind in keys.items():
            value = section.get(key)
            if value is None:
                raise GeometryError(f"geometry file {path}: [{table}] {key} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or (kind is int and not isinstance(value, int)):
                raise GeometryError(f"geometry file {path}: [{table}] {key} = {value!r} is not {kind.__name__}")
            if value <= 0 or not math.isfinite(value):
                raise GeometryError(f"geometry file {path}: [{table}] {key} = {value} must be positive")
            values["feed_length_um" if table == "feed" else key] = kind(value)
    geometry = Geometry(**values)

    # Check the drawing rules and the fit of the spiral
    width, gap = geometry.strip_width_um, geometry.strip_gap_um
    problems = []
    if not MIN_STRIP_UM <= width <= MAX_STRIP_UM:
        problems.append(f"strip width {width} um outside {MIN_STRIP_UM} to {MAX_STRIP_UM} um")
    if geometry.strips > 1 and gap < min_spacing(width):
        problems.append(f"strip gap {gap} um under the {min_spacing(width)} um spacing rule")
    if geometry.turn_pitch_um - geometry.trace_um < min_spacing(width):
        problems.append(f"turn pitch {geometry.turn_pitch_um} um leaves under {min_spacing(width)} um between turns")
    if geometry.half_side(geometry.turns) < geometry.turn_pitch_um:
        problems.append("the turns leave no room for the inner tail")
    if geometry.pitch_um < geometry.outer_um + min_spacing(width):
        problems.append(f"array pitch {geometry.pitch_um} um overlaps the coils")
    if problems:
        raise GeometryError(f"geometry file {path}: " + "; ".join(problems))
    return geometry


def centreline(geometry):
    """Square spiral, counter-clockwise from the outer tail to the inner tail."""
    h = geometry.half_side
    x_outer, x_inner = geometry.turn_pitch_um / 2, -geometry.turn_pitch_um / 2
    y_end = -geometry.outer_um / 2 - TAIL_UM
    points = [(x_outer, y_end), (x_outer, -h(0))]
    for turn in range(geometry.turns):
        points += [(h(turn), -h(turn)), (h(turn), h(turn)), (-h(turn), h(turn)), (-h(turn), -h(turn + 1))]
    points += [(x_inner, -h(geometry.turns)), (x_inner, y_end)]
    return points


def offset(points, distance):
    """Polyline moved sideways to its left, mitred at the corners."""
    def normal(a, b):
        length = math.dist(a, b)
        return (-(b[1] - a[1]) / length, (b[0] - a[0]) / length)
    normals = [normal(a, b) for a, b in zip(points, points[1:])]
    shifted = []
    for i, (x, y) in enumerate(points):
        nx, ny = normals[max(i - 1, 0)]
        if 0 < i < len(points) - 1:
            nx, ny = nx + normals[i][0], ny + normals[i][1]
        shifted.append((x + distance * nx, y + distance * ny))
    return shifted


def strip_offsets(geometry):
    step = geometry.strip_width_um + geometry.strip_gap_um
    return [(k - (geometry.strips - 1) / 2) * step for k in range(geometry.strips)]


def coil_pieces(geometry):
    # Crossing box where the inner tail passes over the inner turns
    half_trace = geometry.trace_um / 2
    clear = geometry.strip_gap_um
    x_tail = -geometry.turn_pitch_um / 2
    box_x = (x_tail - half_trace - clear, x_tail + half_trace + clear)
    box_y = (-geometry.half_side(1) - half_trace - clear,
             -geometry.half_side(geometry.turns - 1) + half_trace + clear)
    margin = geometry.strip_width_um / 2

    # Split each strip where it enters the box: turns stay on M8, the tail goes on M9
    pieces = []
    for distance in strip_offsets(geometry):
        points = offset(centreline(geometry), distance)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            horizontal = abs(y1 - y0) < 1e-9
            run = (x0, x1) if horizontal else (y0, y1)
            across, (low, high), alone = (y0, box_y, (M8,)) if horizontal else (x0, box_x, (M9,))
            inside = box_x if horizontal else box_y
            cuts = []
            if low < across < high:
                cuts = [c for c in (inside[0] - margin, inside[1] + margin) if min(run) < c < max(run)]
            stops = sorted([run[0], *cuts, run[1]], reverse=run[1] < run[0])
            for a, b in zip(stops, stops[1:]):
                middle = (a + b) / 2
                layers = alone if cuts and inside[0] - margin < middle < inside[1] + margin else (M8, M9)
                pieces.append(Piece(a, y0, b, y0, layers) if horizontal else Piece(x0, a, x0, b, layers))
    return pieces


def feed_pieces(geometry):
    """Go trace up into the outer tail, return trace down from the inner tail."""
    y_end = -geometry.outer_um / 2 - TAIL_UM
    y_far = y_end - geometry.feed_length_um
    x_go, x_return = geometry.turn_pitch_um / 2, -geometry.turn_pitch_um / 2
    pieces = []
    for distance in strip_offsets(geometry):
        # The go trace runs upwards, so its left is -x; the return runs downwards
        pieces.append(Piece(x_go - distance, y_far, x_go - distance, y_end, (M8, M9)))
        pieces.append(Piece(x_return + distance, y_end, x_return + distance, y_far, (M8, M9)))
    return pieces


def draw(cell, layout, pieces, width, via_cell):
    for piece in pieces:
        path = db.DPath([db.DPoint(piece.x0, piece.y0), db.DPoint(piece.x1, piece.y1)], width, width / 2, width / 2)
        for layer in piece.layers:
            cell.shapes(layout.layer(*layer)).insert(path)

        # Strap M8 to M9 with a row of cuts near each end
        if len(piece.layers) == 2:
            count = int((width - VIA_UM) / VIA_PITCH_UM) + 1
            span = (count - 1) * VIA_PITCH_UM
            dx, dy = piece.x1 - piece.x0, piece.y1 - piece.y0
            length = math.hypot(dx, dy)
            ux, uy = dx / length, dy / length

            # Keep each row a cut pitch clear of the corner square, where it would crowd the next piece's row
            inset = width / 2 + VIA_PITCH_UM
            rows = ((piece.x0 + ux * inset, piece.y0 + uy * inset), (piece.x1 - ux * inset, piece.y1 - uy * inset))
            for x, y in rows:
                start = db.DVector(x + uy * span / 2, y - ux * span / 2)
                step = db.DVector(-uy * VIA_PITCH_UM, ux * VIA_PITCH_UM)
                cell.insert(db.DCellInstArray(via_cell.cell_index(), db.DTrans(start), step, db.DVector(), count, 1))


def terminals(geometry):
    """Strip ends of each terminal, relative to the coil centre: coil p and n, feed p and n far ends."""
    y_end = -geometry.outer_um / 2 - TAIL_UM
    y_far = y_end - geometry.feed_length_um
    x_outer, x_inner = geometry.turn_pitch_um / 2, -geometry.turn_pitch_um / 2
    offsets = strip_offsets(geometry)
    return {
        "coil": {"p": [(x_outer - d, y_end) for d in offsets], "n": [(x_inner + d, y_end) for d in offsets]},
        "feed": {"p": [(x_outer - d, y_far) for d in offsets], "n": [(x_inner + d, y_far) for d in offsets]},
    }


def build(geometry, die):
    """One die's coils (and feed lines on the memory die) under a single top cell."""
    if die not in DIES:
        raise GeometryError(f"unknown die {die}, expected one of {sorted(DIES)}")
    prefix = DIES[die]
    layout = db.Layout()
    layout.dbu = DBU
    via = layout.create_cell("v8_cut")
    via.shapes(layout.layer(*V8)).insert(db.DBox(-VIA_UM / 2, -VIA_UM / 2, VIA_UM / 2, VIA_UM / 2))
    cells = [layout.create_cell("coil")]
    draw(cells[0], layout, coil_pieces(geometry), geometry.strip_width_um, via)
    if prefix == "tx":
        cells.append(layout.create_cell("feed"))
        draw(cells[1], layout, feed_pieces(geometry), geometry.strip_width_um, via)

    # Victim in the middle, neighbours one array pitch to each side
    top = layout.create_cell(die)
    label, pin = layout.layer(*M9_LABEL), layout.layer(*M9_PIN)
    ends = terminals(geometry)
    half = geometry.strip_width_um / 2
    for index, x in enumerate((0.0, -geometry.pitch_um, geometry.pitch_um)):
        name = f"{prefix}{index}"
        for cell in cells:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
        top.shapes(label).insert(db.DText(name, db.DTrans(x, 0.0)))

        # Pin every strip end of both terminals; the feed and its coil tail are one net, so share a name
        for part in ("coil", "feed")[:len(cells)]:
            for side in ("p", "n"):
                for px, py in ends[part][side]:
                    top.shapes(pin).insert(db.DBox(x + px - half, py - half, x + px + half, py + half))
                    top.shapes(label).insert(db.DText(f"{name}_{side}", db.DTrans(x + px, py)))
    return layout


def write_gds(folder, geometry=None):
    """One GDS a die in folder; returns the paths by die."""
    geometry = geometry or load_geometry()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for die in DIES:
        paths[die] = folder / f"{die}.gds"
        build(geometry, die).write(str(paths[die]))
    return paths


# Design rule check

def drc_deck(environ=os.environ):
    flow = environ.get("FLOW_HOME", "")
    if not flow:
        raise DrcError("FLOW_HOME is not set, so the ASAP7 DRC deck cannot be found")
    deck = Path(flow) / DRC_DECK
    if not deck.is_file():
        raise DrcError(f"DRC deck {deck} not found")
    return deck


def read_drc_report(path, top_cell):
    """Item count per rule in a KLayout report database; the report must be of top_cell."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"DRC report {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"DRC report {path} cannot be parsed: {error}") from None
    if root.tag != "report-database":
        raise DrcError(f"DRC report {path} is not a report database (root {root.tag})")
    found = (root.findtext("top-cell") or "").strip()
    if found != top_cell:
        raise DrcError(f"DRC report {path} is of top cell {found or 'none'}, expected {top_cell}")
    items = root.find("items")
    if items is None:
        raise DrcError(f"DRC report {path} has no items section")

    # Count items by rule; the database quotes a category name that holds dots
    counts = Counter()
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip()
        if len(category) > 1 and category[0] == category[-1] == "'":
            category = category[1:-1]
        if not category:
            raise DrcError(f"DRC report {path} has an item without a category")
        counts[category] += 1
    return counts


def run_drc(gds, top_cell, report, deck=None, klayout=None):
    """Run the kit's DRC deck on one die; returns the item count per rule."""
    deck = Path(deck) if deck else drc_deck()
    klayout = klayout or shutil.which("klayout")
    if not klayout:
        raise DrcError("klayout is not on PATH, so the DRC cannot run")
    report = Path(report)
    report.unlink(missing_ok=True)
    logfile = report.with_suffix(".log")
    command = [klayout, "-b", "-r", str(deck), "-rd", f"in_gds={Path(gds).resolve()}",
               "-rd", f"report_file={report.resolve()}"]
    try:
        with open(logfile, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=DRC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DrcError(f"DRC of {gds} timed out after {DRC_TIMEOUT_S} s (see {logfile})") from None
    if result.returncode != 0:
        raise DrcError(f"DRC of {gds} exited with code {result.returncode} (see {logfile})")
    return read_drc_report(report, top_cell)


def describe(counts):
    return ", ".join(f"{count} of {rule}" for rule, count in sorted(counts.items()))


def draw_and_check(folder, geometry=None, log=print):
    """Draw both dies and pass each through DRC; returns the paths and the item count by die."""
    paths = write_gds(folder, geometry)
    items = {}
    for die, gds in paths.items():
        counts = run_drc(gds, die, Path(folder) / f"{die}_drc.lyrdb")
        items[die] = sum(counts.values())
        log(f"DRC of {gds.name}: {items[die]} items")
        if counts:
            raise DrcError(f"DRC of {gds} gives {items[die]} items: {describe(counts)}")
    return paths, items


def main():
    parser = argparse.ArgumentParser(description="Draw the Gurd coil pairs as one GDS a die and check them")
    parser.add_argument("--geometry", default=str(GEOMETRY_FILE))
    parser.add_argument("--out", default="build/channel/layout")
    args = parser.parse_args()
    try:
        paths, _ = draw_and_check(args.out, load_geometry(args.geometry))
    except (GeometryError, DrcError) as error:
        print(f"layout: error: {error}")
        return 1
    print(f"wrote {', '.join(str(path) for path in paths.values())}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
