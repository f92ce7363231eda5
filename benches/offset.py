#!/usr/bin/env python3
"""Receiver offset trim bench"""

import argparse
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import benchlib as bl  # noqa: E402
import codes as pins  # noqa: E402
import offsetmeas as om  # noqa: E402
from channel.__main__ import generate  # noqa: E402

TAG = "offset"

# ngspice runs at a time, two unless OFFSET_WORKERS asks for another count from one to eight
WORKERS = 2
MAX_WORKERS = 8

# Mismatch: a threshold offset of 10 mV sigma on every transistor instance of the three cells,
# drawn from seeds fixed here so that every run and corner sees the same dies
SEEDS = 50
SEED_BASE = 20240
SIGMA_V = 0.010

HYS_CODE = 3
FRONT = "wire_scale*front_wire_scale"
WIRE = "wire_scale"
Q_LOAD_F = 1e-15

# The trim of each seed is split in three measurements, because ngspice's dc sweep cannot cross
# the comparator's flip reliably and a timed search of every seed in trap transient with a 5 ps
# step costs about an hour a corner. The comparator's inputs are gates, so its state does not
# load the preamp, and for a static comparator the split gives the codes of the timed search.
# First, a source in series between the preamp outputs and the comparator inputs (half on each
# side, so the common mode is kept) is ramped slowly through each fold of q in a transient, which
# gives the rising and falling thresholds against the input common mode. The reading is q, which
# the logic samples, not the latch inside the comparator. Second, with the source large enough to
# hold the comparator, a dc sweep over all 128 codes gives the preamp output at each code. Third,
# a dc sweep of the coil emf at the kept code gives the input trips, whose mean is the residual.
# In a dc sweep a control voltage steps through a program of points, and tables turn it into the
# code, the series source and the emf, so each point follows on from the one before.

# Series source that holds the comparator over the code sweep, and over the input sweep
PIN = 0.6
PIN_INPUT = 0.45

# Each pin ramps over most of a code and the code is swept in half codes. A whole-code step of
# the pins stops Newton at some codes.
PIN_RAMP = 0.45
CODE_STEP = 0.5

# Ramps of the series source in V/s. A reading lags the static fold by about 0.5 mV at the
# fine rate and by several mV at the coarse one. The nominal receiver's lags are measured at
# code 64 against a second, slower ramp and taken off every reading.
FINE_RATE = 2.5e6
SLOW_RATE = 1.25e6
COARSE_RATE = 100e6
FAST_RATE = 2e9
MEDIUM_RATE = 100e6
APPROACH = 20e-3

# Windows of the ramps: the nominal's first search, its lag measurement, each seed's coarse
# folds around the nominal's (preamp and comparator offsets together), and the fine folds
NOMINAL_COARSE_SPAN = 0.25
LAG_WINDOW = 6e-3
LAG_GUESS = 3e-3
COARSE_SPAN = 0.12
FOLD_WINDOW = 3e-3
NOMINAL_FOLD_WINDOW = 8e-3

# Times of the transient program: supplies up and settled (the trim DAC's bias settles with a
# time constant of about 0.6 ns after the supply ramp), each code move, the settle after a move
# and after each fast part of a fold
START = 4e-9
SUPPLY_RAMP = 300e-12
MOVE = 0.2e-9
MOVE_SETTLE = 2.5e-9
FOLD_SETTLE = 0.3e-9
END_GRID = 10e-12

# The preamp output at the start of a slow ramp must match the dc sweep at that code, within 0.5 mV
# or 0.5% of the output, whichever is larger (0.8 mV at 160 mV, about 0.2 mV at the input at ff_cold)
SETTLE_TOLERANCE = 0.5e-3
SETTLE_SHARE = 0.005

# Coil emf steps: the nominal curve over its whole span, and each seed's windows around its trips
INPUT_FINE = 0.2e-3
INPUT_COARSE = 5e-3
INPUT_WINDOW = 3e-3
INPUT_TAIL = 20e-3
CURVE_SPAN = 0.15
CURVE_FINE_SPAN = 0.06
CURVE_COARSE = 1e-3

# A search whose trips, kept code or folds move from the estimates is run again, at most this often
ROUNDS = 20

# Timed code steps of the nominal receiver. The logic changes the code every four clocks, but
# the decode register moves the pins one clock later and the synchronizer samples the
# comparator one clock after that, so the comparator has 2 ns to settle at each code. A glitch
# that flips the comparator is held, so it shows at the end of any dwell.
DWELL = 2e-9
T_FIRST = 1e-9
READ_GUARD = 100e-12

# Trap with the step capped at 5 ps crosses a comparator flip under slow drive. With a cap of
# 10 ps or 7 ps the time step collapses at about half of the flips, and gear at 20 ps collapses
# there too. The step can still collapse at one flip and not at the next, so a run that
# collapses is run again with a shorter cap, which moves every time point.
METHOD = "trap"
TMAX_TRIES = ("5p", "4p", "3p")

# Register skew of the top pins against the others: clock skew across one decode bank plus the
# spread of its flops' clock-to-q
SKEW = 50e-12

END_MARK = "offset sweep complete"
COLUMNS = ("v(outp)", "v(outn)", "v(q)")
TRAN_COLUMNS = ("v(q)", "v(outp)", "v(outn)")



def log(message):
    bl.log(TAG, message)


