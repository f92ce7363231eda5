"""Channel datasheet plots"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from channel.__main__ import TYPICAL  # noqa: E402
from channel.extract import extract  # noqa: E402
from channel.layout import M8, M9, load_geometry, write_gds  # noqa: E402
from channel.network import build_circuit, differential, network  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"


def plot_s21(gds, path):
    result = extract(gds, TYPICAL["rc_scale"], TYPICAL["gap_um"], TYPICAL["temp"])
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


def plot_layout(gds, path):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("memory_die")
    figure, axis = plt.subplots(figsize=(6, 4.2))
    for layer, colour in ((M8, "tab:blue"), (M9, "tab:orange")):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                    for polygon in shapes.each()]
        axis.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.55,
                                           label=f"M{layer[0] // 10}"))
    axis.set_xlim(-150, 150)
    axis.set_ylim(-100, 45)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("Drawn transmit coils, victim between two neighbours (feed lines cut)", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    gds = write_gds(ROOT / "build" / "channel" / "plots" / "coil.gds", load_geometry())
    for name, plot in (("channel_s21.png", plot_s21), ("coil_layout.png", plot_layout)):
        print(f"[plots] writing doc/img/{name}", flush=True)
        plot(gds, IMAGES / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
