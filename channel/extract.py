"""Coil extraction from the drawn layout"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from channel.layout import DIES, M8, M9, M9_LABEL, M9_PIN

# Metal resistance at 25 C. The sheet resistance comes from the minimum-width resistance per
# length in $FLOW_HOME/platforms/asap7/rcx_patterns.rules (M8 8.447, M9 8.895 ohm/um at 40 nm),
# with an assumed thickness of 80 nm (aspect ratio 2); the kit states no thickness. Using the
# narrow-line resistivity for 2 um strips overstates R.
THICKNESS_M = {M8: 80e-9, M9: 80e-9}
RESISTIVITY = {M8: 8.447 * 40e-9 * 80e-9 / 1e-6, M9: 8.895 * 40e-9 * 80e-9 / 1e-6}

# Copper, CRC Handbook of Chemistry and Physics, Electrical resistivity of pure metals
TEMPCO_CU = 3.9e-3
T_NOMINAL = 25.0

# Assumed dielectrics: 0.8 um of k = 3.0 under M8 with no metal below the coil, k = 3.9 in the gap
EPS0 = 8.854e-12
SUBSTRATE_F_PER_UM2 = EPS0 * 3.0 / 0.8e-6 * 1e-12
GAP_PERMITTIVITY = 3.9

MU0_4PI = 1e-7
GAUSS = (0.5 - 0.5 / np.sqrt(3), 0.5 + 0.5 / np.sqrt(3))


class ExtractionError(ValueError):
    pass


@dataclass
class Coil:
    name: str
    strips: list
    region: db.Region
    feed_go: list = field(default_factory=list)
    feed_return: list = field(default_factory=list)
    feed_regions: tuple = ()


# Layout reading

def read_cell_pieces(cell, layout, trans):
    """Two-point paths on M8 and M9, merged where both layers share a spine."""
    pieces = {}
    for layer in (M8, M9):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_path():
                raise ExtractionError(f"cell {cell.name}: coil metal on {layer} must be drawn as paths")
            path = shape.dpath.transformed(trans)
            points = [(round(p.x, 4), round(p.y, 4)) for p in path.each_point()]
            if len(points) != 2:
                raise ExtractionError(f"cell {cell.name}: path with {len(points)} points, expected 2")
            pieces.setdefault((*points[0], *points[1], round(path.width, 4)), set()).add(layer)
    return pieces


def chains(pieces):
    """Strips as ordered piece lists, from the p end to the n end."""
    by_start = {}
    for key in pieces:
        if key[:2] in by_start:
            raise ExtractionError(f"two strips start at {key[:2]} um")
        by_start[key[:2]] = key
    ends = {key[2:4] for key in pieces}
    strips = []
    for key in pieces:
        if key[:2] in ends:
            continue
        strip = [key]
        while strip[-1][2:4] in by_start:
            strip.append(by_start[strip[-1][2:4]])
            if len(strip) > len(pieces):
                raise ExtractionError("a strip closes on itself")
        strips.append([(k[:2], k[2:4], k[4], tuple(sorted(pieces[k]))) for k in strip])
    if sum(len(s) for s in strips) != len(pieces):
        raise ExtractionError("some pieces belong to no strip")
    return strips


def read_die(path):
    """The single top cell of one die's layout, with its labels."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"layout {path} cannot be read: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0] not in DIES:
        raise ExtractionError(f"layout {path} has top cells {tops}, expected one of {sorted(DIES)}")
    top = layout.cell(tops[0])
    labels = [(s.text.string, db.DPoint(s.text.x * layout.dbu, s.text.y * layout.dbu))
              for s in top.shapes(layout.layer(*M9_LABEL)).each() if s.is_text()]
    pins = db.Region(top.shapes(layout.layer(*M9_PIN)))
    return layout, top, labels, pins


def check_pins(where, name, ends, labels, pins, dbu):
    """Each strip end in ends, given as (side, point), carries exactly the label name_side on a pin shape."""
    for side, (x, y) in ends:
        found = [text for text, at in labels if at.distance(db.DPoint(x, y)) < 2 * dbu]
        spot = db.Region(db.Box(round(x / dbu), round(y / dbu), round(x / dbu), round(y / dbu)).enlarged(1))
        if found != [f"{name}_{side}"]:
            raise ExtractionError(f"{where}: the {side} end of {name} at ({x:g}, {y:g}) um has pin labels {found}, "
                                  f"expected {name}_{side}")
        if pins.interacting(spot).is_empty():
            raise ExtractionError(f"{where}: the {side} end of {name} at ({x:g}, {y:g}) um has no pin shape")