# Deck pieces

def reference(name, node, supply):
    """20 uA bias reference through 100 kOhm as the lane's, ramped with the supply in a transient."""
    return (f"Iref_{name} {supply} {node} dc 20u pwl(0 0 {SUPPLY_RAMP:.3e} 20u)\n"
            f"Rref_{name} {supply} {node} 100k\n")


def table(name, node, control, values):
    """Voltage source on node that follows a table of control, one corner a line."""
    rows = "".join(f"+ ({x:g}, {y:.7g})\n" for x, y in values)
    return f"{name} {node} 0 TABLE {{{control}}} =\n{rows}"


def decoded_pins(vdd):
    """Trim pins decoded from the code on node vcode, as the register does it."""
    text = ""
    for pin, corners in om.code_tables(pins.trim_pins, PIN_RAMP).items():
        text += table(f"E{pin}", pin, "v(vcode)", [(code, level * vdd) for code, level in corners])
    return text


def receiver(r_coil, pin_nodes, series, supply="vdd_rx", emf=0.0):
    """Preamp, trim DAC and comparator behind the coil.

    With series set, the coil emf follows node vinx and a source between the preamp and the
    comparator follows node vdx. Otherwise the emf is a source at 0 V and the comparator sits
    on the preamp outputs. The supply and references hold their dc values in a dc analysis and
    ramp up from zero in a transient.
    """
    hys = bl.tied([(HYS_CODE >> 1) & 1, HYS_CODE & 1], supply)
    text = (
        f"Vrx {supply} 0 dc {{vdd}} pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})\n"
        + reference("pa", "iref_pa", supply)
        + reference("dac", "iref_dac", supply)
        + reference("hy", "iref_hy", supply)
        + f"Rcoil inp coil {r_coil:.4f}\n"
        + f"Xpa inp inn {supply} iref_pa itrimp itrimn outp outn {supply} 0 rx_preamp\n"
        + f"Xdac {pin_nodes} {supply} iref_dac itrimp itrimn {supply} 0 rx_trimdac\n"
    )
    if series:
        text += ("Eemf coil inn vinx 0 1\n"
                 "Esp cinp outp vdx 0 0.5\nEsn cinn outn vdx 0 -0.5\n"
                 f"Xhy cinp cinn {supply} iref_hy {hys} q qb {supply} 0 rx_hyst\n")
    else:
        text += (f"Vemf coil inn dc {emf:.6e}\n"
                 f"Xhy outp outn {supply} iref_hy {hys} q qb {supply} 0 rx_hyst\n")
    for node in ("inp", "inn", "itrimp", "itrimn", "outp", "outn", "q", "qb"):
        text += bl.wire(node, FRONT)
    for node in ("iref_pa", "iref_dac", "iref_hy"):
        text += bl.wire(node, WIRE)

    # Load q and qb with the data path input
    text += f"Cload_q q 0 {Q_LOAD_F:.3e}\nCload_qb qb 0 {Q_LOAD_F:.3e}\n"
    return text


def header(title, netlist, paths):
    return f"* {title}\n.include {paths['header']}\n.include {netlist}\n"


def dc_deck(title, netlist, paths, r_coil, vdd, program, out_file):
    """One dc sweep through a program of codes, series source and coil emf."""
    d = header(title, netlist, paths)
    d += "Vx x 0 dc 0\n"
    d += table("Ecode", "vcode", "v(x)", enumerate(program.points["code"]))
    d += table("Evd", "vdx", "v(x)", enumerate(program.points["vd"]))
    d += table("Evin", "vinx", "v(x)", enumerate(program.points["emf"]))
    d += decoded_pins(vdd)
    d += "".join(bl.wire(pin, WIRE) for pin in om.PINS)
    d += receiver(r_coil, " ".join(om.PINS), series=True)
    d += ".options itl2=1000\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    d += f"dc Vx 0 {len(program) - 1} 1\nwrdata {out_file} {' '.join(COLUMNS)}\n"
    return d + f'echo "{END_MARK}"\n.endc\n.end\n'


def tran_deck(title, netlist, paths, r_coil, vdd, ramps, out_file, tmax):
    """Transient through a program of codes and series source, every pin moving at once at a code move."""
    times = ramps.points["time"]
    d = header(title, netlist, paths)
    d += f"Vvd vdx 0 pwl({' '.join(f'{t:.6e} {v:.6f}' for t, v in zip(times, ramps.points['vd']))})\n"
    d += "Vvin vinx 0 dc 0\n"
    levels = [pins.trim_pins(round(code)) for code in ramps.points["code"]]
    for index, pin in enumerate(om.PINS):
        corners = [(t, level[index]) for t, level in zip(times, levels)]
        d += f"V{pin} {pin} 0 pwl({' '.join(f'{t:.6e} {level * vdd:.4f}' for t, level in corners)})\n"
    d += "".join(bl.wire(pin, WIRE) for pin in om.PINS)
    d += receiver(r_coil, " ".join(om.PINS), series=True)
    d += bl.transient(ramps.last("time"), tmax, list(TRAN_COLUMNS), out_file, "offset ramps", method=METHOD)
    return d


