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


def column(table, name, where):
    """One column of a run, which must be there and finite."""
    if name not in table:
        raise MeasureError(f"{where}: the run has no column {name}")
    values = np.asarray(table[name], float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{where}: column {name} is short or not finite")
    return values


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

def trip(table, vdd, code, t_start, hold, t_fall=None):
    """Rising trip of one receiver in mV at its input, from its staircase run, and with t_fall the
    falling trip from the staircase that starts there, as (rising, falling).

    A trip is taken halfway between the level of the step in which q moves and the level before.
    """
    t = table["time"]
    vin = table[f"v(h{code}_inp)"] - table[f"v(h{code}_inn)"]
    q = table[f"v(h{code}_q)"]
    if np.interp(t_start - hold / 2, t, q) > vdd / 2:
        raise MeasureError(f"hysteresis code {code}: q is high before the staircase")
    if t_fall is not None and np.interp(t_fall - hold / 2, t, q) < vdd / 2:
        raise MeasureError(f"hysteresis code {code}: q is low before the falling staircase")
    found = []
    for start, end, sign, name in ((t_start, t_fall, 1, "rising"), (t_fall, None, -1, "falling")):
        if start is None:
            break
        moves = crossings(t, q, vdd / 2)
        moves = moves[(moves > start) & (moves < (end if end is not None else np.inf))]
        if moves.size != 1:
            raise MeasureError(f"hysteresis code {code}: q crosses {moves.size} times on the {name} staircase, "
                               "expected once")
        step = int((moves[0] - start) // hold)
        if step < 1:
            raise MeasureError(f"hysteresis code {code}: q moves on the first {name} step, at zero input")
        levels = [np.interp(start + (k + 0.5) * hold, t, vin) for k in (step - 1, step)]
        found.append(1e3 * float(np.mean(levels)))
    return found[0] if t_fall is None else tuple(found)


def window_steps(windows_mv, trim_step_mv):
    """Smallest rise of the hysteresis window from one code to the next, in trim steps.

    The logic reads each code's window in trim codes, so two codes closer than a step look alike,
    and a negative figure means a code narrower than the one below.
    """
    windows = np.asarray(windows_mv, dtype=float)
    if windows.ndim != 1 or windows.size < 2 or not np.all(np.isfinite(windows)):
        raise MeasureError(f"hysteresis windows {list(windows_mv)}: need two or more finite values")
    if not (np.isfinite(trim_step_mv) and trim_step_mv > 0):
        raise MeasureError(f"trim step {trim_step_mv} mV is not a positive number")
    return float(np.min(np.diff(windows)) / trim_step_mv)


# Preamp

def preamp(table, v_out_64, v_out_step, step_codes, dc_gain=None, tolerance=0.05):
    """Gain, bandwidth, input load and trim step of the preamp from its ac run.

    With dc_gain, the gain at the sweep's first point must agree with it within tolerance.
    """
    f, h_re, h_im, y_re, y_im = (column(table, name, "preamp")
                                 for name in ("frequency", "real(h)", "imag(h)", "real(y)", "imag(y)"))
    h = h_re + 1j * h_im
    y = y_re + 1j * y_im
    gain = float(abs(h[0]))
    if not 1.0 < gain < 20.0:
        raise MeasureError(f"preamp gain {gain:.3g} is out of any plausible range")
    if dc_gain is not None and not abs(gain - dc_gain) <= tolerance * abs(dc_gain):
        raise MeasureError(f"preamp gain {gain:.3g} from the ac run differs from {dc_gain:.3g} at dc")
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


def preamp_linearity(table, small_signal_gain, level_v, tolerance=0.05):
    """Preamp gain at a large dc input and its ratio to the small-signal gain.

    The gain is the output difference over the input difference between the sweep's points at
    -level_v and +level_v, so the preamp's own offset drops out. Both inputs must read within
    tolerance of their level at the preamp pins.
    """
    vin = column(table, "vin", "preamp linearity")
    vout = column(table, "vout", "preamp linearity")
    if vout.shape != vin.shape:
        raise MeasureError("preamp linearity: the input and output columns differ in length")
    low, high = int(np.argmin(vin)), int(np.argmax(vin))
    for index, sign in ((high, 1), (low, -1)):
        if not abs(vin[index] - sign * level_v) <= tolerance * level_v:
            raise MeasureError(f"preamp linearity: no input within {tolerance:.0%} of {sign * level_v * 1e3:+.0f} mV, "
                               f"the nearest reads {vin[index] * 1e3:.1f} mV")
    if not (np.isfinite(small_signal_gain) and small_signal_gain > 0):
        raise MeasureError(f"preamp small-signal gain {small_signal_gain} is not a positive number")
    gain = float((vout[high] - vout[low]) / (vin[high] - vin[low]))
    if gain <= 0:
        raise MeasureError(f"preamp gain {gain:.3g} at {level_v * 1e3:.0f} mV is not positive")
    return {"gain": gain, "linearity": gain / small_signal_gain}


# Front end

def front_chain(table, chain, vdd, ui, gain):
    """Bridge current, pulses and comparator delays of one chain of the front-end run."""
    where = f"chain {chain}"
    t = column(table, "time", where)
    serial = column(table, f"v({chain}_ser)", where)
    current = column(table, f"i(v{chain}sense)", where)
    vin = column(table, f"v({chain}_rxp)", where) - column(table, f"v({chain}_rxn)", where)
    vout = column(table, f"v({chain}_op)", where) - column(table, f"v({chain}_on)", where)
    q = column(table, f"v({chain}_q)", where)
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
    where = f"chain {chain}"
    t = column(table, "time", where)
    vout = column(table, f"v({chain}_op)", where) - column(table, f"v({chain}_on)", where)
    current = column(table, f"i(v{chain}sense)", where)
    current_n = column(table, f"i(v{chain}nsense)", where)
    grid = np.arange(-before * ui, after * ui, step)
    responses = {}
    for row in rows:
        # Skip an edge whose window runs past either end of the run, where interp would hold the end value
        inside = t[0] <= row["edge"] + grid[0] and row["edge"] + grid[-1] <= t[-1]
        if inside and row["gap_before"] >= 4 * ui and row["gap_after"] >= after * ui and row["sign"] not in responses:
            base = np.interp(row["edge"] - 0.5 * ui, t, vout)
            responses[row["sign"]] = {
                "out": np.interp(row["edge"] + grid, t, vout) - base,
                "current": np.interp(row["edge"] + grid, t, current),
                "current_n": np.interp(row["edge"] + grid, t, current_n),
            }
    if set(responses) != {1, -1}:
        raise MeasureError(f"chain {chain}: no isolated edge of each sign with {after:g} UI after it")
    return grid, responses


# Reversals into a long run

RUN_UI = 6.0
ISOLATED_UI = 4.0
SETTLED_UI = 2.0
EDGE_TOLERANCE_UI = 0.1


def window_mean(t, v, start, end, step=0.5e-12):
    """Time average of v over [start, end], which the run must cover."""
    if start < t[0] or end > t[-1] or end <= start:
        raise MeasureError(f"no samples to average between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
    return float(np.mean(np.interp(np.arange(start, end, step), t, v)))


def run_reversals(table, chain, vdd, ui, run_ui=RUN_UI, before_ui=ISOLATED_UI):
    """Serial edges of one chain at least before_ui after the one before, into a run of run_ui.

    Returns (edge, sign, end) for each, where end is run_ui after the edge or the next edge if
    that comes first. The run must hold an edge of each sign.
    """
    where = f"chain {chain}"
    t = column(table, "time", where)
    times, signs = edges_of(t, column(table, f"v({chain}_ser)", where), vdd)
    tolerance = EDGE_TOLERANCE_UI * ui
    found = []
    for k, (edge, sign) in enumerate(zip(times, signs)):
        before = edge - (times[k - 1] if k else t[0])
        end = min(times[k + 1] if k + 1 < times.size else np.inf, edge + run_ui * ui)
        if before >= before_ui * ui - tolerance and end >= edge + run_ui * ui - tolerance and end <= t[-1]:
            found.append((float(edge), int(sign), float(end)))
    if {sign for _, sign, _ in found} != {1, -1}:
        raise MeasureError(f"chain {chain}: no isolated reversal of each sign into a run of {run_ui:g} UI")
    return found


def reversal_pulses(table, chain, vdd, ui, run_ui=RUN_UI):
    """Pulse at the preamp input after the first isolated reversal of each sign into a run, and its ring.

    The pulse is taken from the mean of the UI before its edge. Its peak is its largest excursion
    up to the end of the run and must have the edge's sign. The ring is the largest excursion of
    the other sign from the peak to the end of the run. Returns {sign: {"peak_v", "ring_v",
    "peak_t"}} with sizes in V and the peak's time from its edge.
    """
    where = f"chain {chain}"
    t = column(table, "time", where)
    vin = column(table, f"v({chain}_rxp)", where) - column(table, f"v({chain}_rxn)", where)
    found = {}
    for edge, sign, end in run_reversals(table, chain, vdd, ui, run_ui):
        if sign in found:
            continue
        name = "rising" if sign > 0 else "falling"
        base = window_mean(t, vin, edge - ui, edge)
        window = np.flatnonzero((t >= edge) & (t <= end))
        wave = vin[window] - base
        k = int(np.argmax(np.abs(wave)))
        if np.sign(wave[k]) != sign:
            raise MeasureError(f"chain {chain}: the largest excursion after the {name} reversal at "
                               f"{edge * 1e12:.0f} ps has the other sign")
        found[sign] = {"peak_v": float(abs(wave[k])), "ring_v": max(0.0, float(np.max(-sign * wave[k:]))),
                       "peak_t": float(t[window[k]] - edge)}
    return found


def pulse_sizes(pulses):
    """Peaks of the rising and the falling pulse, checked."""
    if not isinstance(pulses, dict) or set(pulses) != {1, -1}:
        raise MeasureError("front end: need the pulse after a rising and after a falling reversal")
    sizes = {}
    for sign, pulse in pulses.items():
        size = pulse.get("peak_v") if isinstance(pulse, dict) else None
        if not (isinstance(size, (int, float)) and np.isfinite(size) and size > 0):
            raise MeasureError(f"front end: the pulse of sign {sign:+d} has no positive peak")
        sizes[sign] = float(size)
    return sizes


def input_ring_share(pulses):
    """Ring after the pulse over its peak, the worse of both signs."""
    sizes = pulse_sizes(pulses)
    rings = [pulses[sign].get("ring_v") for sign in (1, -1)]
    if not all(isinstance(ring, (int, float)) and np.isfinite(ring) and ring >= 0 for ring in rings):
        raise MeasureError("front end: a ring is missing or negative")
    return max(ring / sizes[sign] for ring, sign in zip(rings, (1, -1)))


def pulse_asymmetry_pct(pulses):
    """Difference of the rising and the falling pulse's peaks over the larger, in percent."""
    sizes = pulse_sizes(pulses)
    return 100.0 * abs(sizes[1] - sizes[-1]) / max(sizes.values())


def bridge_overshoot_pct(table, chain, vdd, ui, run_ui=RUN_UI, settled_ui=SETTLED_UI):
    """Coil current's peak after a reversal over its settled value, less one, in percent.

    The current is the coil's own, half the difference of the two pin currents, so the common-mode
    charge of the plates drops out. The settled value is the mean over the last settled_ui of the
    run. Returns the worse of both signs and {sign: value}.
    """
    where = f"chain {chain}"
    t = column(table, "time", where)
    current = coil_current(table, f"i(v{chain}sense)", f"i(v{chain}nsense)", where)
    found = {}
    for edge, sign, end in run_reversals(table, chain, vdd, ui, run_ui):
        if sign in found:
            continue
        settled = sign * window_mean(t, current, end - settled_ui * ui, end)
        if settled <= 0:
            raise MeasureError(f"chain {chain}: the coil current after the reversal at {edge * 1e12:.0f} ps does "
                               "not settle at the edge's sign")
        peak = float(np.max(sign * current[(t >= edge) & (t <= end)]))
        found[sign] = 100.0 * (peak / settled - 1)
    return max(found.values()), found


def neighbour_share_pct(table, vdd, ui, pulses, after_ui=5.0):
    """Largest excursion of the quiet receiver's preamp input over the larger own pulse there, in percent.

    The excursion is taken from the mean of the UI before the neighbour's first edge, over the rest
    of the crosstalk run, which must hold after_ui past the neighbour's last edge.
    """
    own = max(pulse_sizes(pulses).values())
    t = column(table, "time", "crosstalk")
    vin = column(table, "v(x_rxp)", "crosstalk") - column(table, "v(x_rxn)", "crosstalk")
    times, signs = edges_of(t, column(table, "v(g_ser)", "crosstalk"), vdd)
    if set(signs.tolist()) != {1, -1}:
        raise MeasureError(f"crosstalk: expected neighbour edges of each sign, found {signs.tolist()}")
    if t[-1] < times[-1] + after_ui * ui:
        raise MeasureError(f"crosstalk: the run ends {(t[-1] - times[-1]) * 1e12:.0f} ps after the neighbour's "
                           f"last edge, short of {after_ui:g} UI")
    base = window_mean(t, vin, times[0] - ui, times[0])
    return 100.0 * float(np.max(np.abs(vin[t >= times[0]] - base))) / own


# Crosstalk

def crosstalk_response(table, vdd, ui, gain, before=1.0, after=5.0, step=1e-12):
    """Quiet receiver's comparator input, referred to the preamp input, around each neighbour edge."""
    t = column(table, "time", "crosstalk")
    vout = column(table, "v(x_op)", "crosstalk") - column(table, "v(x_on)", "crosstalk")
    times, signs = edges_of(t, column(table, "v(g_ser)", "crosstalk"), vdd)
    if sorted(signs.tolist()) != [-1, 1]:
        raise MeasureError(f"crosstalk: expected one neighbour edge of each sign, found {signs.tolist()}")
    grid = np.arange(-before * ui, after * ui, step)
    found = {}
    for edge, sign in zip(times, signs):
        if edge + grid[0] < t[0] or edge + grid[-1] > t[-1]:
            raise MeasureError(f"crosstalk: the run does not hold {before:g} UI before and {after:g} UI after "
                               f"the neighbour edge at {edge * 1e12:.0f} ps")
        base = np.interp(edge - 0.5 * ui, t, vout)
        found[int(sign)] = (np.interp(edge + grid, t, vout) - base) / gain
    return grid, found


# Settle

def settle_time(table, t_en, tolerance=0.02, quiet=1e-9):
    """Time from en rising until the bridge current and preamp common mode stay within tolerance of their end."""
    t = column(table, "time", "settle")
    if t[-1] - t_en < 3 * quiet:
        raise MeasureError("the settle run is too short")
    current = np.abs(column(table, "i(vssense)", "settle"))
    common = column(table, "v(s_op)", "settle") + column(table, "v(s_on)", "settle")
    times = []
    for name, signal in (("bridge current", current), ("preamp common mode", common)):
        final = signal[t > t[-1] - quiet]
        if np.ptp(final) > tolerance * abs(np.mean(final)):
            raise MeasureError(f"settle: the {name} is still moving at the end of the run")
        outside = np.flatnonzero((t > t_en) & (np.abs(signal - np.mean(final)) > tolerance * abs(np.mean(final))))
        times.append(t[outside[-1]] - t_en if outside.size else 0.0)
    return max(times), times


# Receive paths

def lag(t, source, target, vdd, longest, t_from=0.0, step=1e-12):
    """Delay that best lines up the target's logic levels with the source's, up to longest."""
    if not all(np.all(np.isfinite(wave)) for wave in (t, source, target)):
        raise MeasureError("a receive path waveform is not finite")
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
    if not all(np.all(np.isfinite(wave)) for wave in (t, source, target)):
        raise MeasureError("a receive path waveform is not finite")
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


# Transmit latency

def launches(bits, t_start, ui):
    """Launch time and sign of every change of a serial sequence whose bit n leaves at t_start + n ui."""
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"transmit: {list(bits)!r} is not a sequence of two or more bits")
    index = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    return (np.array([t_start + n * ui for n in index]),
            np.array([1 if bits[n] else -1 for n in index]))


def edge_latencies(t, wave, level, times, signs, t_from, spread):
    """Delay from each launch to its crossing of level, as {1: rising, -1: falling} arrays in s.

    The crossings after t_from are matched to the launches in order, so a latency of several UI
    needs no guess. Each crossing must have its launch's sign, and all latencies must lie within
    spread of each other, so a lost or added edge fails instead of shifting the match.
    """
    t = np.asarray(t, float)
    wave = np.asarray(wave, float)
    times = np.asarray(times, float)
    signs = np.asarray(signs, int)
    if t.ndim != 1 or t.size < 2 or wave.shape != t.shape or not np.all(np.isfinite(wave)):
        raise MeasureError("transmit: the waveform is short, not finite or not on the time axis")
    if times.size == 0 or times.shape != signs.shape or set(signs.tolist()) != {1, -1}:
        raise MeasureError("transmit: the launches must hold rising and falling edges with a sign each")
    if np.any(np.diff(times) <= 0) or times[0] < t_from:
        raise MeasureError("transmit: the launches must rise in time from t_from on")

    # Match the crossings in order
    found = crossings(t, wave, level)
    found = found[found > t_from]
    if found.size < times.size:
        raise MeasureError(f"transmit: {found.size} crossings of {level:g} after {t_from * 1e12:.0f} ps "
                           f"for {times.size} launched edges")
    found = found[:times.size]
    after = np.interp(found + 1e-12, t, wave) > level
    if np.any(after != (signs > 0)):
        first = int(np.flatnonzero(after != (signs > 0))[0])
        raise MeasureError(f"transmit: crossing {first} at {found[first] * 1e12:.1f} ps has the wrong sign")
    delays = found - times
    if np.any(delays <= 0) or np.ptp(delays) > spread:
        raise MeasureError(f"transmit: latencies of {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps, "
                           f"not one latency within {spread * 1e12:.0f} ps")
    return {1: delays[signs > 0], -1: delays[signs < 0]}


def coil_current(table, plus, minus, where):
    """Coil current from the senses at both pins, without the common-mode charge of the coil's plates."""
    return (column(table, plus, where) - column(table, minus, where)) / 2


def transmit_latency(table, name, level, times, signs, t_from, spread):
    """edge_latencies of one column of a run."""
    where = f"transmit {name}"
    return edge_latencies(column(table, "time", where), column(table, name, where), level, times, signs,
                          t_from, spread)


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
    t = column(table, "time", "aperture")
    clock = crossings(t, column(table, "v(ck)", "aperture"), vdd / 2)
    if clock.size < 2:
        raise MeasureError(f"aperture: the clock crosses {clock.size} times")
    found = {}
    for output in ("r", "f"):
        early = column(table, f"v(q0{output})", "aperture") > vdd / 2
        late = column(table, f"v(q1{output})", "aperture") > vdd / 2
        differ = (early != late) & (t > t_from)
        if not np.any(differ):
            raise MeasureError(f"aperture: the reference samplers never differ on q{output}")
        for index in range(2, len(offsets_ps)):
            d_edges = crossings(t, column(table, f"v(d{index})", "aperture"), vdd / 2)
            d_edges = d_edges[d_edges > t_from]
            if d_edges.size == 0:
                raise MeasureError(f"aperture: the data of sampler {index} has no edge after the start")
            nearest = clock[np.argmin(np.abs(clock[:, None] - d_edges[None, :]), axis=0)]
            offset = float(np.mean(d_edges - nearest))
            mine = column(table, f"v(q{index}{output})", "aperture") > vdd / 2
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


# Dynamic trips

READ_BEFORE = 2e-12


def dynamic_states(table, label, vdd, schedule):
    """For each test of a replay schedule: q at the test's level before the flipping pulse and at the
    other level before the test, and q at the test's level before the next edge, as (held, flipped)."""
    if f"v({label}_q)" not in table or "time" not in table:
        raise MeasureError(f"dynamic trips: no column v({label}_q) or time")
    if not schedule:
        raise MeasureError("dynamic trips: an empty schedule")
    t = table["time"]
    high = table[f"v({label}_q)"] > vdd / 2
    gap = schedule[0][2] - schedule[0][1]
    found = []
    for _, flipping, test, sign in schedule:
        if test + gap - READ_BEFORE > t[-1]:
            raise MeasureError(f"dynamic trips: {label} ends before the test at {test * 1e12:.0f} ps is read")
        level = [bool(np.interp(when - READ_BEFORE, t, high) > 0.5) for when in (flipping, test, test + gap)]
        found.append((level[0] == (sign > 0) and level[1] == (sign < 0), level[2] == (sign > 0)))
    return found


def flip_scale(scales, held, flipped, below=None):
    """Smallest scale whose test pulse flips q, or None where no scale does.

    Every test must find q held at the opposite level, which the full-size pulse before it sets,
    and the smallest scale must not flip, or the sweep does not bracket the flip. below is a
    smaller scale already known to hold, which brackets the sweep in its place.
    """
    scales = np.asarray(scales, float)
    if scales.size < 2 or np.any(np.diff(scales) <= 0) or (below is not None and below >= scales[0]):
        raise MeasureError("dynamic trips: the scales must rise, two or more, above any scale known to hold")
    if len(held) != scales.size or len(flipped) != scales.size:
        raise MeasureError(f"dynamic trips: {len(held)} and {len(flipped)} readings for {scales.size} scales")
    if not all(held):
        first = scales[list(held).index(False)]
        raise MeasureError(f"dynamic trips: the full-size pulse before the test at scale {first:.3f} "
                           "left q at the wrong level")
    if flipped[0] and below is None:
        raise MeasureError(f"dynamic trips: the smallest scale {scales[0]:.3f} flips q already, so the sweep "
                           "does not bracket the flip")
    index = np.flatnonzero(flipped)
    return float(scales[index[0]]) if index.size else None


def isolated_inputs(table, chain, rows, ui, before=1.0, after=5.0, step=1e-12):
    """Preamp input around the first isolated edge of each sign, on a grid from its edge, in V."""
    t = table["time"]
    vin = table[f"v({chain}_rxp)"] - table[f"v({chain}_rxn)"]
    grid = np.arange(-before * ui, after * ui, step)
    found = {}
    for row in rows:
        if row["gap_before"] >= 4 * ui and row["gap_after"] >= after * ui and row["sign"] not in found:
            base = np.interp(row["edge"] - 0.5 * ui, t, vin)
            found[row["sign"]] = np.interp(row["edge"] + grid, t, vin) - base
    if set(found) != {1, -1}:
        raise MeasureError(f"chain {chain}: no isolated edge of each sign with {after:g} UI after it")
    return grid, found


def serial_rows(table, chain, vdd):
    """Serial edges of one chain with their signs and the gaps around them, read without q."""
    times, signs = edges_of(table["time"], table[f"v({chain}_ser)"], vdd)
    if times.size < 2:
        raise MeasureError(f"chain {chain}: only {times.size} serial edges")
    gaps = np.diff(times)
    return [{"edge": edge, "sign": int(sign), "gap_before": gaps[k - 1] if k else np.inf,
             "gap_after": gaps[k] if k < gaps.size else np.inf}
            for k, (edge, sign) in enumerate(zip(times, signs))]