def read_gds(paths):
    """Coils of both dies, from one layout file a die; each coil is named by the label at its centre."""
    paths = list(paths.values()) if isinstance(paths, dict) else list(paths)
    coils, dies = {}, {}
    for path in paths:
        layout, top, labels, pins = read_die(path)
        if top.name in dies:
            raise ExtractionError(f"layouts {dies[top.name]} and {path} are both {top.name}")
        dies[top.name] = path
        prefix = DIES[top.name]
        names = [(text, at) for text, at in labels if re.fullmatch(rf"{prefix}\d+", text)]
        feeds, found = [], []
        for instance in top.each_inst():
            cell = layout.cell(instance.cell_index)
            pieces = read_cell_pieces(cell, layout, instance.dcplx_trans)
            if cell.name == "feed":
                feeds.append(chains(pieces))
                continue
            if cell.name != "coil":
                raise ExtractionError(f"unexpected cell {cell.name} in {top.name}")
            box = instance.dbbox()
            inside = [text for text, at in names if box.contains(at)]
            if len(inside) != 1 or inside[0] in coils:
                raise ExtractionError(f"coil at {instance.dcplx_trans.disp} in {top.name} has labels {inside}")
            strips = chains(pieces)
            coils[inside[0]] = Coil(inside[0], strips, strip_region(strips))
            found.append(inside[0])
            ends = [("p", strip[0][0]) for strip in strips] + [("n", strip[-1][1]) for strip in strips]
            check_pins(path, inside[0], ends, labels, pins, layout.dbu)

        # Hook each feed strip to the coil strip it meets
        for feed in feeds:
            for strip in feed:
                start, end = strip[0][0], strip[-1][1]
                for coil in (coils[name] for name in found):
                    if any(end == s[0][0] for s in coil.strips):
                        coil.feed_go.append(strip)
                        break
                    if any(start == s[-1][1] for s in coil.strips):
                        coil.feed_return.append(strip)
                        break
                else:
                    raise ExtractionError(f"feed strip at {start} um meets no coil")
        for coil in (coils[name] for name in found):
            ends = [("p", strip[0][0]) for strip in coil.feed_go] + [("n", strip[-1][1]) for strip in coil.feed_return]
            check_pins(path, coil.name, ends, labels, pins, layout.dbu)
    if set(dies) != set(DIES):
        raise ExtractionError(f"layouts {[str(p) for p in paths]} hold dies {sorted(dies)}, expected {sorted(DIES)}")
    expected = {f"{p}{i}" for p in ("tx", "rx") for i in range(3)}
    if set(coils) != expected:
        raise ExtractionError(f"layouts hold coils {sorted(coils)}, expected {sorted(expected)}")
    for coil in coils.values():
        if coil.name.startswith("tx") and not (coil.feed_go and coil.feed_return):
            raise ExtractionError(f"coil {coil.name} has no complete feed line")
        coil.feed_regions = tuple(strip_region(s) for s in (coil.feed_go, coil.feed_return)) \
            if coil.feed_go else ()
    return coils


def strip_region(strips):
    region = db.Region()
    for strip in strips:
        for start, end, width, _ in strip:
            path = db.DPath([db.DPoint(*start), db.DPoint(*end)], width, width / 2, width / 2)
            region.insert(path.polygon().to_itype(0.001))
    return region.merged()


def area_um2(region):
    return region.area() * 1e-6


# Resistance

# No skin branch: the 80 nm strips are a fifth of copper's skin depth at 20 GHz (0.46 um).
def piece_resistance(start, end, width, layers, temp_c=T_NOMINAL):
    """Resistance of one strip piece in ohm, its layers in parallel."""
    length = np.hypot(end[0] - start[0], end[1] - start[1]) * 1e-6
    scale = 1 + TEMPCO_CU * (temp_c - T_NOMINAL)
    conductance = sum(width * 1e-6 * THICKNESS_M[layer] / (RESISTIVITY[layer] * length * scale)
                      for layer in layers)
    return 1 / conductance


