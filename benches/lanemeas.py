"""Lane measurements."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A figure that cannot be computed from the data given."""


class WaveformError(MeasurementError):
    """A waveform file that cannot be read."""


@dataclass(frozen=True)
class EyeHeight:
    """Pulse eye at the preamp output, in mV. Each side is given as a
    magnitude towards its own sign."""

    opening_mv: float
    positive_wanted_mv: float
    positive_unwanted_mv: float
    negative_wanted_mv: float
    negative_unwanted_mv: float

    @property
    def positive_opening_mv(self):
        return self.positive_wanted_mv - self.positive_unwanted_mv

    @property
    def negative_opening_mv(self):
        return self.negative_wanted_mv - self.negative_unwanted_mv


@dataclass(frozen=True)
class EyeWidth:
    """Eye at the sampler input against the strobe edges."""

    width_ui: float
    spread_ps: float
    setup_ps: float
    hold_ps: float
    centre_ps: float
    crossings: int


def vector_name(name):
    """Normalise an ngspice vector name: v(a) and a give a, i(vdd) and
    vdd#branch give vdd#branch."""
    text = name.strip().lower()
    match = re.fullmatch(r"v\(([^()]*)\)", text)
    if match:
        return match.group(1).replace(" ", "")
    match = re.fullmatch(r"i\(([^()]*)\)", text)
    if match:
        return match.group(1).strip() + "#branch"
    return text