def step_deck(paths, r_coil, sequence, skew, emf, vdd, out_file, tmax):
    """Nominal receiver stepped through sequence with register edges, the top pins skewed."""
    d = header(f"Gurd offset timed code steps, skew {skew * 1e12:+.0f} ps", paths["netlist"], paths)
    d += bl.drivers()
    d += bl.supply("bench", "vdd_bench", None)
    waves = om.pin_waves(sequence, pins.trim_pins, T_FIRST, DWELL, skew, bl.EDGE)
    for pin in om.PINS:
        d += f"V{pin} {pin}_src 0 pwl({om.pwl_points(waves[pin], vdd, bl.EDGE)})\n"
        d += f"Xdrv_{pin} {pin}_src {pin} vdd_bench 0 drv\n"
        d += bl.wire(pin, WIRE)
    d += receiver(r_coil, " ".join(om.PINS), series=False, emf=emf)
    t_end = T_FIRST + (len(sequence) - 1) * DWELL
    d += bl.transient(t_end, tmax, ["v(q)", "v(outp)", "v(outn)"], out_file, "offset steps", method=METHOD)
    return d, t_end


# Runs

class Result:
    """Columns of one run: the transient by fold, the dc sweep by segment."""

    def __init__(self, vdd, program, ramps, dc, tran):
        self.vdd, self.program, self.ramps = vdd, program, ramps
        if dc is not None:
            self.vp = dc["v(outp)"] - dc["v(outn)"]
            self.cm = 0.5 * (dc["v(outp)"] + dc["v(outn)"])
            self.emf = program.array("emf")
        if tran is not None:
            self.time, wave = tran
            self.q = wave["v(q)"]
            self.tran_vp = wave["v(outp)"] - wave["v(outn)"]
            self.tran_cm = 0.5 * (wave["v(outp)"] + wave["v(outn)"])

    def fold(self, name):
        return om.ramp_fold(self.time, self.q, self.vdd / 2, self.tran_vp, self.tran_cm, self.ramps, name)

    def codes(self, name):
        """Preamp output and common mode at every whole code of a code sweep."""
        part = self.program.segments[name]
        codes = self.program.array("code")[part]
        step = round(1 / CODE_STEP)
        if len(codes) != (om.CODES - 1) * step + 1 or codes[0] != 0 or codes[-1] != om.CODES - 1:
            raise om.MeasureError(f"segment {name} does not sweep the codes 0 to {om.CODES - 1}")
        return self.vp[part][::step], self.cm[part][::step]

    def curve(self, name):
        part = self.program.segments[name]
        return self.emf[part], self.vp[part], self.cm[part]


