"""Block figures from the characterisation runs"""

import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of its header")
    table = {name.lower(): data[:, k] for k, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def crossings(t, v, level, sign=0):
    """Times at which v crosses level, rising (+1), falling (-1) or either (0)."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if sign:
        index = index[(v[index + 1] > v[index]) == (sign > 0)]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def peak(t, v, t_from, t_to, sign):
    """Time and value of the extreme of sign in [t_from, t_to], refined by a parabola."""
    window = np.flatnonzero((t >= t_from) & (t <= t_to))
    if window.size < 3:
        raise MeasureError(f"no samples between {t_from * 1e12:.1f} and {t_to * 1e12:.1f} ps")
    k = window[np.argmax(sign * v[window])]
    if k in (window[0], window[-1]):
        return t[k], v[k]
    a, b, c = v[k - 1], v[k], v[k + 1]
    curvature = a - 2 * b + c
    shift = 0.5 * (a - c) / curvature if curvature != 0 else 0.0
    step = t[k + 1] - t[k]
    return t[k] + shift * step, b - 0.25 * (a - c) * shift


def edges_of(t, serial, vdd):
    """Crossings of a bench-driven stream with their signs."""
    times = crossings(t, serial, vdd / 2)
    signs = np.where(np.interp(times + 1e-12, t, serial) > vdd / 2, 1, -1)
    return times, signs


# Trips

def trip(table, vdd, code, t_start, hold):
    """Rising trip of one receiver in mV at its input, from its staircase run.

    The trip is taken halfway between the level of the step in which q rises and the level before.
    """
    t = table["time"]
    vin = table[f"v(h{code}_inp)"] - table[f"v(h{code}_inn)"]
    q = table[f"v(h{code}_q)"]
    if np.interp(t_start - hold / 2, t, q) > vdd / 2:
        raise MeasureError(f"hysteresis code {code}: q is high before the staircase")
    found = crossings(t, q, vdd / 2)
    found = found[found > t_start]
    if found.size != 1:
        raise MeasureError(f"hysteresis code {code}: q crosses {found.size} times on the staircase, expected once")
    step = int((found[0] - t_start) // hold)
    if step < 1:
        raise MeasureError(f"hysteresis code {code}: q rises on the first step, at zero input")
    levels = [np.interp(t_start + (k + 0.5) * hold, t, vin) for k in (step - 1, step)]
    return 1e3 * float(np.mean(levels))


# Preamp

def preamp(table, v_out_64, v_out_step, step_codes):
    """Gain, bandwidth, input load and trim step of the preamp from its ac run."""
    f = table["frequency"]
    h = table["real(h)"] + 1j * table["imag(h)"]
    y = table["real(y)"] + 1j * table["imag(y)"]
    gain = float(abs(h[0]))
    if not 1.0 < gain < 20.0:
        raise MeasureError(f"preamp gain {gain:.3g} is out of any plausible range")
    low = np.flatnonzero(np.abs(h) < gain / np.sqrt(2))
    if low.size == 0:
        raise MeasureError("the preamp response never falls 3 dB within the sweep")
    k = low[0]
    bandwidth = float(np.exp(np.interp(gain / np.sqrt(2), [abs(h[k]), abs(h[k - 1])],
                                       [np.log(f[k]), np.log(f[k - 1])])))
    ten = int(np.argmin(np.abs(f - 10e9)))
    shift_mv = 1e3 * (v_out_step - v_out_64) / gain
    return {
        "gain": gain,
        "bandwidth_hz": bandwidth,
        "r_in_ohm": float(1 / y[0].real),
        "c_in_f": float(y[ten].imag / (2 * np.pi * f[ten])),
        "trim_step_mv": abs(shift_mv) / step_codes,
        "trim_sign": 1 if shift_mv > 0 else -1,
        "frequency_hz": f,
        "response": h,
    }


def op_values(log_text, names):
    """Values printed by ngspice's print of an operating point."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise MeasureError(f"operating point: {name} was not printed")
        values[name] = float(match.group(1))
    return values


# Front end

def front_chain(table, chain, vdd, ui, gain):
    """Bridge current, pulses and comparator delays of one chain of the front-end run."""
    t = table["time"]
    serial = table[f"v({chain}_ser)"]
    current = table[f"i(v{chain}sense)"]
    vin = table[f"v({chain}_rxp)"] - table[f"v({chain}_rxn)"]
    vout = table[f"v({chain}_op)"] - table[f"v({chain}_on)"]
    q = table[f"v({chain}_q)"]
    times, signs = edges_of(t, serial, vdd)
    if times.size < 6:
        raise MeasureError(f"chain {chain}: only {times.size} serial edges")

    # Check that q follows the data, after a first edge that may find q at its new level already
    level = np.interp(times + 0.8 * ui, t, q) > vdd / 2
    if not np.all(level == (signs > 0)):
        raise MeasureError(f"chain {chain}: the comparator output does not follow the data")
    ready = (np.interp(times, t, q) > vdd / 2) != (signs > 0)
    if not np.all(ready[1:]):
        raise MeasureError(f"chain {chain}: the comparator output moved before a data edge")

    rows = []
    for k, (edge, sign) in enumerate(zip(times, signs)):
        if not ready[k]:
            continue
        gap_before = edge - times[k - 1] if k else np.inf
        gap_after = times[k + 1] - edge if k + 1 < times.size else np.inf
        t_in, v_in = peak(t, vin, edge, edge + 0.8 * ui, sign)
        t_out, v_out = peak(t, vout, edge, edge + ui, sign)
        found = crossings(t, q, vdd / 2, sign)
        found = found[found > edge]
        if found.size == 0:
            raise MeasureError(f"chain {chain}: no comparator edge after the serial edge at {edge * 1e12:.0f} ps")
        rows.append({
            "edge": edge, "sign": int(sign), "gap_before": gap_before, "gap_after": gap_after,
            "in_peak_t": t_in, "in_peak_mv": 1e3 * v_in, "out_peak_t": t_out, "out_peak_mv": 1e3 * v_out,
            "q_t": found[0], "delay": found[0] - t_in,
            "slope_mv_per_ps": abs(np.interp(found[0] - 2e-12, t, vout) - np.interp(found[0] - 4e-12, t, vout))
            * 1e3 / 2 / gain,
        })

    # Bridge current and its reversal time
    steady = []
    reversal = {}
    for row in rows:
        if row["gap_after"] >= 4 * ui and row["gap_before"] >= 4 * ui:
            settled = np.interp(row["edge"] + 3 * ui, t, current)
            before = np.interp(row["edge"] - 0.2 * ui, t, current)
            steady.append(abs(settled))
            window = (t > row["edge"] - 0.2 * ui) & (t < row["edge"] + ui)
            ten = before + 0.1 * (settled - before)
            ninety = before + 0.9 * (settled - before)
            going = np.sign(settled - before)
            t10 = crossings(t[window], current[window], ten, int(going))
            t90 = crossings(t[window], current[window], ninety, int(going))
            if t10.size and t90.size:
                reversal.setdefault(row["sign"], []).append(t90[0] - t10[0])
    if not steady or set(reversal) != {1, -1}:
        raise MeasureError(f"chain {chain}: no isolated edge of each sign to read the bridge from")
    return rows, {"current_a": float(np.median(steady)),
                  "reversal_rise_s": float(np.mean(reversal[1])),
                  "reversal_fall_s": float(np.mean(reversal[-1]))}


def isolated_responses(table, chain, rows, ui, before=1.0, after=5.0, step=1e-12):
    """Preamp output and bridge current around the first isolated edge of each sign, on a grid from its edge."""
    t = table["time"]
    vout = table[f"v({chain}_op)"] - table[f"v({chain}_on)"]
    current = table[f"i(v{chain}sense)"]
    current_n = table[f"i(v{chain}nsense)"]
    grid = np.arange(-before * ui, after * ui, step)
    responses = {}
    for row in rows:
        if row["gap_before"] >= 4 * ui and row["gap_after"] >= after * ui and row["sign"] not in responses:
            base = np.interp(row["edge"] - 0.5 * ui, t, vout)
            responses[row["sign"]] = {
                "out": np.interp(row["edge"] + grid, t, vout) - base,
                "current": np.interp(row["edge"] + grid, t, current),
                "current_n": np.interp(row["edge"] + grid, t, current_n),
            }
    if set(responses) != {1, -1}:
        raise MeasureError(f"chain {chain}: no isolated edge of each sign with {after:g} UI after it")
    return grid, responses


# Crosstalk

def crosstalk_response(table, vdd, ui, gain, before=1.0, after=5.0, step=1e-12):
    """Quiet receiver's comparator input, referred to the preamp input, around each neighbour edge."""
    t = table["time"]
    vout = table["v(x_op)"] - table["v(x_on)"]
    times, signs = edges_of(t, table["v(g_ser)"], vdd)
    if sorted(signs.tolist()) != [-1, 1]:
        raise MeasureError(f"crosstalk: expected one neighbour edge of each sign, found {signs.tolist()}")
    grid = np.arange(-before * ui, after * ui, step)
    found = {}
    for edge, sign in zip(times, signs):
        base = np.interp(edge - 0.5 * ui, t, vout)
        found[int(sign)] = (np.interp(edge + grid, t, vout) - base) / gain
    return grid, found


# Settle

def settle_time(table, t_en, tolerance=0.02, quiet=1e-9):
    """Time from en rising until the bridge current and preamp common mode stay within tolerance of their end."""
    t = table["time"]
    if t[-1] - t_en < 3 * quiet:
        raise MeasureError("the settle run is too short")
    times = []
    for name, signal in (("bridge current", np.abs(table["i(vssense)"])),
                         ("preamp common mode", table["v(s_op)"] + table["v(s_on)"])):
        final = signal[t > t[-1] - quiet]
        if np.ptp(final) > tolerance * abs(np.mean(final)):
            raise MeasureError(f"settle: the {name} is still moving at the end of the run")
        outside = np.flatnonzero((t > t_en) & (np.abs(signal - np.mean(final)) > tolerance * abs(np.mean(final))))
        times.append(t[outside[-1]] - t_en if outside.size else 0.0)
    return max(times), times


# Receive paths

def lag(t, source, target, vdd, longest, t_from=0.0, step=1e-12):
    """Delay that best lines up the target's logic levels with the source's, up to longest."""
    grid = np.arange(max(t[0], t_from), t[-1], step)
    a = np.interp(grid, t, source) > vdd / 2
    b = np.interp(grid, t, target) > vdd / 2
    shifts = np.arange(0, int(longest / step))
    agreement = [np.mean(a[: a.size - k] == b[k:]) for k in shifts]
    best = int(np.argmax(agreement))
    if agreement[best] < 0.9:
        raise MeasureError(f"no delay up to {longest * 1e12:.0f} ps lines the path output up with its input")
    return shifts[best] * step


def path_delays(t, source, target, vdd, t_from, guess):
    """Delay of each source edge to the target edge of the same sign nearest to guess after it."""
    found = {1: [], -1: []}
    for sign in (1, -1):
        later = crossings(t, target, vdd / 2, sign)
        for edge in crossings(t, source, vdd / 2, sign):
            if edge < t_from or later.size == 0:
                continue
            nearest = later[np.argmin(np.abs(later - edge - guess))]
            if abs(nearest - edge - guess) < 0.4 * guess + 20e-12:
                found[sign].append(nearest - edge)
    if len(found[1]) < 2 or len(found[-1]) < 2:
        raise MeasureError("a receive path shows too few edges of one sign")
    return {sign: np.array(values) for sign, values in found.items()}


# Delay lines

def line_delay(t, source, target, vdd, t_from, longest=600e-12):
    delays = path_delays(t, source, target, vdd, t_from, lag(t, source, target, vdd, longest, t_from))
    return float(np.mean(np.concatenate([delays[1], delays[-1]])))


def build_table(measured):
    """Delay of all 128 codes relative to code 0 from codes 0, 15 and 127.

    Code 15 gives the binary weight and code 127 the thermometer unit, each taken as equal.
    """
    for code in (0, 15, 127):
        if code not in measured:
            raise MeasureError(f"delay line: code {code} was not measured")
    binary = (measured[15] - measured[0]) / 15
    unit = (measured[127] - measured[15]) / 7
    if binary <= 0 or unit <= 0:
        raise MeasureError(f"delay line: the delay does not grow with the code ({measured})")
    code = np.arange(128)
    return (code >> 4) * unit + (code & 15) * binary


# Sampler aperture

def aperture(table, offsets_ps, vdd, ui, t_from):
    """Sampling instant and aperture of the sampler relative to the clock crossing, in ps.

    The first two samplers have their data edges well before and well after the clock, so they
    capture the new and the old bit. Every other sampler is judged against them where they differ.
    """
    t = table["time"]
    ck = table["v(ck)"]
    clock = crossings(t, ck, vdd / 2)
    found = {}
    for output in ("r", "f"):
        early = table[f"v(q0{output})"] > vdd / 2
        late = table[f"v(q1{output})"] > vdd / 2
        differ = (early != late) & (t > t_from)
        if not np.any(differ):
            raise MeasureError(f"aperture: the reference samplers never differ on q{output}")
        for index in range(2, len(offsets_ps)):
            data = table[f"v(d{index})"]
            d_edges = crossings(t, data, vdd / 2)
            d_edges = d_edges[d_edges > t_from]
            nearest = clock[np.argmin(np.abs(clock[:, None] - d_edges[None, :]), axis=0)]
            offset = float(np.mean(d_edges - nearest))
            mine = table[f"v(q{index}{output})"] > vdd / 2
            new = float(np.mean(mine[differ] == early[differ]))
            found.setdefault(output, []).append((offset, new))
    instants = []
    widths = []
    for output, points in found.items():
        points.sort()
        offsets = np.array([p[0] for p in points])
        share = np.array([p[1] for p in points])
        if not (share[0] > 0.99 and share[-1] < 0.01):
            raise MeasureError(f"aperture: q{output} does not go from new to old bits over the offsets")
        instants.append(float(np.interp(0.5, share[::-1], offsets[::-1])))
        mixed = offsets[(share > 0.01) & (share < 0.99)]
        step = float(np.min(np.diff(offsets)))
        widths.append(float(np.ptp(mixed)) + step if mixed.size else step)
    return {"instant_ps": 1e12 * float(np.mean(instants)),
            "aperture_ps": 1e12 * (float(np.ptp(instants)) + max(widths))}
