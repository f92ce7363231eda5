"""Coil channel generator"""

import argparse
import dataclasses
import math
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from channel.extract import ExtractionError, extract
from channel.layout import GEOMETRY_FILE, DrcError, GeometryError, draw_and_check, load_geometry
from channel.network import NetworkError, PulseCase, build_circuit, fft_grid, fft_pulse, network, write_spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gurd.limits.toml"
TYPICAL = {"rc_scale": 1.0, "gap_um": 15.0, "temp": 25.0}
ENVIRONMENT = {"rc_scale": "SIGNOFF_RC_SCALE", "gap_um": "SIGNOFF_GAP_UM", "temp": "SIGNOFF_TEMP"}
TOUCHSTONE_GHZ = np.arange(1, 401) * 0.2
SUMMARY_CASE = PulseCase()

# Fewest coil sections whose pulse peak and ring are within 2% of six at every corner (ss_cold sets it)
LADDER_SECTIONS = 5


class CornerError(ValueError):
    pass


def log(message):
    print(f"[channel] {message}", file=sys.stderr, flush=True)


def corner_from_limits(name, limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corner {name} from {limits}: {error}") from None
    for corner in corners:
        if corner.get("name") == name:
            params = corner.get("params", {})
            return {"rc_scale": params.get("rc_scale"), "gap_um": params.get("gap_um"), "temp": corner.get("temp")}
    raise CornerError(f"corner {name} is not in {limits}")


def resolve_corner(args, environ=os.environ):
    """Typical values, then a named corner, then SIGNOFF_* variables, then options."""
    name = args.corner or environ.get("SIGNOFF_CORNER") or None
    values = dict(corner_from_limits(name)) if name else dict(TYPICAL)
    for key, variable in ENVIRONMENT.items():
        if environ.get(variable, "") != "":
            values[key] = environ[variable]
        if getattr(args, key) is not None:
            values[key] = getattr(args, key)
    for key, value in values.items():
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise CornerError(f"corner value {key} = {value!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise CornerError(f"corner value {key} = {value!r} is not finite")
    if values["rc_scale"] <= 0 or values["gap_um"] <= 0:
        raise CornerError(f"rc_scale and gap_um must be positive, got {values}")
    return name or "tt (default)", values


def worst_neighbour(values):
    """Largest coupling by magnitude, keeping its sign."""
    if not values:
        raise ValueError("no neighbour coupling to compare")
    return max(values, key=abs)


def peak_and_ring(pulse):
    """Peak of a pulse and its largest excursion of the other sign after the peak."""
    pulse = np.asarray(pulse, float)
    if pulse.size == 0 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse is empty or not finite")
    index = int(np.argmax(np.abs(pulse)))
    return pulse[index], max(0.0, float(np.max(-np.sign(pulse[index]) * pulse[index:])))


def pulses(circuit, case=SUMMARY_CASE):
    """Own pulse peak and ring at rx0, and the worst neighbour pulse over the own peak.

    Each transmitter in turn takes the current reversal of case while the
    other pairs stay open, and rx0 carries the preamp stand-in load.
    """
    freqs = fft_grid(case)[1]
    net = network(circuit, freqs)
    peaks = {}
    for drive in ("tx0", "tx1", "tx2"):
        _, pulse = fft_pulse(net, dataclasses.replace(case, drive=drive, sense="rx0"))
        peaks[drive] = peak_and_ring(pulse)
    own_peak, ring = peaks["tx0"]
    ratio = worst_neighbour([peaks["tx1"][0], peaks["tx2"][0]]) / own_peak
    return own_peak, ring, ratio


def figures(result, net_pulse_v, drc_items):
    own = result.mutual("tx0", "rx0")
    neighbours = [result.mutual(f"tx{k}", "rx0") for k in (1, 2)]
    r_coil = sum(result.section_r["tx0"])
    r_feed = sum(result.feed_r["tx0"])
    return {
        "m_ph": own * 1e12,
        "k_pct": 100 * own / np.sqrt(result.mutual("tx0", "tx0") * result.mutual("rx0", "rx0")),
        "m_neighbour_ph": worst_neighbour(neighbours) * 1e12,
        "k_neighbour_pct": 100 * worst_neighbour(neighbours) / own,
        "k_neighbour_abs_pct": 100 * abs(worst_neighbour(neighbours) / own),
        "l_tx_nh": result.mutual("tx0", "tx0") * 1e9,
        "l_rx_nh": result.mutual("rx0", "rx0") * 1e9,
        "r_coil_ohm": r_coil,
        "r_feed_ohm": r_feed,
        "r_loop_ohm": r_coil + r_feed,
        "r_rx_ohm": sum(result.section_r["rx0"]),
        "c_coil_ff": result.substrate_c["tx0"] * 1e15,
        "c_feed_ff": sum(result.feed_c["tx0"]) * 1e15,
        "c_die_ff": result.die_c[0] * 1e15,
        "pulse_est_mv": own * abs(SUMMARY_CASE.step_a) / SUMMARY_CASE.edge_s * 1e3,
        "pulse_peak_mv": abs(net_pulse_v[0]) * 1e3,
        "ring_mv": net_pulse_v[1] * 1e3,
        "neighbour_pulse_pct": 100 * net_pulse_v[2],
        "drc_items": sum(drc_items.values()),
    }


def cpu_seconds():
    """CPU seconds of this process and of every child it waited for, the DRC runs among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure_lines(values):
    """Figures as name = number lines. A figure that is not a finite number fails the run."""
    lines = []
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value):
            raise ValueError(f"figure {key} = {value!r} is not a finite number")
        lines.append(f"{key} = {value:.4g}")
    return lines


def generate(out, corner, geometry_file=GEOMETRY_FILE, sections=LADDER_SECTIONS):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # Extract only the files that passed DRC
    log(f"drawing the coils from {geometry_file}")
    layouts, drc_items = draw_and_check(out, load_geometry(geometry_file), log)
    log(f"extracting {' and '.join(str(path) for path in layouts.values())} at rc_scale {corner['rc_scale']:g}, "
        f"gap {corner['gap_um']:g} um, {corner['temp']:g} C")
    result = extract(layouts, corner["rc_scale"], corner["gap_um"], corner["temp"], sections=sections)
    circuit = build_circuit(result)
    log(f"writing {write_spice(circuit, out / 'channel.sp')}")
    net = network(circuit, TOUCHSTONE_GHZ * 1e9)
    net.write_touchstone(str(out / "channel"), skrf_comment=False)
    log(f"writing {out / 'channel.s12p'} (ports {' '.join(net.port_names)})")
    log("computing the own and neighbour pulses of the network")
    net_pulse_v = pulses(circuit)
    log(f"done in {time.time() - start:.1f} s")
    return result, figures(result, net_pulse_v, drc_items)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m channel", description="Gurd coil channel at one corner")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or None,
                        help="folder for the die layouts, channel.sp and channel.s12p (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name in signoff/gurd.limits.toml")
    parser.add_argument("--rc-scale", dest="rc_scale", type=float)
    parser.add_argument("--gap-um", dest="gap_um", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--geometry", default=str(GEOMETRY_FILE))
    parser.add_argument("--sections", type=int, default=LADDER_SECTIONS, help="ladder sections per coil")
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("--out is needed outside a signoff run, where SIGNOFF_DIR is not set")
    try:
        name, corner = resolve_corner(args)
        log(f"corner {name}")
        if args.sections < 1:
            raise NetworkError(f"--sections must be at least 1, not {args.sections}")
        _, values = generate(args.out, corner, args.geometry, args.sections)
        lines = figure_lines({**values, "cpu_s": cpu_seconds()})
    except (CornerError, GeometryError, DrcError, ExtractionError, NetworkError, ValueError) as error:
        print(f"channel: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