def run_deck(text, name, workdir):
    """Run one deck in batch mode and return its CPU seconds, once its log is checked."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    logfile = workdir / f"{name}.log"
    with open(logfile, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime

    # Check the exit code and the log
    where = f"ngspice run {name} (see {logfile})"
    code = os.waitstatus_to_exitcode(status)
    log_text = logfile.read_text(errors="replace")
    if code != 0 and bl.COLLAPSE in log_text.lower():
        error = bl.StepCollapse(f"{where}: the time step collapsed (timestep too small)")
        error.cpu = cpu
        raise error
    if code != 0:
        raise bl.BenchError(f"{where}: exit code {code}\n" + "\n".join(log_text.splitlines()[-15:]))
    bl.check_log(log_text, where)
    log(f"{name}: {cpu:.1f} CPU s")
    return cpu, where, log_text


def run_transient(deck_of, name, workdir):
    """Run a transient deck, again with a shorter step cap each time the time step collapses at a flip."""
    cpu = 0.0
    for index, tmax in enumerate(TMAX_TRIES):
        try:
            more, where, _ = run_deck(deck_of(tmax), name, workdir)
            return cpu + more, where
        except bl.StepCollapse as error:
            cpu += error.cpu
            log(f"{name}: {error.cpu:.1f} CPU s lost with the step capped at {tmax}")
            if index == len(TMAX_TRIES) - 1:
                raise
            log(f"{error}, so again with the step capped at {TMAX_TRIES[index + 1]}")


def run(label, title, netlist, paths, r_coil, vdd, workdir, program=None, ramps=None):
    """Run the transient through ramps and the dc sweep through program, and return their columns.

    A run counts only if ngspice exits cleanly, its log shows no abort or error, the transient
    reaches its end and the dc sweep reaches the deck's end with every point.
    """
    dc = tran = None
    cpu = 0.0
    if ramps is not None:
        # End the program on a 10 ps grid, which the deck's end time prints exactly
        ramps.hold(END_GRID * math.ceil(ramps.last("time") / END_GRID - 1e-6) - ramps.last("time") + END_GRID)
        name = f"{label}_tran"
        wave = workdir / f"{name}.txt"
        wave.unlink(missing_ok=True)
        more, where = run_transient(lambda tmax: tran_deck(title, netlist, paths, r_coil, vdd, ramps, wave.name,
                                                            tmax), name, workdir)
        cpu += more
        bl.check_wave(wave, ramps.last("time"), where)
        try:
            tran = bl.read_waveforms(wave, list(TRAN_COLUMNS))
        except bl.WaveformError as error:
            raise bl.BenchError(f"{where}: {error}") from None
    if program is not None:
        name = f"{label}_dc"
        out_file = workdir / f"{name}.txt"
        out_file.unlink(missing_ok=True)
        more, where, log_text = run_deck(dc_deck(title, netlist, paths, r_coil, vdd, program, out_file.name),
                                         name, workdir)
        cpu += more
        if END_MARK not in log_text:
            raise bl.BenchError(f"{where}: the run stopped before the end of its control block")
        try:
            dc = om.read_sweep(out_file, COLUMNS, np.arange(len(program), dtype=float))
        except om.MeasureError as error:
            raise bl.BenchError(f"{where}: {error}") from None
    return Result(vdd, program, ramps, dc, tran), cpu


def code_sweep():
    """Every code from 0 to 127 with the comparator held high."""
    program = om.Program(0, PIN)
    program.go("code", om.CODES - 1, CODE_STEP, name="codes")
    return program


def check_settled(result, name, vp, code):
    """Raise unless the preamp had settled to its dc output when a slow ramp began."""
    slow = result.ramps.folds[name][1]
    value = float(np.interp(slow, result.time, result.tran_vp))
    if abs(value - vp[code]) > max(SETTLE_TOLERANCE, SETTLE_SHARE * abs(vp[code])):
        raise bl.BenchError(f"fold {name}: the preamp output is {value * 1e3:.3f} mV at code {code}, "
                            f"{vp[code] * 1e3:.3f} mV in the dc sweep")


def calibrate(paths, r_coil, workdir, vdd):
    """Nominal receiver: code sweep, coarse folds and the lags of the ramps at code 64."""
    netlist = paths["netlist"]
    ramps = om.Ramps(om.MID_CODE, -PIN, START)
    for key in ("rise", "fall"):
        ramps.fold(f"{key}_coarse", 0.0, NOMINAL_COARSE_SPAN, key == "rise", COARSE_RATE, FAST_RATE, PIN,
                   FOLD_SETTLE, APPROACH, MEDIUM_RATE)
    result, cpu = run("nominal_coarse", "Gurd offset nominal coarse folds and codes", netlist, paths, r_coil,
                      vdd, workdir, code_sweep(), ramps)
    vp, cm = result.codes("codes")
    coarse = {key: result.fold(f"{key}_coarse") for key in ("rise", "fall")}

    # Ramp through each fold at the fine and the slow rate, the window moved until both hold it
    estimates = {key: coarse[key][0] - sign * LAG_GUESS for key, sign in (("rise", 1), ("fall", -1))}
    windows = {key: LAG_WINDOW for key in estimates}
    bounds = {key: [-math.inf, math.inf] for key in estimates}
    for attempt in range(1, ROUNDS + 1):
        ramps = om.Ramps(om.MID_CODE, -PIN, START)
        for rate, label in ((FINE_RATE, "fine"), (SLOW_RATE, "slow")):
            for key in ("rise", "fall"):
                ramps.fold(f"{key}_{label}", estimates[key] - vp[om.MID_CODE], windows[key], key == "rise", rate,
                           FAST_RATE, PIN, FOLD_SETTLE, APPROACH, MEDIUM_RATE)
        result, more = run(f"nominal_lag{attempt}", "Gurd offset nominal ramp lags", netlist, paths, r_coil, vdd,
                           workdir, None, ramps)
        cpu += more
        readings = {(key, label): result.fold(f"{key}_{label}") for key in estimates for label in ("fine", "slow")}
        missed = [(key, label) for (key, label), reading in readings.items() if reading[2]]
        if not missed:
            break
        for key, label in missed:
            reading, _, position = readings[(key, label)]
            estimates[key], windows[key] = next_window(estimates[key], windows[key], reading, position,
                                                       key == "rise", 0.0, bounds[key])
        log(f"nominal lag round {attempt}: {', '.join(f'{key} fold at the {label} rate' for key, label in missed)} "
            f"outside the window, so again")
    else:
        raise bl.BenchError(f"the nominal folds at code {om.MID_CODE} stayed outside the lag windows")
    lags, static = {}, {}
    for key in ("rise", "fall"):
        fine, common, _ = readings[(key, "fine")]
        slow = readings[(key, "slow")][0]
        check_settled(result, f"{key}_fine", vp, om.MID_CODE)
        lags[key] = om.lag_at(FINE_RATE, SLOW_RATE, fine, slow)
        static[key] = (common, fine - lags[key])
    coarse_lags = {key: coarse[key][0] - static[key][1] for key in coarse}
    log(f"nominal folds at code {om.MID_CODE}: {1e3 * static['rise'][1]:+.2f} and "
        f"{1e3 * static['fall'][1]:+.2f} mV, "
        f"lags {1e3 * lags['rise']:+.3f} and {1e3 * lags['fall']:+.3f} mV at {FINE_RATE * 1e-6:g} mV/ns, "
        f"{1e3 * coarse_lags['rise']:+.2f} and {1e3 * coarse_lags['fall']:+.2f} mV at "
        f"{COARSE_RATE * 1e-6:g} mV/ns, "
        f"{cpu:.1f} CPU s")
    return {"lags": lags, "coarse_lags": coarse_lags, "static": static, "vp": vp, "cm": cm,
            "coarse_source": {key: coarse[key][0] - vp[om.MID_CODE] for key in coarse}, "cpu": cpu}


def first_run(label, netlist, paths, r_coil, workdir, vdd, calibration):
    """Coarse folds at code 64 around the nominal's, then the code sweep."""
    ramps = om.Ramps(om.MID_CODE, -PIN, START)
    for key, rising in (("rise", True), ("fall", False)):
        ramps.fold(f"{key}_coarse", calibration["coarse_source"][key], COARSE_SPAN, rising, COARSE_RATE,
                   FAST_RATE, PIN, FOLD_SETTLE, APPROACH, MEDIUM_RATE)
    result, cpu = run(f"{label}_coarse", f"Gurd offset coarse folds and codes, {label}", netlist, paths, r_coil,
                      vdd, workdir, code_sweep(), ramps)
    vp, cm = result.codes("codes")
    coarse = {}
    for key in ("rise", "fall"):
        reading, common, _ = result.fold(f"{key}_coarse")
        coarse[key] = (common, reading - calibration["coarse_lags"][key])
    return vp, cm, coarse, cpu