def read_waveforms(path, names):
    """Read a wrdata file (wr_singlescale, wr_vecnames). Return the time in
    seconds and a dict of the named columns, keyed as asked."""
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    with open(path) as stream:
        lines = stream.read().splitlines()

    # Find the header
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")
    header_line, header = numbered[0][0], numbered[0][1].split()
    columns = [vector_name(field) for field in header]
    if columns[0] != "time":
        raise WaveformError(
            f"{path}:{header_line}: first vector is {header[0]!r}, not time "
            "(write with wr_singlescale and wr_vecnames)")

    # Map the wanted names to columns
    index = {}
    for name in names:
        key = vector_name(name)
        if key not in columns:
            raise WaveformError(
                f"{path}:{header_line}: no column {name!r} among {' '.join(header)}")
        index[name] = columns.index(key)

    # Parse the rows, row by row only to locate a fault
    rows = numbered[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")
    try:
        data = np.loadtxt([line for _, line in rows], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(columns):
        for number, line in rows:
            fields = line.split()
            if len(fields) != len(columns):
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} fields, header has {len(columns)}")
            try:
                [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        raise WaveformError(f"{path}: unreadable rows")
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise WaveformError(f"{path}:{rows[int(np.argmin(finite))][0]}: non-finite value")

    # Check the time axis
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{rows[bad][0]}: time {data[bad, 0]:.9g} does not follow "
            f"{data[bad - 1, 0]:.9g}")

    return data[:, 0].copy(), {name: data[:, i].copy() for name, i in index.items()}


def prbs7(n, seed):
    """PRBS7, x^7 + x^6 + 1. The 7-bit state shifts left and takes in
    bit6 ^ bit5, and that new bit is the output. Seed 0x7F gives
    0000001000001 first."""
    if not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 0x7F:
        raise MeasurementError(f"prbs7 seed {seed!r} must be 1 to 127 (all zeros never leaves)")
    if n < 1:
        raise MeasurementError(f"prbs7 length {n} must be positive")
    state = int(seed)
    bits = np.empty(n, dtype=np.int64)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def _waveform(t, v, label="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{label}: time and values must be 1-D of one length")
    if t.size < 2:
        raise MeasurementError(f"{label}: fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{label}: non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{label}: time does not increase")
    return t, v


def _edges(edge_times, edge_signs):
    times = np.asarray(edge_times, dtype=float).ravel()
    signs = np.asarray(edge_signs).ravel()
    if times.size == 0:
        raise MeasurementError("no edges given")
    if signs.shape != times.shape:
        raise MeasurementError("edge times and signs differ in length")
    if not np.all(np.isin(signs, (1, -1))):
        raise MeasurementError("edge signs must be +1 or -1")
    return times, signs.astype(int)


def _bits(bits, label):
    bits = np.asarray(bits).ravel()
    if bits.size and not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError(f"{label} bits must be 0 or 1")
    return bits.astype(np.int64)


def sample_bits(t, v, times, threshold):
    """Logic level of v at each time (linear interpolation), 1 above the
    threshold."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float).ravel()
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise MeasurementError(
            f"sample time {times[outside][0]:.6g} s outside the waveform "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return (np.interp(times, t, v) > threshold).astype(np.int64)


def compare_bits(sent, received, min_bits):
    """Place the received bits at the offset in sent with the fewest
    mismatches (the first such offset). Return (errors, bits compared,
    offset)."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if received.size < max(min_bits, 1):
        raise MeasurementError(f"{received.size} bits received, need at least {min_bits}")
    if received.size > sent.size:
        raise MeasurementError(
            f"{received.size} bits received but only {sent.size} sent to align against")

    # Count mismatches at every offset
    window = np.concatenate(([0], np.cumsum(sent)))
    ones = window[received.size:] - window[:-received.size]
    overlap = np.correlate(sent, received, mode="valid")
    errors = received.sum() + ones - 2 * overlap

    offset = int(np.argmin(errors))
    return int(errors[offset]), int(received.size), offset


def pulse_peaks(t, vdiff, edge_times, edge_signs, window):
    """Signed peak sign * max(sign * v) within +-window of each expected
    pulse time, in volts."""
    t, v = _waveform(t, vdiff)
    times, signs = _edges(edge_times, edge_signs)
    if window <= 0:
        raise MeasurementError(f"pulse window {window} s must be positive")
    if times.min() - window < t[0] or times.max() + window > t[-1]:
        raise MeasurementError("a pulse window runs outside the waveform")

    lower = np.searchsorted(t, times - window, side="left")
    upper = np.searchsorted(t, times + window, side="right")
    peaks = np.empty(times.size)
    for k, (start, stop, sign) in enumerate(zip(lower, upper, signs)):
        if stop <= start:
            raise MeasurementError(f"no sample within the window of the pulse at {times[k]:.6g} s")
        peaks[k] = sign * np.max(sign * v[start:stop])
    return peaks


def pulse_mv(t, vdiff, edge_times, edge_signs, window):
    """Smallest wanted pulse, min(sign * peak), in mV. A pulse of the wrong
    sign comes out negative."""
    _, signs = _edges(edge_times, edge_signs)
    peaks = pulse_peaks(t, vdiff, edge_times, edge_signs, window)
    return float(np.min(signs * peaks)) * 1e3


def find_delay(t, vdiff, edge_times, edge_signs, search, step=0.1e-12):
    """Delay d in [0, search] that maximises sum(sign * v(edge + d)), in
    seconds."""
    t, v = _waveform(t, vdiff)
    times, signs = _edges(edge_times, edge_signs)
    if search <= 0 or step <= 0:
        raise MeasurementError("delay search range and step must be positive")
    if times.min() < t[0] or times.max() + search > t[-1]:
        raise MeasurementError("the delay search runs outside the waveform")

    # Score every delay on the grid
    delays = np.linspace(0.0, search, int(np.ceil(search / step)) + 1)
    scores = np.empty(delays.size)
    chunk = max(1, 200000 // times.size)
    for start in range(0, delays.size, chunk):
        grid = times[None, :] + delays[start:start + chunk, None]
        scores[start:start + chunk] = np.interp(grid, t, v) @ signs
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasurementError("no pulse of the expected signs within the delay search")
    return float(delays[best])


def eye_height(t, vdiff, edge_times, edge_signs, window, t_start):
    """Vertical opening of the pulse eye in mV. For each sign it is the
    smallest wanted peak less the largest excursion of that sign after
    t_start outside the windows of its own pulses, and the smaller side
    is the opening."""
    t, v = _waveform(t, vdiff)
    times, signs = _edges(edge_times, edge_signs)
    peaks = pulse_peaks(t, v, times, signs, window)

    sides = {}
    for sign in (1, -1):
        mine = signs == sign
        if not np.any(mine):
            raise MeasurementError(f"no edge of sign {sign:+d}")
        wanted = np.min(sign * peaks[mine])

        # Mask the wanted pulses of this sign
        outside = t >= t_start
        for centre in times[mine]:
            outside &= np.abs(t - centre) > window
        if not np.any(outside):
            raise MeasurementError(f"no sample after t_start outside the {sign:+d} pulses")
        unwanted = max(0.0, float(np.max(sign * v[outside])))
        sides[sign] = (float(wanted) * 1e3, unwanted * 1e3)

    (pos_wanted, pos_unwanted), (neg_wanted, neg_unwanted) = sides[1], sides[-1]
    opening = min(pos_wanted - pos_unwanted, neg_wanted - neg_unwanted)
    return EyeHeight(opening, pos_wanted, pos_unwanted, neg_wanted, neg_unwanted)


def crossings(t, v, level):
    """Times at which v crosses the level either way (linear interpolation)."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def eye_width(t, data, clock, ui, vth, t_start):
    """Eye of the data against both edges of the half-rate strobe.
    Width in UI, spread, margins and centre offset in ps. A positive
    centre offset means the eye centre is later than the strobe edge."""
    if ui <= 0:
        raise MeasurementError(f"UI {ui} s must be positive")
    edges = crossings(t, clock, vth)
    if edges.size < 2:
        raise MeasurementError(f"strobe crosses {vth} V {edges.size} times, need at least 2")
    found = crossings(t, data, vth)
    found = found[(found >= t_start) & (found > edges[0]) & (found < edges[-1])]
    if found.size == 0:
        raise MeasurementError(f"no data crossing of {vth} V between strobe edges after t_start")

    # Margins to the strobe edges either side
    after = np.searchsorted(edges, found, side="left")
    setup = np.min(edges[after] - found)
    hold = np.min(found - edges[after - 1])

    # Place each crossing on one UI around its nearest strobe edge
    nearest = np.where(edges[after] - found < found - edges[after - 1], edges[after], edges[after - 1])
    phase = np.sort(np.mod(found - nearest, ui))

    # Find the largest gap on that circle, which is the open eye
    gaps = np.diff(np.concatenate((phase, [phase[0] + ui])))
    widest = int(np.argmax(gaps))
    opening = gaps[widest]
    centre = phase[widest] + opening / 2
    centre = ui / 2 - np.mod(ui / 2 - centre, ui)

    return EyeWidth(
        width_ui=float(opening / ui),
        spread_ps=float(ui - opening) * 1e12,
        setup_ps=float(setup) * 1e12,
        hold_ps=float(hold) * 1e12,
        centre_ps=float(centre) * 1e12,
        crossings=int(found.size),
    )


def energy_pj(t, currents, volts, t0, t1, weights, bits):
    """Energy per bit in pJ, the sum of weight * volts * charge delivered
    from t0 to t1, divided by bits."""
    if len(currents) == 0 or not len(currents) == len(volts) == len(weights):
        raise MeasurementError("currents, volts and weights must list the same supplies")
    if bits <= 0:
        raise MeasurementError(f"bit count {bits} must be positive")
    if min(weights) < 0:
        raise MeasurementError("supply weights must not be negative")
    t, _ = _waveform(t, currents[0], "supply 0")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(f"energy window {t0:.6g} to {t1:.6g} s is not inside the waveform")

    total = 0.0
    for number, (current, volt, weight) in enumerate(zip(currents, volts, weights)):
        t, current = _waveform(t, current, f"supply {number}")

        # Integrate over the window
        inside = (t > t0) & (t < t1)
        times = np.concatenate(([t0], t[inside], [t1]))
        # Negate the branch current, which ngspice reads negative while a source delivers power
        delivered = -np.interp(times, t, current)
        charge = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(times))

        energy = volt * charge
        if energy < 0:
            raise MeasurementError(
                f"supply {number} delivers {energy:.4g} J over the window (check the current sign)")
        total += weight * energy
    return total / bits * 1e12