def parallel_resistance(strips, temp_c):
    return 1 / sum(1 / sum(piece_resistance(*piece, temp_c) for piece in strip) for strip in strips)


def split_strip(strip, sections):
    """Cut a strip into sections of equal length; returns one piece list per section."""
    lengths = [np.hypot(e[0] - s[0], e[1] - s[1]) for s, e, _, _ in strip]
    bounds = np.linspace(0, sum(lengths), sections + 1)
    parts = [[] for _ in range(sections)]
    position = 0.0
    for (start, end, width, layers), length in zip(strip, lengths):
        for k in range(sections):
            low, high = max(bounds[k], position), min(bounds[k + 1], position + length)
            if high - low > 1e-9:
                a, b = ((start[0] + f * (end[0] - start[0]), start[1] + f * (end[1] - start[1]))
                        for f in ((low - position) / length, (high - position) / length))
                parts[k].append((a, b, width, layers))
        position += length
    return parts


# Inductance

def quadrature(segments, step):
    """Two Gauss points on every sub-piece no longer than step."""
    vectors = segments[:, 1] - segments[:, 0]
    counts = np.maximum(1, np.ceil(np.linalg.norm(vectors, axis=1) / step)).astype(int)
    owner = np.repeat(np.arange(len(segments)), counts)
    piece = np.concatenate([np.arange(n) for n in counts])
    points, weights = [], []
    for node in GAUSS:
        fraction = (piece + node) / counts[owner]
        points.append(segments[owner, 0] + fraction[:, None] * vectors[owner])
        weights.append(vectors[owner] / (2 * counts[owner][:, None]))
    return np.concatenate(points), np.concatenate(weights), np.concatenate([owner, owner])


def parallel_filaments(a1, a2, b1, b2, d):
    """Closed-form Neumann integral of two parallel filaments on axis positions a and b."""
    def f(x):
        return x * np.arcsinh(x / d) - np.sqrt(x * x + d * d)
    return MU0_4PI * (f(a2 - b1) + f(a1 - b2) - f(a2 - b2) - f(a1 - b1))


def inductance_matrix(segments, weights, groups, gmd, bodies=None, step_near=2e-6, step_far=4e-6):
    """Partial inductance between groups of filaments (H).

    segments: (n, 2, 3) filament ends in metres; weights: share of the group current each
    filament carries; bodies: filaments of one body (a coil) are integrated on the fine step.
    Every pair of filaments on one line is integrated in closed form, at the geometric mean
    distance gmd of the strip section when they overlap (the self terms).
    """
    segments = np.asarray(segments, float)
    weights = np.asarray(weights, float)
    groups = np.asarray(groups, int)
    bodies = np.zeros(len(segments), int) if bodies is None else np.asarray(bodies, int)
    count = groups.max() + 1
    vectors = segments[:, 1] - segments[:, 0]
    lengths = np.linalg.norm(vectors, axis=1)
    if np.any(lengths <= 0):
        raise ExtractionError("zero-length filament")
    tangents = vectors / lengths[:, None]

    # Find filaments on one line
    cosine = tangents @ tangents.T
    offset = segments[None, :, 0] - segments[:, None, 0]
    along = np.einsum("ijk,ik->ij", offset, tangents)
    across = np.linalg.norm(offset - along[..., None] * tangents[:, None], axis=2)
    collinear = (np.abs(cosine) > 1 - 1e-9) & (across < 1e-9)

    # Integrate every other pair numerically, body by body
    matrix = np.zeros((count, count))
    grids = {}
    for body in np.unique(bodies):
        chosen = np.nonzero(bodies == body)[0]
        for step in (step_near, step_far):
            points, steps, owner = quadrature(segments[chosen], step)
            owner = chosen[owner]
            basis = np.zeros((3, len(points), count))
            basis[:, np.arange(len(points)), groups[owner]] = (steps * weights[owner, None]).T
            grids[body, step] = points, owner, basis
    for first in np.unique(bodies):
        for second in np.unique(bodies):
            if second < first:
                continue
            step = step_near if first == second else step_far
            points_a, owner_a, basis_a = grids[first, step]
            points_b, owner_b, basis_b = grids[second, step]
            squared = (points_a ** 2).sum(1)[:, None] + (points_b ** 2).sum(1)[None] - 2 * points_a @ points_b.T
            distance = np.sqrt(np.maximum(squared, 0))
            skip = collinear[owner_a][:, owner_b] | (distance < 1e-10)
            kernel = np.where(skip, 0.0, 1.0 / np.maximum(distance, 1e-10))
            block = sum(basis_a[axis].T @ (kernel @ basis_b[axis]) for axis in range(3))
            matrix += block if first == second else block + block.T
    matrix *= MU0_4PI

    # Add the pairs on one line in closed form
    for i, j in zip(*np.nonzero(collinear)):
        t = tangents[i]
        value = parallel_filaments(segments[i, 0] @ t, segments[i, 1] @ t,
                                   segments[j, 0] @ t, segments[j, 1] @ t, max(across[i, j], gmd))
        matrix[groups[i], groups[j]] += weights[i] * weights[j] * value
    return matrix