def fold_codes(found):
    """Folds that a search result needs: each trip's own fold, and both folds at the kept code."""
    rising, falling, kept = found[:3]
    folds = [("rise", kept), ("fall", kept)]
    if rising is not None:
        folds.append(("rise", rising))
    if falling is not None:
        folds.append(("fall", falling))
    return sorted(set(folds), key=lambda fold: (fold[1], fold[0]))


def fold_name(fold):
    return f"{fold[0]}_{fold[1]}"


def fold_ramps(folds, vp, windows):
    """Transient program through the folds, each (key, code, threshold estimate)."""
    first_key, first_code, _ = folds[0]
    ramps = om.Ramps(first_code, -PIN if first_key == "rise" else PIN, START)
    for key, code, estimate in folds:
        rising = key == "rise"
        if code != ramps.last("code"):
            ramps.move(code, MOVE, MOVE_SETTLE)
        held = -PIN if rising else PIN
        if ramps.last("vd") != held:
            ramps.ramp(held, FAST_RATE)
            ramps.hold(FOLD_SETTLE)
        window = windows[(key, code)]
        ramps.fold(fold_name((key, code)), estimate - vp[code], window, rising, ramp_rate(window), FAST_RATE, PIN,
                   FOLD_SETTLE, APPROACH, MEDIUM_RATE)
    return ramps


def input_window(program, name, centre, window):
    """Sweep the emf from zero past one input trip, finely around its estimate.

    The segment starts where the fine steps do, so it runs one way even when the window holds
    zero.
    """
    program.go("emf", 0.0, INPUT_COARSE)
    sign = 1 if centre >= 0 else -1
    program.go("emf", centre - sign * window, INPUT_COARSE)
    first = len(program) - 1
    program.go("emf", centre + sign * window, INPUT_FINE)
    program.go("emf", centre + sign * (window + INPUT_TAIL), INPUT_COARSE)
    program.add_segment(name, first)


def input_program(kept, centres):
    """Coil emf at the kept code with the comparator held low: the whole curve, or a window at each trip."""
    program = om.Program(kept, -PIN_INPUT)
    if centres is None:
        program.go("emf", -CURVE_SPAN, INPUT_COARSE)
        first = len(program) - 1
        program.go("emf", -CURVE_FINE_SPAN, CURVE_COARSE)
        program.go("emf", CURVE_FINE_SPAN, INPUT_FINE)
        program.go("emf", CURVE_SPAN, CURVE_COARSE)
        program.add_segment("curve", first)
    else:
        for key in ("fall", "rise"):
            input_window(program, f"input_{key}", centres[key], INPUT_WINDOW)
    return program


def ramp_rate(window):
    """Rate of the slow ramp through a window: the fine rate, or faster for a wider window so that the
    ramp takes no longer."""
    return FINE_RATE * max(1.0, window / FOLD_WINDOW)


def next_window(estimate, window, reading, position, rising, lag, bounds):
    """Estimate and window for the next ramp through a fold, from a reading that is not final.

    reading is the raw reading, lag the nominal's lag at the rate of its ramp, and bounds the
    range the fold is known to lie in, narrowed here. A flip inside a ramp faster than the fine
    rate gives a new estimate, within about its own lag. A flip before the ramp happened on the
    approach, so the fold lies before the ramp's start and the reading. A flip after the ramp
    lies beyond the ramp's end. A fold that moves with the ramps, so that the bounds cross, is
    not a static threshold and cannot be measured this way.
    """
    sign = 1 if rising else -1
    low, high = bounds
    if position == 0:
        estimate, window = reading - lag, max(FOLD_WINDOW, abs(lag))
    elif position < 0:
        start = estimate - sign * window
        edge = min(start, reading) if rising else max(start, reading)
        low, high = (low, min(high, edge)) if rising else (max(low, edge), high)
    else:
        end = estimate + sign * window - lag
        low, high = (max(low, end), high) if rising else (low, min(high, end))
    if low > high + FOLD_WINDOW:
        raise om.MeasureError(f"the {'rising' if rising else 'falling'} fold moves with the ramps: it lies "
                              f"above {1e3 * low:+.2f} and below {1e3 * high:+.2f} mV")
    bounds[:] = [low, high]
    if position == 0:
        return estimate, window
    if math.isfinite(low) and math.isfinite(high):
        return 0.5 * (low + high), max(0.5 * (high - low) + FOLD_WINDOW, FOLD_WINDOW)

    # Reach a fold window past the known edge, because a fold on the edge flips in the settle
    # before a slow ramp or in the fast exit after it, and would miss again
    if position < 0:
        span = max(3 * window, APPROACH)
        return reading - sign * (span - FOLD_WINDOW), span
    span = max(abs(reading - (estimate + sign * window)) / 2, FOLD_WINDOW)
    return estimate + sign * (window + span - FOLD_WINDOW), span


