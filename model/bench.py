"""Model bench"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import bitlevel, decks, eye, measure, params as params_file
from model.decks import UI, T0
from model.predict import phase_ps

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402

sys.path.insert(0, str(ROOT))
from channel.__main__ import generate, peak_and_ring  # noqa: E402
from channel.network import PORT_LEAK_OHM, build_circuit, network  # noqa: E402

TAG = "model"

# The model and hysteresis benches at a corner of one condition are off the lane's critical
# path, so two runs at a time leave the cores of a loaded machine to the lanes
PARALLEL_RUNS = 2

# The cold corners characterise two or three conditions, so one more run at a time keeps their
# model bench well inside the lane's time
PARALLEL_RUNS_HOT = 3

# The lane's transistor decks wait for its own characterisation, and the lane sets CI's wall
# time, so its characterisation takes four runs at a time
PARALLEL_RUNS_LANE = 4
CHANNEL_SECTIONS = 5
HOT_C = 105.0
HOT_LOW_VDD = 0.70
UI_PS = UI * 1e12
FFT_STEP = 1e-12
FFT_POINTS = 4096
PULSE_BEFORE_UI = 1.0
PULSE_AFTER_UI = 5.0
STROBE_CODE_GUESS = 31
DESKEW_CODE_GUESS = 64

# The front deck runs first at the code that every corner used so far, and again at the code
# that the margins then choose if that differs
FRONT_CODE_GUESS = 3

# Scales of the dynamic trips: a sweep of the received pulse up to 1.2 times its size, then two
# finer sweeps inside each bracket, 0.025 of the pulse at the end
DYNAMIC_COARSE = (0.0, 0.4, 0.8, 1.2)
DYNAMIC_SPLIT = 4
DYNAMIC_ROUNDS = 2


def log(message):
    benchlib.log(TAG, message)


# Runs

class Runner:
    """ngspice runs of one corner in the bench's own folder, a few at a time, with their CPU added up."""

    def __init__(self, workdir, workers=PARALLEL_RUNS):
        self.workdir = Path(workdir)
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.control_cpu = {}
        self.start_cpu = benchlib.cpu_total()

    def spent(self):
        """CPU seconds of every run since this runner started, failed and collapsed attempts included."""
        return benchlib.cpu_total() - self.start_cpu + sum(self.control_cpu.values())

    def transient(self, name, deck, t_end, wave):
        def job():
            # Gear's step collapses at some comparator flips where trap runs through, and trap's at a
            # few where a shorter cap runs through, so a collapsed run is run again with trap, then
            # with half the cap. The log names the run only, because ngspice's own lines about the
            # collapse would read as a failed bench.
            text = deck
            while True:
                try:
                    benchlib.run_ngspice(text, name, self.workdir, t_end, wave)
                    break
                except benchlib.StepCollapse:
                    text, change = fallback(text)
                    if text is None:
                        raise
                    log(f"{name}: the time step collapsed, running again {change}")
            return measure.read_table(self.workdir / wave)
        return self.pool.submit(job)

    def control(self, name, deck, outputs):
        """A deck whose control block writes its own files; checked like a transient run."""
        return self.pool.submit(self.control_run, name, deck, outputs)

    def control_run(self, name, deck, outputs):
        path = self.workdir / f"{name}.sp"
        path.write_text(deck)
        logfile = self.workdir / f"{name}.log"
        for output in outputs:
            (self.workdir / output).unlink(missing_ok=True)
        log(f"{name}: ngspice")
        with open(logfile, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.workdir, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        self.control_cpu[name] = cpu

        # Check the exit code, the log and the outputs
        text = logfile.read_text(errors="replace")
        where = f"ngspice run {name} (see {logfile})"
        if os.waitstatus_to_exitcode(status) != 0:
            raise benchlib.BenchError(f"{where}: ngspice exited with an error")
        benchlib.check_log(text, where)
        if "analysis complete" not in text:
            raise benchlib.BenchError(f"{where}: the analysis did not complete")
        for output in outputs:
            if not (self.workdir / output).is_file():
                raise benchlib.BenchError(f"{where}: no {output} written")
        log(f"{name}: done in {cpu:.1f} CPU s")
        return text, [measure.read_table(self.workdir / output) for output in outputs]


def fallback(deck):
    """The deck to run after its time step collapsed, and what changed: trap in place of gear, else the
    step cap halved once from its own value; (None, None) when both are spent."""
    if "method=gear" in deck:
        return deck.replace("method=gear", "method=trap"), "with trap"
    if HALVED in deck:
        return None, None
    lines = deck.splitlines(keepends=True)
    for index, line in enumerate(lines):
        match = re.fullmatch(r"tran (\S+) (\S+) 0 (\d+(?:\.\d+)?)p(\s*)", line)
        if match:
            cap = float(match.group(3)) / 2
            lines[index] = f"tran {match.group(1)} {match.group(2)} 0 {cap:g}p{match.group(4)}"
            lines.insert(1, HALVED)
            return "".join(lines), f"with the step capped at {cap:g} ps"
    return None, None


# Marks a deck whose step cap has been halved, so that it is halved once only
HALVED = "* step cap halved after a collapse\n"


def corner_header(paths, workdir, label, temp_c=None, vdd=None):
    """A copy of the corner's header at another temperature or supply."""
    text = Path(paths["header"]).read_text()
    if temp_c is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp_c:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise benchlib.BenchError(f"{paths['header']}: no single .temp line to change")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise benchlib.BenchError(f"{paths['header']}: no single vdd parameter to change")
    path = Path(workdir) / f"header_{label}.spice"
    path.write_text(text)
    return str(path)


def make_channel(workdir, rc_scale, gap_um, temp_c):
    out = Path(workdir)
    out.mkdir(parents=True, exist_ok=True)
    extraction, figures = generate(out, {"rc_scale": rc_scale, "gap_um": gap_um, "temp": temp_c},
                                   sections=CHANNEL_SECTIONS)
    return out / "channel.sp", extraction, figures


# Characterisation of one set of conditions

def submit_front(runner, paths, vdd, label, code):
    name = f"{label}_front{code}"
    deck, _, t_end = decks.front_deck(paths, vdd, f"{name}.txt", code)
    return runner.transient(name, deck, t_end, f"{name}.txt")


def read_front(found, table, code):
    """Pulses, bridge and comparator delays of the front-end run at one hysteresis code.

    The pulses are read from the serial edges, so they stand even where the comparator at this
    code does not follow the data. The delays and the bridge then stay unset.
    """
    vdd, gain = found["vdd"], found["preamp"]["gain"]
    found["front_code"] = code
    found["front_table"] = table
    found["front_bridge_ps"] = front_bridge_delay(table, vdd)
    edges = measure.serial_rows(table, "a", vdd)
    found["grid"], found["responses"] = measure.isolated_responses(table, "a", edges, UI, PULSE_BEFORE_UI,
                                                                   PULSE_AFTER_UI, FFT_STEP)
    found["input_grid"], found["inputs"] = measure.isolated_inputs(table, "a", edges, UI, PULSE_BEFORE_UI,
                                                                   PULSE_AFTER_UI, FFT_STEP)
    found["rows"], found["bridge"], found["front_error"] = {}, None, None
    for chain in decks.BRIDGE_IREF_UA:
        try:
            found["rows"][chain], bridge = measure.front_chain(table, chain, vdd, UI, gain)
        except measure.MeasureError as error:
            found["front_error"] = str(error)
            log(f"{found['label']}: front end at hysteresis code {code}: {error}")
            continue
        if chain == "a":
            found["bridge"] = bridge


def submit_trips(runner, paths, label):
    """Submit the staircase of every hysteresis code and the preamp's ac run."""
    name = lambda deck: f"{label}_{deck}"  # noqa: E731
    jobs = {}
    for code in range(4):
        deck, _, t_end = decks.trips_deck(paths, code, f"{name(f'trips{code}')}.txt")
        jobs[f"trips{code}"] = runner.transient(name(f"trips{code}"), deck, t_end, f"{name(f'trips{code}')}.txt")
    jobs["ac"] = runner.control(name("ac"), decks.preamp_ac_deck(paths, f"{name('ac')}.txt"), [f"{name('ac')}.txt"])
    return jobs


def read_preamp(job):
    """Preamp gain, bandwidth and trim step from the ac run, its gain checked against a dc step."""
    text, (table,) = job.result()
    points = measure.op_values(text, ["v(pa_op)-v(pa_on)", "v(step_op)-v(step_on)", "v(dcg_op)-v(dcg_on)",
                                      "v(dcg_inp)-v(dcg_inn)"])
    dc_gain = (points["v(dcg_op)-v(dcg_on)"] - points["v(pa_op)-v(pa_on)"]) / points["v(dcg_inp)-v(dcg_inn)"]
    preamp = measure.preamp(table, points["v(pa_op)-v(pa_on)"], points["v(step_op)-v(step_on)"],
                            decks.STEP_CODE - decks.TRIM_MID, dc_gain)
    preamp["dc_gain"] = dc_gain
    return preamp


def read_trips(jobs, vdd):
    """Rising trip and the falling trip's size of every hysteresis code, in mV at the preamp input."""
    trips = []
    for code in range(4):
        rising, falling = measure.trip(jobs[f"trips{code}"].result(), vdd, code, decks.TRIP_START,
                                       decks.TRIP_HOLD, decks.falling_start(code))
        trips.append((rising, -falling))
    return trips


def hysteresis_stage(workdir, paths, corner):
    """Hysteresis window of every code at the corner's own condition, and the smallest step between codes."""
    settings = corner_settings(corner)
    runner = Runner(workdir, PARALLEL_RUNS)
    try:
        jobs = submit_trips(runner, paths, "corner")
        preamp = read_preamp(jobs["ac"])
        trips = read_trips(jobs, settings["vdd"])
    finally:
        runner.pool.shutdown(cancel_futures=True)
    windows = [rising + falling for rising, falling in trips]
    figures = {f"hys{code}_window_mv": window for code, window in enumerate(windows)}
    figures["trim_step_mv"] = preamp["trim_step_mv"]
    figures["step_lsb"] = measure.window_steps(windows, preamp["trim_step_mv"])
    figures["cpu_s"] = float(runner.spent())
    return figures


def characterise(runner, paths, vdd, label):
    """Submit every deck of one condition and return a function that gathers their figures."""
    name = lambda deck: f"{label}_{deck}"  # noqa: E731
    jobs = {}
    jobs["front"] = submit_front(runner, paths, vdd, label, FRONT_CODE_GUESS)
    deck, _, t_end = decks.paths_deck(paths, vdd, f"{name('paths')}.txt")
    jobs["paths"] = runner.transient(name("paths"), deck, t_end, f"{name('paths')}.txt")
    deck, _, t_end = decks.delay_deck(paths, vdd, f"{name('delays')}.txt")
    jobs["delays"] = runner.transient(name("delays"), deck, t_end, f"{name('delays')}.txt")
    deck, _, t_end, offsets = decks.aperture_deck(paths, vdd, f"{name('aperture')}.txt")
    jobs["aperture"] = runner.transient(name("aperture"), deck, t_end, f"{name('aperture')}.txt")
    jobs.update(submit_trips(runner, paths, label))
    jobs["linear"] = runner.control(name("linear"), decks.preamp_linear_deck(paths, f"{name('linear')}.txt"),
                                    [f"{name('linear')}.txt"])
    deck, _, t_end = decks.crosstalk_deck(paths, vdd, f"{name('crosstalk')}.txt")
    jobs["crosstalk"] = runner.transient(name("crosstalk"), deck, t_end, f"{name('crosstalk')}.txt")
    deck, _, t_end, t_en = decks.settle_deck(paths, vdd, f"{name('settle')}.txt")
    jobs["settle"] = runner.transient(name("settle"), deck, t_end, f"{name('settle')}.txt")
    deck, _, t_end, t_words = decks.transmit_deck(paths, vdd, f"{name('transmit')}.txt")
    jobs["transmit"] = runner.transient(name("transmit"), deck, t_end, f"{name('transmit')}.txt")

    def gather():
        found = {"vdd": vdd, "label": label}
        found["preamp"] = read_preamp(jobs["ac"])
        found["trips"] = read_trips(jobs, vdd)

        read_front(found, jobs["front"].result(), FRONT_CODE_GUESS)

        _, (found["linear_table"],) = jobs["linear"].result()
        table = found["crosstalk_table"] = jobs["crosstalk"].result()
        _, found["crosstalk"] = measure.crosstalk_response(table, vdd, UI, found["preamp"]["gain"], PULSE_BEFORE_UI,
                                                           PULSE_AFTER_UI, FFT_STEP)

        table = jobs["paths"].result()
        t_from = T0 + 6 * UI
        guess = measure.lag(table["time"], table["v(dq)"], table["v(dsin)"], vdd, 5 * UI, t_from)
        found["data_digital"] = measure.path_delays(table["time"], table["v(dq)"], table["v(dsin)"], vdd,
                                                    t_from, guess)
        found["strobe_digital"] = measure.path_delays(table["time"], table["v(sq)"], table["v(ck)"], vdd,
                                                      t_from, guess)

        table = jobs["delays"].result()
        delays = {code: measure.line_delay(table["time"], table["v(dly_in)"], table[f"v(dk{code})"], vdd,
                                           T0 + 2.5 * UI) for code in decks.DESKEW_CODES}
        found["deskew_table"] = measure.build_table(delays)
        delays = {code: measure.line_delay(table["time"], table["v(dly_in)"], table[f"v(sk{code})"], vdd,
                                           T0 + 2.5 * UI) for code in decks.DESKEW_CODES}
        found["strobe_table"] = measure.build_table(delays)

        table = jobs["aperture"].result()
        found["sampler"] = measure.aperture(table, offsets, vdd, UI, T0 + 3 * UI)

        table = jobs["settle"].result()
        found["settle_s"], _ = measure.settle_time(table, t_en)

        found["transmit"] = transmit_latencies(jobs["transmit"].result(), vdd, t_words)
        return found

    return gather


# Transmit latency

def transmit_latencies(table, vdd, t_words):
    """Latencies in ps from each word launch to the serializer output and to the coil current's zero.

    Returns the mean of each edge sign, and the bridge's delay from the serializer's own edges.
    """
    times, signs = measure.launches(decks.TX_SERIAL, t_words, UI)
    serial = measure.transmit_latency(table, "v(td_ser)", vdd / 2, times, signs, times[0], UI / 2)
    coil = measure.edge_latencies(measure.column(table, "time", "transmit"),
                                  measure.coil_current(table, "i(vsense_d)", "i(vnsense_d)", "transmit"),
                                  0.0, times, signs, times[0], UI / 2)
    found = {}
    for sign, edge in ((1, "rise"), (-1, "fall")):
        found[f"serializer_{edge}"] = float(np.mean(serial[sign])) * 1e12
        found[f"coil_{edge}"] = float(np.mean(coil[sign])) * 1e12
        found[f"bridge_{edge}"] = float(np.mean(coil[sign] - serial[sign])) * 1e12
    return found


def front_bridge_delay(table, vdd):
    """Delay in ps from the front deck's bench-driven serial edges to chain a's coil current zero."""
    t = measure.column(table, "time", "front")
    edges, signs = measure.edges_of(t, measure.column(table, "v(a_ser)", "front"), vdd)
    coil = measure.edge_latencies(t, measure.coil_current(table, "i(vasense)", "i(vansense)", "front"), 0.0,
                                  edges, signs, edges[0], UI / 2)
    return float(np.mean([np.mean(coil[1]), np.mean(coil[-1])])) * 1e12


# Front end at the preamp input

def front_figures(found):
    """Ring, pulse symmetry, neighbour share and bridge overshoot of chain a, and the preamp's linearity.

    Returns the figures and the reasons for those that could not be measured, which the bench
    reports after the figures that it could.
    """
    vdd = found["vdd"]
    figures, problems = {}, []

    def attempt(names, compute):
        try:
            figures.update(zip(names, compute()))
        except measure.MeasureError as error:
            problems.append(f"{', '.join(names)}: {error}")
            log(f"{found['label']}: {problems[-1]}")

    # Pulses after the isolated reversals into a run, with their rings
    pulses = {}

    def input_pulses():
        pulses.update(measure.reversal_pulses(found["front_table"], "a", vdd, UI))
        log(f"{found['label']}: preamp input pulses {pulses[1]['peak_v'] * 1e3:.1f} mV rising and "
            f"{pulses[-1]['peak_v'] * 1e3:.1f} mV falling, rings {pulses[1]['ring_v'] * 1e3:.1f} and "
            f"{pulses[-1]['ring_v'] * 1e3:.1f} mV")
        return measure.input_ring_share(pulses), measure.pulse_asymmetry_pct(pulses)

    attempt(["ring_share_input", "pulse_asymmetry_pct"], input_pulses)

    # Neighbour over the own pulse, both bridges at one reference
    attempt(["neighbour_share_pct"],
            lambda: [measure.neighbour_share_pct(found["crosstalk_table"], vdd, UI, pulses)])

    # Coil current after each reversal
    attempt(["bridge_overshoot_pct"],
            lambda: [measure.bridge_overshoot_pct(found["front_table"], "a", vdd, UI)[0]])

    # Preamp gain at a large input against small signal
    def linear():
        found_linear = measure.preamp_linearity(found["linear_table"], found["preamp"]["gain"], decks.LINEAR_INPUT_V)
        return found_linear["gain"], found_linear["linearity"]

    attempt(["preamp_gain_110mv", "preamp_linearity"], linear)
    return figures, problems


# Dynamic trips

def run_dynamic(runner, paths, found, stage, plan):
    """Replay runs of one stage, a deck a hysteresis code; returns the q states of every test.

    plan maps (code, input offset in mV) to the scales of each test sign that it sweeps. The
    result maps the same keys to each sign's (held, flipped) readings in the order of its scales.
    """
    label, vdd = found["label"], found["vdd"]
    jobs = {}
    for code in sorted({code for code, _ in plan}):
        receivers = {}
        for (other, offset), scales in plan.items():
            if other != code:
                continue
            signs = [sign for sign in (1, -1) if sign in scales]
            tests = [(sign, scales[sign][k]) for k in range(max(len(scales[sign]) for sign in signs))
                     for sign in signs if k < len(scales[sign])]
            receivers[f"d{code}{'p' if offset > 0 else 'n' if offset < 0 else 'z'}"] = (code, offset, tests)
        name = f"{label}_dynamic_{stage}{code}"
        deck, _, t_end = decks.dynamic_trip_deck(paths, vdd, found["input_grid"], found["inputs"], receivers,
                                                 f"{name}.txt")
        jobs[code] = (runner.transient(name, deck, t_end, f"{name}.txt"), receivers)
    states = {}
    for code, (job, receivers) in jobs.items():
        table = job.result()
        for receiver_label, (_, offset, tests) in receivers.items():
            readings = measure.dynamic_states(table, receiver_label, vdd, decks.dynamic_schedule(tests))
            by_sign = {}
            for (sign, _), (held, flipped) in zip(tests, readings):
                by_sign.setdefault(sign, ([], []))
                by_sign[sign][0].append(held)
                by_sign[sign][1].append(flipped)
            states[(code, offset)] = by_sign
    return states


def narrowed(sweep, flipped_at, bracket):
    """Bracket (last scale that holds, first scale that flips) after a sweep inside bracket."""
    if flipped_at is None:
        return sweep[-1], bracket[1]
    index = sweep.index(flipped_at)
    return (sweep[index - 1] if index else bracket[0]), flipped_at


def dynamic_trips(runner, paths, found, refine=range(4), codes=range(4)):
    """Dynamic trip in mV at the preamp input of every hysteresis code, test sign and threshold offset.

    A test pulse is the condition's own received pulse scaled, one gap after a full-size pulse of
    the opposite sign that has just flipped the comparator, and the trip is the smallest scale
    that flips q back, times the pulse's peak at the comparator input referred to the preamp
    input. A dc input of -x stands for a threshold offset of +x. None marks a code that never
    flips, or that cannot hold its level, at that sign and offset. The last bracket's upper end is
    kept, so a trip is never read low. Each sign is measured with no offset and with the offset
    that opposes it, and the trip with no offset bounds the one with a helping offset. Only the
    codes in refine get the finer rounds, and codes outside codes are not measured (None).
    """
    # The eye holds its pulses at the comparator input referred to the preamp input, so a trip is
    # the scale times that pulse's peak, not the peak at the preamp input, which the preamp's
    # bandwidth does not pass whole
    gain = found["preamp"]["gain"]
    peaks = {sign: 1e3 * float(np.max(sign * found["responses"][sign]["out"])) / gain for sign in (1, -1)}
    keys = [(code, offset, sign) for code in codes for offset in decks.DYNAMIC_OFFSETS_MV for sign in (1, -1)
            if sign * offset <= 0]
    sweeps = {key: list(DYNAMIC_COARSE) for key in keys}
    brackets, reasons = {}, {}
    for stage in range(DYNAMIC_ROUNDS + 1):
        # Sweep every trip still open, a receiver for each code and offset
        plan = {}
        for (code, offset, sign), sweep in sweeps.items():
            plan.setdefault((code, offset), {})[sign] = sweep
        states = run_dynamic(runner, paths, found, f"round{stage}", plan)

        # Narrow each bracket and split it for the next round
        following = {}
        for key, sweep in sweeps.items():
            code, offset, sign = key
            try:
                flipped_at = measure.flip_scale(sweep, *states[(code, offset)][sign],
                                                below=brackets[key][0] if stage else None)
            except measure.MeasureError as error:
                if stage:
                    raise
                reasons[key] = str(error)
                continue
            if stage == 0 and flipped_at is None:
                reasons[key] = f"no scale up to {sweep[-1]:g} of the pulse flips q"
                continue
            low, high = narrowed(sweep, flipped_at, brackets.get(key, (None, None)))
            brackets[key] = (low, high)
            if stage < DYNAMIC_ROUNDS and code in refine:
                following[key] = [low + (high - low) * k / DYNAMIC_SPLIT for k in range(1, DYNAMIC_SPLIT)]
        sweeps = following
        if not sweeps:
            break

    trips = [{(sign, offset): None for sign in (1, -1) for offset in (eye.OFFSET_MV, 0.0, -eye.OFFSET_MV)}
             for _ in range(4)]
    for code, offset, sign in keys:
        bracket = brackets.get((code, offset, sign))
        trips[code][(sign, -offset)] = None if bracket is None else bracket[1] * peaks[sign]
        if bracket is None:
            log(f"{found['label']}: hysteresis code {code}, sign {sign:+d}, input offset {offset:+g} mV: "
                f"{reasons[(code, offset, sign)]}")

    # An offset that helps a pulse cannot raise its trip, so the trip without offset bounds it
    for code in codes:
        for offset in decks.DYNAMIC_OFFSETS_MV:
            for sign in (1, -1):
                if sign * offset > 0:
                    trips[code][(sign, -offset)] = trips[code][(sign, 0.0)]
    return trips


# Crosstalk through the channel network

def transfer_impedances(extraction, r_in, c_in):
    """Transfer impedance from the current into each transmit pin to the own receive pair, per frequency."""
    freqs = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    freqs[0] = 1e6
    net = network(build_circuit(extraction), freqs)
    ports = list(net.port_names)
    unit = np.eye(len(ports))
    y = np.linalg.solve(unit + net.s, unit - net.s) / net.z0[0, 0].real
    y[:, range(len(ports)), range(len(ports))] += 1 / PORT_LEAK_OHM
    load = 1 / r_in + 2j * np.pi * freqs * c_in
    for coil in ("rx0", "rx1", "rx2"):
        p, n = ports.index(coil + "p"), ports.index(coil + "n")
        for a, b, sign in ((p, p, 1), (n, n, 1), (p, n, -1), (n, p, -1)):
            y[:, a, b] += sign * load
    z = np.linalg.inv(y)
    sp, sn = ports.index("rx0p"), ports.index("rx0n")
    return freqs, {pin: z[:, sp, ports.index(pin)] - z[:, sn, ports.index(pin)]
                   for coil in ("tx0", "tx1", "tx2") for pin in (coil + "p", coil + "n")}


def through_network(freqs, transfers, preamp, currents):
    """Comparator input, referred to the preamp input, for the currents into the pins of a transmit pair.

    Both pins are driven with their own measured currents, because the plate capacitance of the
    coil and feed line carries a common-mode share that a differential drive would miss.
    """
    response = np.interp(freqs, preamp["frequency_hz"], preamp["response"].real, right=0.0) + \
        1j * np.interp(freqs, preamp["frequency_hz"], preamp["response"].imag, right=0.0)
    spectrum = np.zeros(freqs.size, complex)
    for transfer, current in zip(transfers, currents):
        slope = np.zeros(FFT_POINTS)
        di = np.diff(current) / FFT_STEP
        slope[:di.size] = di
        spectrum += np.fft.rfft(slope) * transfer / (2j * np.pi * freqs)
    spectrum *= response / preamp["gain"]
    spectrum[0] = 0.0
    return np.fft.irfft(spectrum, n=FFT_POINTS)[:currents[0].size]


# Model from the figures of one condition

def fit_delay(rows, gain, trip_mv):
    """Comparator delay from the serial edge against overdrive: a rise and a fall term and one 1/overdrive term.

    trip_mv is one trip for both signs, or the rising trip and the falling trip's size.
    """
    rising, falling = (trip_mv, trip_mv) if np.isscalar(trip_mv) else trip_mv
    x, y = [], []
    for row in rows:
        overdrive = abs(row["out_peak_mv"]) / gain - (rising if row["sign"] > 0 else falling)
        if overdrive <= 0:
            raise measure.MeasureError(f"a pulse of {row['out_peak_mv']:.1f} mV did not clear the trip")
        x.append([1.0 if row["sign"] > 0 else 0.0, 1.0 if row["sign"] < 0 else 0.0, 1.0 / overdrive])
        y.append((row["q_t"] - row["edge"]) * 1e12)
    (rise, fall, k), *_ = np.linalg.lstsq(np.array(x), np.array(y), rcond=None)
    return {"rise_ps": float(rise), "fall_ps": float(fall), "overdrive_ps_mv": float(k)}


def delay_of(receiver, sign, overdrive_mv):
    base = receiver["rise_ps"] if sign > 0 else receiver["fall_ps"]
    return base + receiver["overdrive_ps_mv"] / max(overdrive_mv, 1.0)


def build(found, extraction, corner, temp_c):
    """Parameters and figures of the model at one condition."""
    gain = found["preamp"]["gain"]
    responses = found["responses"]
    trips = found["trips"]
    hysteresis = [rising for rising, _ in trips]
    offset = 0.0

    # Own pulses from the transistors, the neighbour through the channel network
    freqs, transfer = transfer_impedances(extraction, found["preamp"]["r_in_ohm"], found["preamp"]["c_in_f"])
    currents = [responses[1]["current"] - responses[1]["current"][0],
                responses[1]["current_n"] - responses[1]["current_n"][0]]
    own_net = through_network(freqs, [transfer["tx0p"], transfer["tx0n"]], found["preamp"], currents)
    neighbour_network = max((through_network(freqs, [transfer[coil + "p"], transfer[coil + "n"]], found["preamp"],
                                             currents) for coil in ("tx1", "tx2")),
                            key=lambda wave: np.max(np.abs(wave)))

    pulse = pulse_shapes(found)
    pulses = eye.Pulses(pulse, UI_PS)
    own_peak = float(np.max(pulses.rise))
    network_ratio = float(np.max(1e3 * own_net)) / own_peak
    crosstalk_share = float(np.max(np.abs(pulses.neighbour))) / own_peak
    network_share = float(np.max(np.abs(neighbour_network)) / np.max(own_net))

    # Ring after the pulse, as a share of its peak
    ring = max(peak_and_ring(pulses.rise)[1] / own_peak,
               peak_and_ring(pulses.fall)[1] / float(np.max(-pulses.fall)))

    # Word launch to the serializer output and to the coil current's zero, the mean of both edges
    transmit = found["transmit"]
    serializer_latency = (transmit["serializer_rise"] + transmit["serializer_fall"]) / 2
    tx_latency = (transmit["coil_rise"] + transmit["coil_fall"]) / 2
    transmit_figures = {
        "serializer_latency_ps": serializer_latency, "tx_latency_ps": tx_latency,
        "serializer_latency_rise_ps": transmit["serializer_rise"],
        "serializer_latency_fall_ps": transmit["serializer_fall"],
        "tx_latency_rise_ps": transmit["coil_rise"], "tx_latency_fall_ps": transmit["coil_fall"],
        "bridge_delay_ps": (transmit["bridge_rise"] + transmit["bridge_fall"]) / 2,
        "front_bridge_delay_ps": found["front_bridge_ps"],
    }

    # Margins at every hysteresis code, the code with the best worse-of-two margin in use
    by_code, die, code = code_margins(pulses, found)
    chosen = by_code[code]
    amplitude = eye.amplitude_ber(chosen)
    die_amplitude = eye.amplitude_ber(die[code])

    # Transition spread at the sampler from the comparator delay against overdrive, fitted at the
    # code in use. A chain whose smaller pulses the comparator does not follow leaves the fit to the
    # other. Where it misses the full-size pulses too and the amplitude terms already close the
    # eye, the eye is closed without a timing model.
    if found["front_code"] == code and "a" not in found["rows"] and amplitude > eye.TARGET_BER:
        log(f"{found['label']}: the comparator misses full-size pulses at code {code}, so the eye is closed")
        figures = {"eye_width_ui": 0.0, "amplitude_ber_log10": float(np.log10(max(amplitude, 1e-300))),
                   "ring_share": ring, "hys_code": int(code), "margin_miss_mv": chosen["miss"],
                   "margin_flip_mv": chosen["flip"], "preamp_gain": gain, "crosstalk_share": crosstalk_share}
        figures.update(transmit_figures)
        figures.update(code_figures(found, by_code))
        return None, {key: value for key, value in figures.items() if np.isfinite(value)}
    if found["front_code"] != code or "a" not in found["rows"]:
        raise measure.MeasureError(f"the front end ran at hysteresis code {found['front_code']}, not at the code in "
                                   f"use {code}, or its comparator did not follow: {found['front_error']}")
    receiver = fit_delay(sum(found["rows"].values(), []), gain, trips[code])
    trip = {1: trips[code][0], -1: trips[code][1]}
    digital = {"data": {s: float(np.mean(v)) * 1e12 for s, v in found["data_digital"].items()},
               "strobe": {s: float(np.mean(v)) * 1e12 for s, v in found["strobe_digital"].items()}}
    crosstalk_peak = 2 * eye.neighbour_extreme(pulses, np.array([pulses.peak_time(1)]))
    toggling = [1, 0] * (eye.MEMORY_UI + 2)
    strobe_peaks = {}
    for sign in (1, -1):
        bits = toggling if sign > 0 else [1 - b for b in toggling]
        times = np.arange(-15.0, 16.0) + pulses.peak_time(sign) + (len(bits) - 2) * UI_PS
        strobe_peaks[sign] = float(np.max(sign * pulses.signal(bits[:-1], times)))
    spreads = []
    data_times, strobe_times = [], []
    for off in (eye.OFFSET_MV, -eye.OFFSET_MV):
        data, strobe = [], []
        for sign in (1, -1):
            _, _, smallest, largest = chosen["by_sign"][(sign, off)]
            for peak in (smallest - crosstalk_peak, largest + crosstalk_peak):
                data.append(delay_of(receiver, sign, peak - trip[sign] - sign * off) + digital["data"][sign])
            for peak in (strobe_peaks[sign] - crosstalk_peak, strobe_peaks[sign] + crosstalk_peak):
                strobe.append(delay_of(receiver, sign, peak - trip[sign] - sign * off)
                              + digital["strobe"][sign])
        data_times += data
        strobe_times += strobe
        spreads.append((data, strobe))
    data_mean = (min(data_times) + max(data_times)) / 2
    strobe_mean = (min(strobe_times) + max(strobe_times)) / 2
    low = min(min(d) - data_mean - (max(s) - strobe_mean) for d, s in spreads)
    high = max(max(d) - data_mean - (min(s) - strobe_mean) for d, s in spreads)

    # Random jitter with the noise on each receiver's slope at its trip
    slopes = [eye.crossing_slope(pulses, sign, trip[sign] + eye.OFFSET_MV) for sign in (1, -1)]
    sigma = float(np.sqrt(eye.JITTER_PS ** 2 + 2 * (eye.NOISE_MV / min(slopes)) ** 2))
    sampler = found["sampler"]
    phases, rates = eye.bathtub(UI_PS, (low, high), sigma, sampler["instant_ps"], sampler["aperture_ps"], amplitude)
    width = eye.eye_width(phases, rates, UI_PS, amplitude)

    # The logic trains a die with the offsets of offset_mv, so its rates take the amplitude terms
    # without the offset bound
    _, die_rates = eye.bathtub(UI_PS, (low, high), sigma, sampler["instant_ps"], sampler["aperture_ps"],
                               die_amplitude)

    in_peak = float(np.mean([row["in_peak_t"] - row["edge"] for row in found["rows"]["a"]])) * 1e12
    table = list(found["deskew_table"] * 1e12)
    strobe_table = list(found["strobe_table"] * 1e12)
    model = {
        "corner": corner, "temp_c": float(temp_c), "vdd_v": float(found["vdd"]), "ui_ps": UI_PS,
        "settle_ns": float(found["settle_s"] * 1e9),
        "offset_mv": [offset] * params_file.RECEIVERS,
        "trim_step_mv": found["preamp"]["trim_step_mv"], "trim_sign": found["preamp"]["trim_sign"],
        "trip_mv": hysteresis, "trip_fall_mv": [falling for _, falling in trips], "hys_code": int(code),
        "deskew_ps": table, "strobe_delay_ps": strobe_table,
        "data_path_ps": data_mean - in_peak, "strobe_path_ps": strobe_mean - in_peak,
        "phase_ps": [float(p) for p in phases], "ber": [float(r) for r in die_rates],
        "strobe_latency_ps": float(np.mean([delay_of(receiver, s, strobe_peaks[s] - trip[s])
                                            for s in (1, -1)])),
        "serializer_latency_ps": serializer_latency, "tx_latency_ps": tx_latency,
        "transmit_ps": transmit,
        "pulse": pulse, "preamp_gain": gain, "receiver_delay": receiver,
        "digital_ps": {f"{path}_{'rise' if s > 0 else 'fall'}": digital[path][s]
                       for path in digital for s in (1, -1)},
        "input_peak_ps": in_peak, "sampler": sampler,
        "spread_ps": [low, high], "sigma_ps": sigma, "amplitude_ber": amplitude,
        "amplitude_ber_by_code": [eye.amplitude_ber(found_code) for found_code in by_code],
    }
    figures = {
        "eye_width_ui": width,
        "amplitude_ber_log10": float(np.log10(max(amplitude, 1e-300))),
        "die_eye_width_ui": eye.eye_width(phases, die_rates, UI_PS, die_amplitude),
        "die_amplitude_ber_log10": float(np.log10(max(die_amplitude, 1e-300))),
        "die_margin_miss_mv": die[code]["miss"], "die_margin_flip_mv": die[code]["flip"],
        "ring_share": ring,
        "hys_code": int(code),
        "margin_miss_mv": chosen["miss"], "margin_flip_mv": chosen["flip"],
        "margin_miss_sigma": chosen["miss"] / eye.NOISE_MV, "margin_flip_sigma": chosen["flip"] / eye.NOISE_MV,
        "pulse_rise_mv": float(np.max([r["in_peak_mv"] for r in found["rows"]["a"]])),
        "pulse_fall_mv": float(-np.min([r["in_peak_mv"] for r in found["rows"]["a"]])),
        "pulse_min_mv": float(np.min([abs(r["in_peak_mv"]) for r in found["rows"]["a"]])),
        "crosstalk_share": crosstalk_share, "crosstalk_network_share": network_share,
        "own_network_ratio": network_ratio,
        "bridge_ma": found["bridge"]["current_a"] * 1e3,
        "reversal_rise_ps": found["bridge"]["reversal_rise_s"] * 1e12,
        "reversal_fall_ps": found["bridge"]["reversal_fall_s"] * 1e12,
        "preamp_gain": gain, "preamp_dc_gain": found["preamp"]["dc_gain"],
        "preamp_bandwidth_ghz": found["preamp"]["bandwidth_hz"] * 1e-9,
        "trim_step_mv": found["preamp"]["trim_step_mv"], "settle_ns": model["settle_ns"],
        "data_path_ps": model["data_path_ps"], "strobe_path_ps": model["strobe_path_ps"],
        "spread_ps": high - low, "sigma_ps": sigma,
        "sampler_instant_ps": sampler["instant_ps"], "sampler_aperture_ps": sampler["aperture_ps"],
        "deskew_range_ps": table[-1], "deskew_step_ps": float(np.max(np.diff(table))),
        "strobe_range_ps": strobe_table[-1], "strobe_step_ps": float(np.max(np.diff(strobe_table))),
        "strobe_latency_ps": model["strobe_latency_ps"],
    }
    figures.update(transmit_figures)
    figures.update(code_figures(found, by_code))

    # A code that never flips has no missed-pulse margin to print
    return model, {key: value for key, value in figures.items() if np.isfinite(value)}


def code_figures(found, by_code):
    """Trips and margins of every hysteresis code, and how the front end ran."""
    figures = {}
    for index, ((rising, falling), found_code) in enumerate(zip(found["trips"], by_code)):
        figures[f"hys{index}_mv"] = rising
        figures[f"hys{index}_fall_mv"] = falling
        figures[f"hys{index}_miss_mv"] = found_code["miss"]
        figures[f"hys{index}_flip_mv"] = found_code["flip"]
        figures[f"hys{index}_usable"] = int(np.isfinite(found_code["miss"]))
        for sign, name in ((1, "rise"), (-1, "fall")):
            dynamic = [found["dynamic"][index][(sign, offset)] for offset in (eye.OFFSET_MV, -eye.OFFSET_MV)]
            if None not in dynamic:
                figures[f"hys{index}_dynamic_{name}_mv"] = max(dynamic)
            if found["dynamic"][index][(sign, 0.0)] is not None:
                figures[f"hys{index}_dynamic_{name}_no_offset_mv"] = found["dynamic"][index][(sign, 0.0)]
    figures["front_code"] = found["front_code"]
    figures["front_chains_followed"] = len(found["rows"])
    figures["usable_codes"] = sum(figures[f"hys{index}_usable"] for index in range(len(by_code)))
    return figures


def pulse_shapes(found):
    """Own pulses at the comparator input referred to the preamp input, and the neighbour's.

    The neighbour pulse is taken from the transistors, the larger of its two edge signs.
    """
    gain = found["preamp"]["gain"]
    responses = found["responses"]
    neighbour = max(found["crosstalk"][1], -found["crosstalk"][-1], key=lambda wave: np.max(np.abs(wave)))
    return {"step_ps": FFT_STEP * 1e12, "start_ps": float(found["grid"][0] * 1e12),
            "rise_mv": list(1e3 * responses[1]["out"] / gain), "fall_mv": list(1e3 * responses[-1]["out"] / gain),
            "neighbour_mv": list(1e3 * neighbour)}


def code_margins(pulses, found):
    """Margins of every hysteresis code with its dynamic trips, at the offset bound and with none.

    The code in use has the best worse-of-two margin at the bound. Where no code has a positive
    one, the eye at the bound is closed at every code, and the code in use is the best one of a
    die without offset, the die that the logic trains and the lane simulates. A condition that
    keeps the hysteresis register of another uses its code.
    """
    by_code = [eye.margins(pulses, h, dynamic=dynamic) for h, dynamic in zip(found["trips"], found["dynamic"])]
    die = [eye.margins(pulses, h, offset_mv=0.0, dynamic=dynamic)
           for h, dynamic in zip(found["trips"], found["dynamic"])]
    if found.get("register") is not None:
        return by_code, die, found["register"]
    bound = [min(found_code["miss"], found_code["flip"]) for found_code in by_code]
    if max(bound) > 0:
        return by_code, die, best_code(bound)
    return by_code, die, best_code([min(found_code["miss"], found_code["flip"]) for found_code in die])


def best_code(worse_margins):
    """Index of the largest of the worse-of-two margins; the lower code wins a tie."""
    if not worse_margins:
        raise ValueError("no hysteresis code to choose from")
    return int(max(range(len(worse_margins)), key=lambda k: (worse_margins[k], -k)))


def worse_case(cases):
    """Name of the case with the larger sampling-point shift from the cold parameters."""
    if not cases:
        raise ValueError("no hot case to choose from")
    return max(cases, key=lambda name: (abs(cases[name]), name))


# Training entry

LINK_FAILED = 3


class TrainingFailed(benchlib.BenchError):
    """The logic ran on the model but did not train or wake."""


def train(workdir, params_path, hot_path=None):
    codes_path = Path(workdir) / "codes.json"
    codes_path.unlink(missing_ok=True)
    if not (ROOT / "model" / "train.py").is_file():
        raise benchlib.BenchError("the training entry model/train.py is not in the tree, so no codes "
                                  "can be trained on the model")
    command = [sys.executable, "-m", "model.train", str(params_path), "--out", str(codes_path)]
    if hot_path:
        command += ["--hot", str(hot_path)]
    log("training: " + " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode == LINK_FAILED:
        raise TrainingFailed("the logic did not train or wake on this corner's model")
    if result.returncode != 0:
        raise benchlib.BenchError(f"training failed with exit code {result.returncode}")
    try:
        return json.loads(codes_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise benchlib.BenchError(f"training wrote no readable {codes_path}: {error}") from None


# Bench

def model_stage(workdir, paths, corner, hot_cases=True):
    """Characterise the blocks and write the parameter files; returns what the training stage needs.

    With hot_cases false (the lane) the cold corners skip their 105 C conditions, which only the
    wake rows use.
    """
    workdir = Path(workdir)
    settings = corner_settings(corner)
    if not hot_cases:
        settings["hot_cases"] = []
        workers = PARALLEL_RUNS_LANE
    else:
        workers = PARALLEL_RUNS_HOT if settings["hot_cases"] else PARALLEL_RUNS
    runner = Runner(workdir, workers)
    conditions = [("cold" if settings["hot_cases"] else "corner", settings["temp"], None)]
    conditions += [(name, HOT_C, vdd) for name, vdd in settings["hot_cases"]]

    # Channels and characterisation decks of every condition
    gathers = {}
    for label, temp_c, vdd in conditions:
        log(f"{label}: channel at {temp_c:g} C, rc_scale {settings['rc_scale']:g}, gap {settings['gap_um']:g} um")
        channel_sp, extraction, channel_figures = make_channel(workdir / f"channel_{label}", settings["rc_scale"],
                                                               settings["gap_um"], temp_c)
        condition_paths = dict(paths, channel=str(channel_sp))
        if label != conditions[0][0]:
            condition_paths["header"] = corner_header(paths, workdir, label, temp_c, vdd)
        gathers[label] = (characterise(runner, condition_paths, vdd or settings["vdd"], label), condition_paths,
                          extraction, temp_c, channel_figures)

    # Build each condition's model, dropping the queued runs if one fails
    models, figures, unmeasured = {}, {}, {}
    try:
        for label, (gather, condition_paths, extraction, temp_c, channel_figures) in gathers.items():
            found = gather()
            # A code whose hysteresis falls short of the ring and crosstalk with no offset cannot
            # hold a level, so its dynamic trips keep their first bracket. A hot condition keeps the
            # register trained cold, so only that code is replayed there.
            pulses = eye.Pulses(pulse_shapes(found), UI_PS)
            if label == conditions[0][0]:
                codes = list(range(4))
                refine = [code for code, trips in enumerate(found["trips"])
                          if eye.margins(pulses, trips, offset_mv=0.0)["flip"] > 0]
            else:
                found["register"] = figures[conditions[0][0]]["hys_code"]
                codes = refine = [found["register"]]
            log(f"{label}: dynamic trips at codes {codes}, refined at codes {refine}")
            found["dynamic"] = dynamic_trips(runner, condition_paths, found, refine, codes)
            _, _, code = code_margins(pulses, found)
            if code != found["front_code"] or "a" not in found["rows"]:
                log(f"{label}: front end again at hysteresis code {code}, the code in use")
                job = submit_front(runner, condition_paths, found["vdd"], label, code)
                read_front(found, job.result(), code)
            front, unmeasured[label] = front_figures(found)
            log(f"{label}: building the model")
            models[label], figures[label] = build(found, extraction, settings["corner"], temp_c)
            figures[label].update(front)
            figures[label]["channel_k_neighbour_pct"] = channel_figures["k_neighbour_pct"]
            figures[label]["channel_drc_items"] = channel_figures["drc_items"]
    finally:
        runner.pool.shutdown(cancel_futures=True)
    main = conditions[0][0]
    result = dict(figures[main])
    result["models"] = models
    result["channel"] = gathers[main][1]["channel"]
    result["unmeasured"] = unmeasured[main]

    # Every run made here so far, collapsed ones included
    result["cpu_s_characterisation"] = float(runner.spent())
    if models[main] is None:
        return workdir, result, None, None, settings
    params_path = params_file.write(models[main], workdir / "params.json")

    # Pick the hot case whose sampling point moves most at mid codes
    hot_path = None
    if settings["hot_cases"] and None not in models.values():
        shifts = {label: phase_ps(models[label], DESKEW_CODE_GUESS, STROBE_CODE_GUESS)
                  - phase_ps(models[main], DESKEW_CODE_GUESS, STROBE_CODE_GUESS)
                  for label, _ in settings["hot_cases"]}
        hot = worse_case(shifts)
        log(f"hot cases: shift at mid codes {', '.join(f'{k} {v:+.1f} ps' for k, v in shifts.items())}; using {hot}")
        hot_path = params_file.write(models[hot], workdir / "params_hot.json")
        for label, _ in settings["hot_cases"]:
            result[f"{label}_eye_width_ui"] = figures[label]["eye_width_ui"]
            result[f"{label}_hys_code"] = figures[label]["hys_code"]
    return workdir, result, params_path, hot_path, settings


def train_stage(workdir, result, params_path, hot_path, settings):
    """Train the logic on the model and add its codes and figures to the result."""
    models = result["models"]
    main = "cold" if settings["hot_cases"] else "corner"
    if params_path is None:
        raise TrainingFailed("no model was built at the code in use, so the logic has nothing to train on")
    try:
        codes = train(workdir, params_path, hot_path)
    except TrainingFailed:
        if not hot_path:
            raise

        # Train again without the hot wake, so the cold figures stand and the hot rate shows the failure
        log("the logic did not train and wake hot; training again without the hot wake")
        codes = train(workdir, params_path)
        hot_path = None
        result["hot_wake_failed"] = 1
        result["hot_ber_log10"] = hot_log10(models, settings, codes)
    result["codes"] = codes
    for key in ("wake_clocks", "training_us"):
        if not isinstance(codes.get(key), (int, float)):
            raise benchlib.BenchError(f"training reported no {key}")
        result[key] = float(codes[key])
    if hot_path:
        for key in ("wake_clocks_hot", "sampling_shift_ui"):
            if not isinstance(codes.get(key), (int, float)):
                raise benchlib.BenchError(f"training with hot parameters reported no {key}")
            result[key] = float(codes[key])
        deskew, strobe = codes["deskew"][0], codes["strobe_delay"]
        result["model_shift_ui"] = max(abs(phase_ps(models[label], deskew, strobe) - phase_ps(models[main], deskew,
                                                                                               strobe))
                                       for label, _ in settings["hot_cases"]) / UI_PS
        result["hot_ber_log10"] = hot_log10(models, settings, codes)
    return result


def hot_log10(models, settings, codes):
    """log10 of the worst hot case's rate at the codes trained cold."""
    return max(float(np.log10(max(hot_rate(models[label], codes), 1e-300))) for label, _ in settings["hot_cases"])


def hot_rate(model, codes):
    """Worst error rate of the data bits on a hot model at the codes and hysteresis register trained cold.

    The amplitude terms are the hot model's at the cold register and the offset bound. The
    timing spread is the hot model's own, fitted at its own code.
    """
    sampler = model["sampler"]
    amplitude = model["amplitude_ber_by_code"][codes["hys"]]
    phases, rates = eye.bathtub(model["ui_ps"], model["spread_ps"], model["sigma_ps"], sampler["instant_ps"],
                                sampler["aperture_ps"], amplitude)
    bathtub = {"ui_ps": model["ui_ps"], "phase_ps": list(phases), "ber": list(rates)}
    return max(bitlevel.error_rate(bathtub, phase_ps(model, deskew, codes["strobe_delay"]))
               for deskew in codes["deskew"])


def corner_settings(corner):
    """Corner values from the signoff environment; hot cases at the cold corners."""
    settings = {"corner": corner, "vdd": benchlib.number("SIGNOFF_VDD"), "temp": benchlib.number("SIGNOFF_TEMP"),
                "rc_scale": benchlib.number("SIGNOFF_RC_SCALE"), "gap_um": benchlib.number("SIGNOFF_GAP_UM")}
    settings["hot_cases"] = []
    if corner in ("ss_cold", "ff_cold"):
        settings["hot_cases"].append(("hot", None))
    if corner == "ff_cold":
        settings["hot_cases"].append(("hot_low_vdd", HOT_LOW_VDD))
    return settings
