"""Channel datasheet plots"""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from channel.__main__ import TYPICAL  # noqa: E402
from channel.extract import extract  # noqa: E402
from channel.layout import M8, M9, M9_LABEL, M9_PIN, draw_and_check, load_geometry  # noqa: E402
from channel.network import build_circuit, differential, network  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"


def plot_s21(layouts, path):
    result = extract(layouts, TYPICAL["rc_scale"], TYPICAL["gap_um"], TYPICAL["temp"])
    freqs = np.linspace(0.1e9, 40e9, 400)
    mixed = differential(network(build_circuit(result), freqs))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(freqs / 1e9, 20 * np.log10(np.abs(mixed[:, 1, 0])), label="victim, tx0 to rx0")
    axis.plot(freqs / 1e9, 20 * np.log10(np.abs(mixed[:, 1, 2])), label="neighbour, tx1 to rx0")
    axis.set_xscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|Sdd21| (dB, 100 ohm)")
    axis.set_title(f"Extracted channel model at tt ({TYPICAL['gap_um']:g} um gap, {TYPICAL['temp']:g} C)", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def die_polygons(top, layout, layer):
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()] for polygon in shapes.each()]


def die_labels(top, layout):
    """Pin names at the mean place of their strip ends, and coil names at the coil centres."""
    places = defaultdict(list)
    for shape in top.shapes(layout.layer(*M9_LABEL)).each():
        if shape.is_text():
            x, y = shape.text.x * layout.dbu, shape.text.y * layout.dbu
            places[shape.text.string, round(y)].append(x)
    return [(name, sum(xs) / len(xs), y) for (name, y), xs in places.items()]


def plot_die(axis, gds, title, window=None):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for layer, colour, name in ((M8, "tab:blue", "M8"), (M9, "tab:orange", "M9")):
        axis.add_collection(PolyCollection(die_polygons(top, layout, layer), facecolor=colour, edgecolor="none",
                                           alpha=0.55, label=name))
    axis.add_collection(PolyCollection(die_polygons(top, layout, M9_PIN), facecolor="black", edgecolor="none",
                                       label="M9 pin"))

    # Name the coils at their centres and the pins beside their strip ends
    for name, x, y in die_labels(top, layout):
        if window and not (window[0] < x < window[1] and window[2] < y < window[3]):
            continue
        if name.endswith(("_p", "_n")):
            right = name.endswith("_p")
            axis.annotate(name, (x, y), xytext=(4 if right else -4, -3), textcoords="offset points", fontsize=5.5,
                          ha="left" if right else "right", va="top")
        else:
            axis.text(x, y, name + (" (victim)" if name.endswith("0") else ""), fontsize=7, ha="center",
                      va="center")
    box = top.dbbox()
    left, right, bottom, top_edge = window or (box.left - 8, box.right + 8, box.bottom - 12, box.top + 6)
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top_edge)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(title, fontsize=9)


def plot_layout(layouts, path):
    figure = plt.figure(figsize=(8, 5.4))
    grid = figure.add_gridspec(2, 2, height_ratios=(1, 2.2))
    plot_die(figure.add_subplot(grid[:, 0]), layouts["memory_die"], "memory die: transmit coils and 250 um feed")
    host = figure.add_subplot(grid[0, 1])
    plot_die(host, layouts["host_die"], "host die: receive coils, 15 um below at tt")
    zoom = figure.add_subplot(grid[1, 1])
    plot_die(zoom, layouts["memory_die"], "victim transmit coil, inner tail crossing the turns on M9",
             (-40, 40, -48, 36))
    zoom.legend(fontsize=7, loc="lower right")
    figure.suptitle("Drawn layout of the coil pairs, as checked by the ASAP7 DRC deck", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)

    # Plot the files that passed DRC
    layouts, _ = draw_and_check(ROOT / "build" / "channel" / "plots", load_geometry(),
                                lambda message: print(f"[plots] {message}", flush=True))
    for name, plot in (("channel_s21.png", plot_s21), ("coil_layout.png", plot_layout)):
        print(f"[plots] writing doc/img/{name}", flush=True)
        plot(layouts, IMAGES / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