def trim_one(label, netlist, paths, r_coil, workdir, vdd, calibration, nominal=None):
    """Trim search and residual of one receiver. Without nominal it is the nominal receiver itself."""
    lags = calibration["lags"]
    if nominal is None:
        vp, cm, cpu = calibration["vp"], calibration["cm"], 0.0
        coarse = calibration["static"]
        slopes = {"rise": 0.0, "fall": 0.0}
        invert = code_slope(vp) < 0
        window = NOMINAL_FOLD_WINDOW
    else:
        vp, cm, coarse, cpu = first_run(label, netlist, paths, r_coil, workdir, vdd, calibration)
        slopes = nominal["slopes"]
        invert = nominal["invert"]
        window = FOLD_WINDOW

    # Estimate the thresholds from the coarse folds and the nominal's slope against common mode
    lines = {key: om.Threshold([coarse[key]], slopes[key]) for key in ("rise", "fall")}
    planned = om.trim_search(vp, lines["rise"](cm), lines["fall"](cm), invert)
    measured, estimates, windows, bounds, inputs, centres = {}, {}, {}, {}, {}, {}

    for round_index in range(1, ROUNDS + 1):
        needed = fold_codes(planned)
        for fold in needed:
            estimates.setdefault(fold, float(lines[fold[0]](cm[fold[1]])))
            windows.setdefault(fold, window)
        pending = [fold for fold in needed if fold not in measured]
        kept = planned[2]
        if nominal is not None and kept not in centres:
            centres[kept] = input_centres(nominal, vp[kept], lines, cm[kept])
        ramps = fold_ramps([(key, code, estimates[(key, code)]) for key, code in pending], vp, windows) \
            if pending else None
        program = input_program(kept, centres.get(kept)) if kept not in inputs else None
        result, more = run(f"{label}_fine{round_index}", f"Gurd offset fine folds and input, {label}", netlist,
                           paths, r_coil, vdd, workdir, program, ramps)
        cpu += more
        if program is not None:
            inputs[kept] = {key: result.curve("curve" if nominal is None else f"input_{key}")
                            for key in ("rise", "fall")}

        # Keep each fold read inside a slow ramp at the fine rate, and move the window of any other
        again = []
        for key, code in pending:
            fold = (key, code)
            reading, common, position = result.fold(fold_name(fold))
            rate = ramp_rate(windows[fold])
            lag = lags[key] * (rate / FINE_RATE) ** (2 / 3)
            if position == 0 and rate <= FINE_RATE:
                check_settled(result, fold_name(fold), vp, code)
                measured[fold] = (common, reading - lag)
                continue
            estimates[fold], windows[fold] = next_window(estimates[fold], windows[fold], reading, position,
                                                         key == "rise", lag, bounds.setdefault(fold, [-math.inf, math.inf]))
            where = {-1: "before its window", 0: "inside a fast window", 1: "after its window"}[position]
            again.append(f"{key} fold at code {code} {where} (read {1e3 * reading:+.2f} mV)")
        if again:
            log(f"{label} round {round_index}: {'; '.join(again)}, so again")
            continue

        # Search on the thresholds through the folds, which must need no other fold
        lines = {key: om.Threshold([measured[fold] for fold in needed if fold[0] == key], slopes[key])
                 for key in ("rise", "fall")}
        found = om.trim_search(vp, lines["rise"](cm), lines["fall"](cm), invert)
        if found[2] != kept or not near(found[0], planned[0]) or not near(found[1], planned[1]):
            log(f"{label} round {round_index}: trips {found[0]} and {found[1]} and kept {found[2]} against "
                f"{planned[0]}, {planned[1]} and {kept} planned, so again")
            planned = found
            continue

        # Find the input trips at the kept code
        trips = {}
        for key in ("rise", "fall"):
            emf, curve, common = inputs[kept][key]
            try:
                trips[key], resolved = om.input_trip(emf, curve, lines[key](common), INPUT_FINE)
            except om.MeasureError as error:
                if nominal is None:
                    raise
                trips[key], resolved = om.extrapolated_trip(emf, curve, lines[key](common)), False
                log(f"{label}: {error}")
            if not resolved:
                again.append(f"{key} input trip outside its window")
        if again:
            log(f"{label} round {round_index}: {'; '.join(again)}, so again")
            centres[kept] = dict(trips)
            del inputs[kept]
            continue
        planned = found
        break
    else:
        raise bl.BenchError(f"{label}: the search did not settle in {ROUNDS} rounds")

    rising, falling, kept, flagged = planned
    hysteresis = float(lines["rise"](cm[kept]) - lines["fall"](cm[kept]))
    result_dict = {"rising": rising, "falling": falling, "kept": kept, "out_of_range": flagged,
                   "hysteresis_mv": 1e3 * hysteresis,
                   "trip_up_mv": 1e3 * trips["rise"], "trip_down_mv": 1e3 * trips["fall"],
                   "residual_mv": 1e3 * om.residual(trips["rise"], trips["fall"]), "invert": invert,
                   "vp": vp, "rise": lines["rise"](cm), "fall": lines["fall"](cm),
                   "slopes": {key: lines[key].slope for key in lines}, "cpu": cpu}
    if nominal is None:
        result_dict["curve"] = inputs[kept]["rise"][:2]
    log(f"{label}: trips {rising} and {falling}, kept {kept}{', out of range' if flagged else ''}, "
        f"window {result_dict['trip_down_mv']:.2f} to {result_dict['trip_up_mv']:.2f} mV, "
        f"residual {result_dict['residual_mv']:+.2f} mV, hysteresis {result_dict['hysteresis_mv']:.1f} mV at the "
        f"comparator, {cpu:.1f} CPU s")
    return result_dict