def strip_gmd(width_m, thickness_m):
    """Geometric mean distance of a rectangular section from itself (Grover, 0.2235 (w + t))."""
    return 0.2235 * (width_m + thickness_m)


# Whole channel

ORDER = ("tx0", "rx0", "tx1", "rx1", "tx2", "rx2")


@dataclass
class Extraction:
    coils: dict
    sections: int
    inductance: np.ndarray
    section_r: dict
    substrate_c: dict
    die_c: dict
    feed_r: dict
    feed_c: dict
    corner: dict

    def block(self, name):
        k = ORDER.index(name) * self.sections
        return slice(k, k + self.sections)

    def mutual(self, a, b):
        return self.inductance[self.block(a), self.block(b)].sum()


def extract(layouts, rc_scale=1.0, gap_um=15.0, temp_c=25.0, sections=4):
    """R, L and C of the drawn coils of both dies' layouts; gap_um is the distance between the coil planes."""
    coils = read_gds(layouts)

    # Cut every strip into sections and stack the filaments, tx on the upper die
    segments, weights, groups, section_r = [], [], [], {}
    width = None
    for index, name in enumerate(ORDER):
        coil = coils[name]
        z = gap_um * 1e-6 if name.startswith("tx") else 0.0
        parts = [split_strip(strip, sections) for strip in coil.strips]
        conductance = np.zeros(sections)
        for strip_parts in parts:
            for k, part in enumerate(strip_parts):
                conductance[k] += 1 / sum(piece_resistance(*piece, temp_c) for piece in part)
                for start, end, width, _ in part:
                    segments.append([[start[0] * 1e-6, start[1] * 1e-6, z], [end[0] * 1e-6, end[1] * 1e-6, z]])
                    weights.append(1 / len(coil.strips))
                    groups.append(index * sections + k)
        section_r[name] = rc_scale / conductance
    gmd = strip_gmd(width * 1e-6, THICKNESS_M[M8] + THICKNESS_M[M9])
    bodies = np.array(groups) // sections
    inductance = inductance_matrix(np.array(segments), weights, groups, gmd, bodies)
    if np.linalg.eigvalsh(inductance).min() <= 0:
        raise ExtractionError("inductance matrix is not positive definite")

    # Plate capacitance to the substrate and across the gap
    substrate_c = {n: rc_scale * SUBSTRATE_F_PER_UM2 * area_um2(coils[n].region) for n in ORDER}
    die_c = {}
    for lane in range(3):
        overlap = coils[f"tx{lane}"].region & coils[f"rx{lane}"].region
        die_c[lane] = rc_scale * EPS0 * GAP_PERMITTIVITY * area_um2(overlap) * 1e-12 / (gap_um * 1e-6)
    feed_r = {n: tuple(rc_scale * parallel_resistance(s, temp_c) for s in (coils[n].feed_go, coils[n].feed_return))
              for n in ORDER if n.startswith("tx")}
    feed_c = {n: tuple(rc_scale * SUBSTRATE_F_PER_UM2 * area_um2(r) for r in coils[n].feed_regions)
              for n in ORDER if n.startswith("tx")}
    corner = {"rc_scale": rc_scale, "gap_um": gap_um, "temp_c": temp_c}
    return Extraction(coils, sections, inductance, section_r, substrate_c, die_c, feed_r, feed_c, corner)
