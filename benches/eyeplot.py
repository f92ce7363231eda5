#!/usr/bin/env python3
"""Lane eye plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402

UI = 125e-12


def fold(t, v, t_ref, window, t_from, t_to):
    """Traces of v in windows of the given length starting at each reference time."""
    traces = []
    for start in t_ref[(t_ref > t_from) & (t_ref + window < t_to)]:
        grid = start + np.linspace(0, window, 200)
        traces.append(np.interp(grid, t, v))
    return np.linspace(0, window, 200), np.array(traces)


def main():
    parser = argparse.ArgumentParser(description="eye of a lane run at the sampler input and the preamp output")
    parser.add_argument("run", help="lane run folder holding the deck waveforms")
    parser.add_argument("--deck", default="lane1", help="deck whose waveform is folded")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--from-ns", type=float, default=12.0, help="start of the folded window, after the preamble")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = Path(args.run) / f"{args.deck}.txt"
    print(f"reading {wave}")
    t, cols = lanemeas.read_waveforms(wave, ["v(dsin)", "v(ck)", "v(rd_op)", "v(rd_on)"])
    t_from, t_to = args.from_ns * 1e-9, t[-1]

    # Fold the sampler input on every strobe edge, each edge centred
    edges = lanemeas.crossings(t, cols["v(ck)"], args.vdd / 2)
    x_data, data = fold(t, cols["v(dsin)"], edges - UI, 2 * UI, t_from, t_to)

    # Fold the preamp output on the UI grid of the strobe edges
    vout = cols["v(rd_op)"] - cols["v(rd_on)"]
    x_out, out = fold(t, vout, edges - UI, 2 * UI, t_from, t_to)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(x_data * 1e12 - 125, data.T, color="tab:blue", alpha=0.15, linewidth=0.8)
    left.axvline(0, color="k", linewidth=0.8)
    left.set_xlabel("time from strobe edge (ps)")
    left.set_ylabel("sampler input (V)")
    left.set_title(f"sampler input, {len(data)} edges")
    right.plot(x_out * 1e12 - 125, 1e3 * out.T, color="tab:orange", alpha=0.15, linewidth=0.8)
    right.set_xlabel("time from strobe edge (ps)")
    right.set_ylabel("preamp output, differential (mV)")
    right.set_title("preamp output")
    figure.suptitle(f"Transistor lane at {args.corner}, PRBS7 after the preamble (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