def trim_seed(index, netlist, paths, r_coil, workdir, vdd, calibration, nominal):
    result = trim_one(f"seed{index:02d}", netlist, paths, r_coil, workdir, vdd, calibration, nominal)
    result["index"] = index
    return result


def near(found, planned, codes=2):
    """A trip close enough to the code its fold was measured at, or missing in both."""
    if found is None or planned is None:
        return found is None and planned is None
    return abs(found - planned) <= codes


def input_centres(nominal, vp_zero, estimate, common):
    """Expected input trips of a receiver from the nominal's curve.

    A level past the ends of the curve takes the curve's mean slope instead, which only places the
    first window; a trip outside it moves the window.
    """
    emf, curve = (np.asarray(values, float) for values in nominal["curve"])
    centres = {}
    for key in ("rise", "fall"):
        level = float(estimate[key](common))
        if curve.min() <= min(level, vp_zero) and max(level, vp_zero) <= curve.max():
            centres[key] = om.input_estimate(emf, curve, vp_zero, level)
        else:
            centres[key] = (level - vp_zero) * np.ptp(emf) / np.ptp(curve)
    return centres


def code_slope(vp):
    """Preamp output step a code around the middle of the range, in V."""
    codes = np.arange(om.CODES)
    middle = slice(om.MID_CODE - 16, om.MID_CODE + 17)
    return float(np.polyfit(codes[middle], vp[middle], 1)[0])


def emf_gain(emf, curve):
    """Preamp gain from the coil emf to its output, fitted within 20 mV of zero."""
    near_zero = np.abs(emf) <= 0.02
    return float(np.polyfit(emf[near_zero], curve[near_zero], 1)[0])


def step_run(paths, r_coil, sequence, skew, emf, workdir, vdd):
    """Timed code steps of the nominal receiver, the top pins skewed by skew."""
    name = f"steps_{'early' if skew < 0 else 'late'}"
    t_end = T_FIRST + (len(sequence) - 1) * DWELL
    cpu, where = run_transient(lambda tmax: step_deck(paths, r_coil, sequence, skew, emf, vdd, f"{name}.txt", tmax)[0],
                               name, workdir)
    bl.check_wave(workdir / f"{name}.txt", t_end, where)
    log(f"{name}: done in {cpu:.1f} CPU s")
    return cpu


def step_jobs(paths, r_coil, sequence, emf, workdir, vdd, pool):
    """Timed code steps of the nominal receiver, top pins early and late."""
    return {f"steps_{'early' if skew < 0 else 'late'}": pool.submit(step_run, paths, r_coil, sequence, skew,
                                                                    emf, workdir, vdd)
            for skew in (-SKEW, SKEW)}


def step_error(jobs, sequence, dc_trips, invert, workdir, vdd):
    """Largest distance of a timed trip from the dc trip, in codes."""
    errors = []
    times = om.read_times(sequence, T_FIRST, DWELL, READ_GUARD)
    for name, job in jobs.items():
        job.result()
        time, wave = bl.read_waveforms(workdir / f"{name}.txt", ["v(q)"])
        high = [(level > vdd / 2) != invert for level in np.interp(times, time, wave["v(q)"])]
        stepped = om.stepped_trips(sequence, high)
        errors.append(om.step_error(dc_trips, stepped, sequence))
        flips = int(np.count_nonzero(np.diff((wave["v(q)"] > vdd / 2).astype(int))))
        log(f"{name}: trips {stepped[0]} and {stepped[1]} against {dc_trips[0]} and {dc_trips[1]} from the "
            f"dc sweeps, {flips} output edges")
    return max(errors)


def coil_resistance(workdir, corner):
    """Dc resistance of the receive coil, the sum of its extracted sections."""
    values = {"rc_scale": corner["rc_scale"], "gap_um": corner["gap_um"], "temp": corner["temp"]}
    extraction, _ = generate(workdir / "channel", values)
    return float(sum(extraction.section_r["rx0"]))


def cpu_seconds():
    """CPU seconds of the bench itself and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(prog="offset.py")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds to simulate")
    args = parser.parse_args(argv[1:])
    try:
        settings = bl.setup(TAG)
        workdir = settings["workdir"]
        vdd = settings["vdd"]
        paths = {"header": settings["header"], "netlist": settings["netlist"]}
        r_coil = coil_resistance(workdir, settings)
        log(f"receive coil {r_coil:.2f} Ohm, hysteresis code {HYS_CODE}, {args.seeds} seeds of "
            f"{SIGMA_V * 1e3:.0f} mV sigma")

        # Nominal receiver: ramp lags, polarity, lsb and the dc trips
        calibration = calibrate(paths, r_coil, workdir, vdd)
        nominal = trim_one("nominal", paths["netlist"], paths, r_coil, workdir, vdd, calibration)
        gain = emf_gain(*nominal["curve"])
        lsb_mv = 1e3 * abs(code_slope(nominal["vp"]) / gain)
        log(f"polarity bit {int(nominal['invert'])}, lsb {lsb_mv:.3f} mV, preamp gain {gain:.2f}, "
            f"threshold slopes {nominal['slopes']['rise']:.4f} and {nominal['slopes']['fall']:.4f} "
            f"against common mode")

        # Mismatch netlists
        base = Path(paths["netlist"]).read_text()
        netlists = []
        for index in range(args.seeds):
            text, values = om.mismatch_netlist(base, om.seed_generator(SEED_BASE, index), SIGMA_V)
            netlist = workdir / f"seed{index:02d}_netlist.sp"
            netlist.write_text(text)
            netlists.append(netlist)
        log(f"{len(values)} transistors a seed carry delvtrand")

        # Timed steps and seeds, two ngspice at a time
        # Set the emf of the timed steps so that neither threshold sits within a fifth of a code of a step
        slope = code_slope(nominal["vp"])
        shift, step_rising, step_falling = om.centred_shift(nominal["vp"], nominal["rise"], nominal["fall"], slope,
                                                            nominal["invert"])
        step_emf = shift * slope / gain
        log(f"timed steps at an emf of {step_emf * 1e3:+.3f} mV ({shift:+.2f} codes), dc trips {step_rising} "
            f"and {step_falling}")
        sequence = om.step_sequence(step_rising, step_falling)
        log(f"timed steps: codes {sequence[0]} to {max(sequence)} and back, {DWELL * 1e9:g} ns a code, "
            f"top pins {SKEW * 1e12:.0f} ps early and late")
        workers = int(os.environ.get("OFFSET_WORKERS", WORKERS))
        if not 1 <= workers <= MAX_WORKERS:
            raise bl.BenchError(f"OFFSET_WORKERS must be 1 to {MAX_WORKERS}, not {workers}")
        with ThreadPoolExecutor(max_workers=workers) as pool:
            steps = step_jobs(paths, r_coil, sequence, step_emf, workdir, vdd, pool)
            seed_jobs = [pool.submit(trim_seed, index, str(netlist), paths, r_coil, workdir, vdd, calibration, nominal)
                         for index, netlist in enumerate(netlists)]
            try:
                seeds, failed = [], []
                for index, job in enumerate(seed_jobs):
                    try:
                        seeds.append(job.result())
                    except (bl.BenchError, om.MeasureError) as error:
                        log(f"seed{index:02d} not measured: {error}")
                        failed.append(index)
                trip_error = step_error(steps, sequence, (step_rising, step_falling), nominal["invert"], workdir,
                                        vdd)
            except Exception:
                # Drop the runs not yet started, so a failure ends the bench at once
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    except (bl.BenchError, om.MeasureError, OSError, ValueError) as error:
        log(f"error: {error}")
        return 1

    # Judge the seeds. A seed that could not be measured fails the bench, after the figures of the others.
    if not seeds:
        log("error: no seed was measured")
        return 1
    residuals = [seed["residual_mv"] for seed in seeds]
    index = om.worst(residuals)
    middles = [(seed["rising"] + seed["falling"]) / 2 for seed in seeds if not seed["out_of_range"]]
    figures = {
        "residual_mv": abs(residuals[index]),
        "residual_signed_mv": residuals[index],
        "seeds": len(seeds),
        "unmeasured_seeds": len(failed),
        "worst_seed": seeds[index]["index"],
        "worst_rising_code": seeds[index]["rising"] if seeds[index]["rising"] is not None else -1,
        "worst_falling_code": seeds[index]["falling"] if seeds[index]["falling"] is not None else -1,
        "worst_kept_code": seeds[index]["kept"],
        "out_of_range": sum(seed["out_of_range"] for seed in seeds),
        "seeds_without_hysteresis": sum(seed["hysteresis_mv"] <= 0 for seed in seeds),
        "least_hysteresis_mv": min(seed["hysteresis_mv"] for seed in seeds),
        "lsb_mv": lsb_mv,
        "ramp_lag_rise_mv": 1e3 * calibration["lags"]["rise"],
        "ramp_lag_fall_mv": 1e3 * calibration["lags"]["fall"],
        "nominal_rising_code": nominal["rising"],
        "nominal_falling_code": nominal["falling"],
        "nominal_kept_code": nominal["kept"],
        "nominal_residual_mv": nominal["residual_mv"],
        "polarity_bit": int(nominal["invert"]),
        "step_emf_mv": 1e3 * step_emf,
        "step_rising_code": step_rising,
        "step_falling_code": step_falling,
        "step_trip_error_codes": trip_error,
        "seed_cpu_s": sum(seed["cpu"] for seed in seeds),
        "step_cpu_s": sum(job.result() for job in steps.values()),
        "cpu_s": cpu_seconds(),
    }
    if len(middles) > 1:
        figures["raw_sigma_mv"] = float(np.std(middles, ddof=1) * lsb_mv)
    figures["cpu_s"] = figures.pop("cpu_s")
    bl.print_figures(figures)
    status = 0
    if failed:
        log(f"error: seeds {', '.join(str(index) for index in failed)} were not measured")
        status = 1
    if trip_error:
        log(f"error: a timed trip lies {trip_error} code(s) from the dc sweep's")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
