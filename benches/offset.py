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
from channel.__main__ import LADDER_SECTIONS  # noqa: E402
from channel.extract import extract  # noqa: E402
from channel.layout import load_geometry, write_gds  # noqa: E402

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
HYS_CODES = (0, 1, 2, 3)
FRONT = "wire_scale*front_wire_scale"
WIRE = "wire_scale"
Q_LOAD_F = 1e-15

# Gate net of the preamp's tail devices, whose sources sit on vss
TAIL_GATE = "tailg"

# Every seed is trimmed from dc analyses. The comparator's inputs are gates, so its state does not
# load the preamp, and the logic holds each code for 2 ns, so a static comparator on dc tables
# gives the codes of the timed search. The preamp and trim DAC without the comparator give the
# preamp output at every code and, at the kept code, against the coil emf. The comparator alone,
# driven by ideal sources at the preamp's output common mode, gives its thresholds. A dc sweep of
# its input across a fold falls back to gmin stepping at every crossing, so its input is never
# swept: a source forces the latch's differential state, a loop sets the input that holds the
# latch there, and each stable branch is traced from its held end past the point where it turns
# back, which is the fold.

# The code sweep steps in half codes. Each pin ramps within 0.3 of a code of the midpoint between
# two codes, so every whole code lies on a flat part of the table past ngspice's smoothing of its
# corners (a tenth of a code). In whole-code steps Newton fell back to gmin stepping at 16 codes
# at ff_cold, and with a pin ramp of 0.45 the smoothing moved the output by 0.16 mV.
PIN_RAMP = 0.3
CODE_STEP = 0.5

# Held and inner ends of the forced latch state for each hysteresis code, in V. The held end lies
# near the latched swing of the code, the inner end past the fold of most dies. On some dies the
# output stages switch as little as 20 mV inside the fold, where Newton fails at 10 mV steps and
# the gmin fallback can land on a solution with the inputs volts outside the rails or stop the
# run. The folds are therefore swept with the output stages clamped, and q is read along a second
# branch that stops 15 mV outside the fold that an earlier pass found.
BRANCH_ENDS = {3: (0.30, 0.05), 2: (0.27, 0.02), 1: (0.17, 0.02), 0: (0.15, 0.02)}
FREE_SHORT = 15e-3

# A clamped branch runs on past the middle to this state on the other side when its fold may lie
# inside the inner end, or when it is swept again alone. A die with little hysteresis at a code
# folds within 20 mV of the middle (seed 30 at ss_hot, code 0), and one without hysteresis never
# turns, which reads as a window of zero.
PAST_MIDDLE = 0.05

# Steps of the state along a branch, first and again finer: clamped branches in 10 mV steps
# around the fold, free ones in 40 mV steps, whose last 30 mV are retraced on the way back. The
# parabola through three points 10 mV apart puts a fold within 1 uV of one through points 1 mV
# apart (nominal comparator at tt).
STEPS = {False: ((0.19, 60e-3), (0.0, 10e-3)), True: ((0.19, 10e-3), (0.0, 2e-3))}
FREE_STEPS = {False: ((0.0, 40e-3),), True: ((0.0, 2e-3),)}
RETRACE = 30e-3

# Once a fold of a code is known, on the same die or else on the nominal one, its branches run at
# 10 mV steps only from 40 mV outside it, about twice as far as a fold moves over the common modes,
# or 50 mV outside the nominal fold; past a fold of the same die they end 40 mV inside it
FOLD_SPAN = {True: 40e-3, False: 50e-3}

# Steps back to the held end, of the common mode, and across the middle
RETURN_STEP = 60e-3
CM_STEP = 30e-3
CROSS_STEP = 50e-3

# Common mode of the first operating point, where it converges on every die tried
START_CM = 0.45

# Clamps of the level shifters' and the comparator's outputs to their rails, in S, applied and
# released in steps. With the level shifters alone clamped, the output inverters stopped a run as
# their rails moved across.
CLAMPS = (0.0, 1e-6, 1e-4, 1e-2)

# Gain of the loop from the forcing current to the comparator input, in V/A, closed in steps from
# zero, where the forced latch has one solution at zero input. Its sign keeps the loop clear of a
# pole on the way; the steps are a decade apart where the loop gain passes one (about 1e4 V/A).
# At 1e9 the current left in the latch moves a fold by under 1 uV.
LOOP_GAINS = (0.0, 1e3, 1e4, 1e5, 1e6, 1e9)

# An input this far from zero marks a point where the run has strayed from the circuit's solution
INPUT_LIMIT = 1.0

# Starts of a fold deck, tried in turn while its dc sweep fails to converge or strays at a held end:
# at the held end, then from the middle with the loop open, moving out in 50 mV steps, then in 20 mV
# steps with the loop closed in half decades. Started at the held end, the first operating point of
# seed 11 at ff_cold failed, and closing the loop sent the input of seed 12 at ss_hot 6 V astray, where
# it stayed until the sweep stopped. Both converged from the middle to the same folds in either steps.
FOLD_TRIES = ((None, LOOP_GAINS), (50e-3, LOOP_GAINS),
              (20e-3, (0.0, 1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 1e7, 1e8, 1e9)))

# A threshold is measured at the common mode of each trip code, of the kept code and of every code
# that the search decides within 5 mV of it, unless a fold lies within 4 mV of common mode already.
# Linear between folds at the trip code and the kept code, a threshold 4 mV from the first is off
# by about 0.02 mV at the comparator input, from the curvature of the nominal comparator's folds
# against common mode at tt.
CLOSE = 5e-3
CM_MATCH = 4e-3
ROUNDS = 6

# Coil emf at the kept code: 2 mV steps within 8 mV of each expected input trip, 4 mV steps within
# 20 mV of zero for the gain, and for the nominal receiver 2 mV steps over 120 mV either side. A trip
# read between points 2 mV apart lies within 2 uV of one read at 1 mV (nominal receiver at tt).
EMF_FINE = 2e-3
EMF_WINDOW = 8e-3
GAIN_SPAN = 20e-3
GAIN_STEP = 4e-3
CURVE_SPAN = 0.12
EMF_TRIES = 3

# Slow ramps of the nominal comparator alone through its folds at code 64, for the lag of a ramp
# reading behind the static fold: fast from the held side to 20 mV short of a 3 mV window, at a
# medium rate to it, and through it at the fine rate. A reading more than 0.1 mV ahead of the
# dc fold would mean that the fold is not where the held branch ends.
FINE_RATE = 2.5e6
FAST_RATE = 2e9
MEDIUM_RATE = 100e6
APPROACH = 20e-3
FOLD_WINDOW = 3e-3
FOLD_SETTLE = 0.3e-9
HOLD = 0.3
RAMP_START = 0.2e-9
END_GRID = 10e-12
LAG_TOLERANCE = 0.1e-3

# Timed code steps of the nominal receiver. The logic changes the code every four clocks, but
# the decode register moves the pins one clock later and the synchronizer samples the
# comparator one clock after that, so the comparator has 2 ns to settle at each code. A glitch
# that flips the comparator is held, so it shows at the end of any dwell.
DWELL = 2e-9
T_FIRST = 1e-9
READ_GUARD = 100e-12

# Each timed run starts from the dc operating point at its first code, with the coil emf held
# 100 mV to the side of the run's starting state, and releases it to the check's emf before the
# first step. The up run starts three codes under 64 and ends at the rising trip, the down run
# starts three codes over 63 and ends at the falling trip, so each crosses 63 and 64 and its own
# trip in the direction in which the logic steps. The logic's steps below the up run, and from the
# code under the rising trip down to the start of the down run, are not timed; the log gives the
# least distance of the preamp output from the threshold it could cross there.
HOLD_EMF = 0.1
RELEASE = (0.1e-9, 0.3e-9)
LEAD = 3

# Trap with the step capped at 5 ps crosses a comparator flip under slow drive. With a cap of
# 10 ps or 7 ps the time step collapses at about half of the flips, and gear at 20 ps collapses
# there too. A timed run flips only in its last dwell, so it runs with a 20 ps cap and a
# breakpoint every 10 ps through that dwell; its preamp output then lies within 0.64 mV of a run
# capped at 2 ps, as does that of a run capped at 5 ps, and reads the same at every dwell's end
# (nominal up run at tt). A run whose step collapses is run again with a shorter cap everywhere,
# which moves every time point.
METHOD = "trap"
STEP_TRIES = (("20p", 10e-12), ("5p", None), ("4p", None), ("3p", None))
RAMP_TRIES = (("5p", None), ("4p", None), ("3p", None))

# Register skew of the top pins against the others: clock skew across one decode bank plus the
# spread of its flops' clock-to-q
SKEW = 50e-12

END_MARK = "offset sweep complete"

# Nodes that the preamp's dc decks drive from sources, which a .nodeset leaves alone
FRONT_SOURCES = ("x", "vdd_rx", "vinx", *om.PINS)


def log(message):
    bl.log(TAG, message)


# Deck pieces

def reference(name, node, supply):
    """20 uA bias reference through 100 kOhm as the lane's."""
    return f"Iref_{name} {supply} {node} dc 20u\nRref_{name} {supply} {node} 100k\n"


def table(name, node, control, values):
    """Voltage source on node that follows a table of control, one corner a line."""
    rows = "".join(f"+ ({x:g}, {y:.9g})\n" for x, y in values)
    return f"{name} {node} 0 TABLE {{{control}}} =\n{rows}"


def header(title, netlist, paths):
    return f"* {title}\n.include {paths['header']}\n.include {netlist}\n"


def preamp_nets(supply="vdd_rx"):
    """Nets on the preamp's ports, in their order."""
    return ["inp", "inn", supply, "iref_pa", "itrimp", "itrimn", "outp", "outn", supply, "0"]


def front(r_coil, pin_nodes, emf_source, supply="vdd_rx"):
    """Preamp and trim DAC behind the coil; emf_source drives the coil emf from node coil to inn."""
    text = (
        f"Vrx {supply} 0 dc {{vdd}}\n"
        + reference("pa", "iref_pa", supply)
        + reference("dac", "iref_dac", supply)
        + f"Rcoil inp coil {r_coil:.4f}\n"
        + emf_source
        + f"Xpa {' '.join(preamp_nets(supply))} rx_preamp\n"
        + f"Xdac {pin_nodes} {supply} iref_dac itrimp itrimn {supply} 0 rx_trimdac\n"
    )
    for node in ("inp", "inn", "itrimp", "itrimn", "outp", "outn"):
        text += bl.wire(node, FRONT)
    for node in ("iref_pa", "iref_dac"):
        text += bl.wire(node, WIRE)
    return text


def comparator(inp, inn, hys, supply="vdd_rx"):
    """Comparator at the hysteresis pins hys, its outputs loaded with the data path input."""
    return (reference("hy", "iref_hy", supply)
            + f"Xhy {inp} {inn} {supply} iref_hy {hys} q qb {supply} 0 rx_hyst\n"
            + bl.wire("iref_hy", WIRE) + bl.wire("q", FRONT) + bl.wire("qb", FRONT)
            + f"Cload_q q 0 {Q_LOAD_F:.3e}\nCload_qb qb 0 {Q_LOAD_F:.3e}\n")


def dc_control(analyses):
    """Control block of dc sweeps of Vx, each over (first, last, output file, probes)."""
    text = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    for first, last, out_file, probes in analyses:
        text += f"dc Vx {first} {last} 1\nwrdata {out_file} {' '.join(probes)}\n"
    return text + f'echo "{END_MARK}"\n.endc\n.end\n'


# Runs

class Bench:
    """Run folder, corner and coil of this run."""

    def __init__(self, settings, r_coil):
        self.workdir = settings["workdir"]
        self.vdd = settings["vdd"]
        self.paths = {"header": settings["header"], "netlist": settings["netlist"]}
        self.r_coil = r_coil

        # The nominal receiver, and its node voltages, from which every later operating point starts
        self.nominal = None
        self.code_nodes = None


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
    try:
        bl.check_log(log_text, where)
    except bl.StepCollapse as error:
        error.cpu = cpu
        raise
    return cpu, where, log_text


def run_dc(bench, text, name, outputs):
    """Run a deck of dc sweeps and read each output, (file, probes, sweep points), checked point by point.

    Returns the columns of each output and the CPU seconds.
    """
    for out_file, _, _ in outputs:
        (bench.workdir / out_file).unlink(missing_ok=True)
    cpu, where, log_text = run_deck(text, name, bench.workdir)
    if END_MARK not in log_text:
        raise bl.BenchError(f"{where}: the run stopped before the end of its control block")
    columns = []
    for out_file, probes, points in outputs:
        try:
            columns.append(om.read_sweep(bench.workdir / out_file, probes, points))
        except om.MeasureError as error:
            raise bl.BenchError(f"{where}: {error}") from None
    return columns, cpu


def run_transient(deck_of, name, workdir, t_end, tries):
    """Run a transient deck at each (step cap, breakpoint grid) of tries in turn until its time step
    holds, and return its CPU seconds and where it ran."""
    cpu = 0.0
    for index, (tmax, grid) in enumerate(tries):
        try:
            more, where, _ = run_deck(deck_of(tmax, grid), name, workdir)
            bl.check_wave(workdir / f"{name}.txt", t_end, where)
            return cpu + more, where
        except bl.StepCollapse as error:
            cpu += error.cpu
            if index == len(tries) - 1:
                raise
            log(f"{name}: the time step collapsed with the step capped at {tmax}, {error.cpu:.1f} CPU s lost, "
                f"so again with the step capped at {tries[index + 1][0]}")


# Receivers

class Receiver:
    """One die: its netlist, its tables and results, and the CPU seconds of its runs by kind."""

    def __init__(self, label, netlist):
        self.label, self.netlist = label, str(netlist)
        self.cpu = {"codes": 0.0, "comparator": 0.0, "emf": 0.0}
        self.folds = {(code, key): [] for code in HYS_CODES for key in ("rise", "fall")}
        self.slopes = None

        # Common modes of the code in use at which q was read, and the latch state at each fold by side
        self.read = []
        self.fold_states = {(code, side): [] for code in HYS_CODES for side in (-1, 1)}
        self.passes = 0

        # First of FOLD_TRIES for this die's fold decks, moved on once a start fails on it
        self.fold_start = 0
        text = Path(netlist).read_text()
        nets = {node for _, nodes in om.cell_devices(text, "rx_hyst") for node in nodes}
        if not {"op", "on", "q1", "qb1", "q", "qb"} <= nets:
            raise om.MeasureError("rx_hyst lacks the latch nets op and on, the level shifter outputs q1 and qb1 "
                                  "or the outputs q and qb")

        # Tail devices of the preamp with the probes of their drains and saturation voltages
        ports = om.cell_ports(text, "rx_preamp")
        nets = preamp_nets()
        if len(ports) != len(nets):
            raise om.MeasureError(f"rx_preamp has {len(ports)} ports, the bench connects {len(nets)}")
        self.tails = {}
        for name, drain in om.tail_devices(text, "rx_preamp", TAIL_GATE, "vss"):
            node = nets[ports.index(drain)] if drain in ports else f"xpa.{drain}"
            self.tails[name] = (f"v({node})", f"@n.xpa.{name}[vdssat]")

    def threshold(self, key):
        """Threshold of q against common mode through the folds of the code in use measured so far,
        past them along the nominal receiver's slope."""
        return om.Threshold(self.folds[(HYS_CODE, key)], self.slopes[key] if self.slopes else None)

    def fold_at(self, code, key, cm):
        """Fold measured nearest to common mode cm, within CM_MATCH."""
        distance, value = min((abs(level - cm), value) for level, value in self.folds[(code, key)])
        if distance > CM_MATCH:
            raise om.MeasureError(f"no {key} fold of code {code} within {CM_MATCH * 1e3:g} mV of {cm:.4f} V")
        return value


def code_sweep(bench, rx):
    """Preamp output and common mode at every code, at zero emf."""
    name = f"{rx.label}_codes"
    d = header(f"Gurd offset codes, {rx.label}", rx.netlist, bench.paths)
    d += "Vx x 0 dc 0\n"
    for pin, corners in om.code_tables(pins.trim_pins, PIN_RAMP).items():
        d += table(f"E{pin}", pin, "v(x)", [(code / CODE_STEP, level * bench.vdd) for code, level in corners])
        d += bl.wire(pin, WIRE)
    d += front(bench.r_coil, " ".join(om.PINS), "Vemf coil inn dc 0\n")
    probes = ("v(outp)", "v(outn)")
    last = round((om.CODES - 1) / CODE_STEP)
    if bench.code_nodes is None:
        d += dc_control([(0, last, f"{name}.txt", probes)]).replace("\necho", f"\nwrdata {name}_nodes.txt all\necho")
    else:
        d += om.nodeset(om.read_nodes(bench.code_nodes, 0, FRONT_SOURCES))
        d += dc_control([(0, last, f"{name}.txt", probes)])
    (columns,), cpu = run_dc(bench, d, name, [(f"{name}.txt", probes, np.arange(last + 1))])
    rx.cpu["codes"] += cpu
    if bench.code_nodes is None:
        bench.code_nodes = bench.workdir / f"{name}_nodes.txt"
    whole = slice(None, None, round(1 / CODE_STEP))
    rx.vp = (columns["v(outp)"] - columns["v(outn)"])[whole]
    rx.cm = 0.5 * (columns["v(outp)"] + columns["v(outn)"])[whole]


def branch_sweep(bench, rx, name, requests, free, careful):
    """Branches of the comparator alone at each (hysteresis code, common mode), both sides, in one dc sweep.

    Every request has a branch with the output stages clamped. With free set, each request of the code
    in use has a second branch that reads q, from its held end to FREE_SHORT outside the fold that the
    nearest earlier branch of its side found. A sweep that fails to converge, or whose input has strayed
    at the held end of a branch, is run again from each later start of FOLD_TRIES, and the die's later
    sweeps begin at the start that converged. Returns {(code, cm, side, free): (state, input, q)} over
    the inward points of each branch.
    """
    probes = ("v(vstate)", "v(vd)", "v(q)")
    lost = 0.0
    for attempt in range(rx.fold_start, len(FOLD_TRIES)):
        approach, gains = FOLD_TRIES[attempt]
        deck_name = name if attempt == 0 else f"{name}_retry{attempt}"
        logfile = bench.workdir / f"{deck_name}.log"
        program = branch_program(bench, rx, requests, free, careful, approach, gains)
        d = fold_deck(bench, rx, program, f"{deck_name}.txt", probes)
        try:
            (data,), cpu = run_dc(bench, d, deck_name, [(f"{deck_name}.txt", probes, np.arange(1, len(program)))])
        except bl.StepCollapse as error:
            cpu, problem = error.cpu, f"did not converge {failure_point(logfile, program)}"
        else:
            branches = {branch[:4]: tuple(data[probe][branch[4] - 1:branch[5]] for probe in probes)
                        for branch in program.branches}
            problem = held_astray(branches)
        rx.cpu["comparator"] += cpu
        lost += cpu
        if problem is None:
            if attempt > rx.fold_start:
                log(f"{rx.label}: {deck_name} converged {start_text(approach, gains)}, {cpu:.1f} CPU s, "
                    f"{lost:.1f} CPU s with the failed runs, and the die's later fold decks start so")
                rx.fold_start = attempt
            return branches
        if attempt == len(FOLD_TRIES) - 1:
            raise bl.BenchError(f"ngspice run {deck_name} (see {logfile}): the dc sweep {problem}, the last of "
                                f"{attempt - rx.fold_start + 1} starts tried ({lost:.1f} CPU s)")
        log(f"{rx.label}: the dc sweep of {deck_name} {problem}, {cpu:.1f} CPU s lost, "
            f"so again {start_text(*FOLD_TRIES[attempt + 1])}")


def held_astray(branches):
    """Where a sweep's input has strayed at the held end of a branch, or None."""
    for (code, cm, side, free), (_, vd, _) in branches.items():
        if len(vd) and abs(vd[0]) > INPUT_LIMIT:
            return (f"strayed to an input of {vd[0]:+.2f} V at the held end of the {'free ' if free else ''}"
                    f"branch of code {code} at {cm:.4f} V, side {side:+d}")
    return None


def start_text(approach, gains):
    if approach is None:
        return "from the held end"
    closing = "" if gains == LOOP_GAINS else f", closing the loop in {len(gains) - 1} steps"
    return f"from the middle in {approach * 1e3:g} mV steps{closing}"


def failure_point(logfile, program):
    """Where in the program a failed dc sweep stopped, for its message."""
    try:
        point = om.failed_point(Path(logfile).read_text(errors="replace"))
    except OSError:
        point = None
    if point is None or not 0 <= round(point) < len(program):
        return "at a point the log does not name"
    state, gain, cm = (program.points[round(point)][program.FIELDS.index(field)] for field in ("state", "gain", "cm"))
    return (f"at point {round(point)} of {len(program) - 1} (state {state * 1e3:+.1f} mV, loop gain {gain:g} V/A, "
            f"common mode {cm:.4f} V)")


def branch_program(bench, rx, requests, free, careful, approach, gains):
    """Program of forced latch states through the branches of every request, both sides."""
    program = om.BranchProgram(HYS_CODE, START_CM, BRANCH_ENDS, gains, CLAMPS, approach)
    for side in (-1, 1):
        if side > 0:
            program.cross(CROSS_STEP)

        # Sweep the latch's folds, from just outside where an earlier pass found each
        for code, cm in requests:
            estimate, own = fold_estimate(bench, rx, code, side, cm)
            inner, through = branch_reach(code, estimate, own, careful)
            if estimate is None or careful:
                program.branch(code, cm, STEPS[careful], RETURN_STEP, CM_STEP, through=through)
            else:
                steps = ((estimate + FOLD_SPAN[own], RETURN_STEP), (0.0, STEPS[careful][-1][1]))
                program.branch(code, cm, steps, RETURN_STEP, CM_STEP, inner=inner, through=through)

        # Read q along the stable branch
        for code, cm in requests if free else []:
            if code == HYS_CODE:
                estimate = fold_estimate(bench, rx, code, side, cm)[0]
                program.branch(code, cm, FREE_STEPS[careful], RETURN_STEP, CM_STEP, True, estimate + FREE_SHORT,
                               RETRACE)
    return program


def fold_deck(bench, rx, program, out_file, probes):
    """Comparator alone swept through program."""
    d = header(f"Gurd offset comparator folds, {rx.label}", rx.netlist, bench.paths)
    d += "Vrx vdd_rx 0 dc {vdd}\nVx x 0 dc 0\n"
    for field, node in (("state", "vstate"), ("gain", "vgain"), ("cm", "vcm"), ("clamp", "vclamp")):
        d += table(f"E{node}", node, "v(x)", enumerate(program.column(field)))
    for field, node in (("hys1", "hys1"), ("hys0", "hys0"), ("rail", "vrail")):
        d += table(f"E{node}", node, "v(x)", [(index, level * bench.vdd) for index, level in enumerate(program.column(field))])

    # Force the latch state, hold it with the input, and clamp the output stages
    d += ("Ep cinp vcm vd 0 0.5\nEn cinn vcm vd 0 -0.5\n"
          "Bvd vd 0 V = -v(vgain)*i(Vforce)\n"
          "Estate_force xhy.op force vstate 0 1\nVforce force xhy.on dc 0\n")
    for node, rail in (("xhy.q1", "v(vrail)"), ("xhy.qb1", "({vdd}-v(vrail))"), ("q", "({vdd}-v(vrail))"),
                       ("qb", "v(vrail)")):
        d += f"Bclamp_{node.replace('.', '_')} {node} 0 I = v(vclamp)*(v({node})-{rail})\n"
    d += comparator("cinp", "cinn", "hys1 hys0")

    # Start on the second of the first two equal points
    return d + dc_control([(1, len(program) - 1, out_file, probes)])


def branch_reach(code, estimate, own, careful):
    """Inner end of a clamped branch of code and how far past the middle it runs, from the latch state
    at its fold estimated on this die (own) or the nominal one; an inner end of None is the code's own.

    A branch swept alone in finer steps, or one whose fold may lie within its span of the code's inner
    end, runs on past the middle.
    """
    if careful:
        return None, PAST_MIDDLE
    if estimate is None:
        return None, 0.0
    inner = estimate - FOLD_SPAN[own]
    if inner < BRANCH_ENDS[code][1]:
        return None, PAST_MIDDLE
    return (inner if own else None), 0.0


def fold_estimate(bench, rx, code, side, cm):
    """Latch state at a fold of code on one side, from this die's earlier fold nearest in common mode,
    or else the nominal die's, and whether it is this die's; (None, False) before the first.

    The state counts from the middle towards the side's held end, so a fold past the middle is negative.
    """
    for die, own in ((rx, True), (bench.nominal, False)):
        if die is not None and die.fold_states[(code, side)]:
            return min(die.fold_states[(code, side)], key=lambda item: abs(item[0] - cm))[1], own
    return None, False


def request_trips(bench, rx, branches, code, cm, free):
    """Trips of one request from its branches: the latch's folds, and q where it was read."""
    pair = [branches.get((code, cm, side, False)) for side in (-1, 1)]
    if None in pair:
        raise om.MeasureError("its branches did not come out")
    rise_fold, fall_fold, *states = om.branch_folds(*pair, INPUT_LIMIT)
    if not (free and code == HYS_CODE):
        return rise_fold, fall_fold, states
    pair = [branches.get((code, cm, side, True)) for side in (-1, 1)]
    if None in pair:
        raise om.MeasureError("its free branches did not come out")
    return (*om.comparator_trips(rise_fold, fall_fold, *pair, bench.vdd / 2, INPUT_LIMIT), states)


def comparator_pass(bench, rx, requests, free=True):
    """Rising and falling thresholds of the comparator alone at each (hysteresis code, common mode).

    With free set, q is read along the stable branches of the code in use; otherwise its thresholds are
    the latch's folds. A request whose branches do not come out, or every request if the run fails, is
    swept again alone in finer steps.
    """
    rx.passes += 1
    requests = sorted(set(requests), key=lambda request: (-request[0], request[1]))
    name = f"{rx.label}_folds{rx.passes}"
    try:
        branches = branch_sweep(bench, rx, name, requests, free, False)
    except bl.BenchError as error:
        log(f"{rx.label}: {error}, so each request alone in finer steps")
        branches = {}
    for index, (code, cm) in enumerate(requests):
        try:
            rising, falling, states = request_trips(bench, rx, branches, code, cm, free)
        except om.MeasureError as error:
            log(f"{rx.label}: hysteresis code {code} at {cm:.4f} V: {error}, so alone in finer steps")
            alone = branch_sweep(bench, rx, f"{name}_{index}", [(code, cm)], free, True)
            try:
                rising, falling, states = request_trips(bench, rx, alone, code, cm, free)
            except om.MeasureError as error:
                raise om.MeasureError(f"comparator at hysteresis code {code}, common mode {cm:.4f} V (see "
                                      f"{bench.workdir / name}_{index}.log): {error}") from None
        rx.folds[(code, "rise")].append((cm, rising))
        rx.folds[(code, "fall")].append((cm, falling))
        for side, state in zip((-1, 1), states):
            rx.fold_states[(code, side)].append((cm, side * state))
        if code == HYS_CODE and free:
            rx.read.append(cm)


def first_requests(rx, guess, middle):
    """Common modes of the first folds: at the codes whose output lies nearest the expected
    thresholds, and with middle set at code 64."""
    codes = {int(np.argmin(np.abs(rx.vp - guess[0]))), int(np.argmin(np.abs(rx.vp - guess[1])))}
    if middle:
        codes.add(om.MID_CODE)
    return [(HYS_CODE, cm) for cm in om.missing_common_modes([rx.cm[code] for code in codes], [], CM_MATCH)]


def pending_requests(rx, needed, kept):
    """Folds still to measure: threshold common modes the search needs, read with q, and every
    hysteresis code at the kept code's common mode."""
    wanted = om.missing_common_modes(needed["rise"] + needed["fall"], rx.read, CM_MATCH)
    requests = [(HYS_CODE, cm) for cm in wanted]
    for code in HYS_CODES:
        if code == HYS_CODE:
            continue
        if om.missing_common_modes([rx.cm[kept]], [cm for cm, _ in rx.folds[(code, "rise")]], CM_MATCH):
            requests.append((code, float(rx.cm[kept])))
    return requests


def trim(bench, rx, invert, guess, middle):
    """The logic's trim search on the dc tables, with folds measured until every decision has its own."""
    requests = first_requests(rx, guess, middle)
    for round_index in range(1, ROUNDS + 1):
        comparator_pass(bench, rx, requests, round_index > 1)
        rise, fall = rx.threshold("rise")(rx.cm), rx.threshold("fall")(rx.cm)
        found = om.trim_search(rx.vp, rise, fall, invert)
        needed = om.needed_common_modes(rx.vp, rx.cm, rise, fall, found, CLOSE)
        requests = pending_requests(rx, needed, found[2])
        if not requests:
            rx.rising, rx.falling, rx.kept, rx.out_of_range = found
            return
        log(f"{rx.label} round {round_index}: trips {found[0]} and {found[1]}, kept {found[2]}, so folds at "
            f"{len(requests)} more common modes")
    raise bl.BenchError(f"{rx.label}: the folds did not settle in {ROUNDS} passes")


def emf_points(centres):
    """Coil emf points: 4 mV steps within 20 mV of zero, fine steps within a window of each centre."""
    points = set(np.round(np.arange(-GAIN_SPAN, GAIN_SPAN + GAIN_STEP / 2, GAIN_STEP), 9))
    for centre in centres:
        first = EMF_FINE * math.floor((centre - EMF_WINDOW) / EMF_FINE)
        points |= set(np.round(np.arange(first, centre + EMF_WINDOW + EMF_FINE / 2, EMF_FINE), 9))
    return sorted(points)


def emf_sweep(bench, rx, points, attempt):
    """Preamp output and common mode against the coil emf at the kept code, and the least headroom of the
    tail devices above saturation at zero emf with the device that has it."""
    name = f"{rx.label}_emf{attempt}"
    d = header(f"Gurd offset emf, {rx.label}", rx.netlist, bench.paths)

    # Start at zero emf, on a flat part of the table, from the nominal receiver's state at the kept code
    points = [0.0, 0.0] + list(points)
    d += "Vx x 0 dc 0\n" + table("Evin", "vinx", "v(x)", enumerate(points))
    if bench.code_nodes is not None:
        d += om.nodeset(om.read_nodes(bench.code_nodes, round(rx.kept / CODE_STEP), FRONT_SOURCES))
    for pin, level in zip(om.PINS, pins.trim_pins(rx.kept)):
        d += f"V{pin} {pin} 0 dc {level * bench.vdd:.4f}\n" + bl.wire(pin, WIRE)
    d += front(bench.r_coil, " ".join(om.PINS), "Eemf coil inn vinx 0 1\n")
    tail_probes = list(dict.fromkeys(probe for pair in rx.tails.values() for probe in pair))
    probes = ("v(vinx)", "v(outp)", "v(outn)", *tail_probes)
    d += dc_control([(0, len(points) - 1, f"{name}.txt", probes)])
    (columns,), cpu = run_dc(bench, d, name, [(f"{name}.txt", probes, np.arange(len(points)))])
    rx.cpu["emf"] += cpu
    if abs(columns["v(vinx)"][0]) > 1e-9:
        raise om.MeasureError(f"{name}: the sweep does not start at zero emf")
    headroom = om.least_headroom(columns, rx.tails)
    emf, order = np.unique(columns["v(vinx)"], return_index=True)
    outp, outn = columns["v(outp)"][order], columns["v(outn)"][order]
    return emf, outp - outn, 0.5 * (outp + outn), headroom


def wide_points():
    return list(np.round(np.arange(-CURVE_SPAN, CURVE_SPAN + EMF_FINE / 2, EMF_FINE), 9))


def settled_trips(bench, rx, emf, vp, cm):
    """Input trips of one emf sweep, with folds measured at the common modes of the trips."""
    for _ in range(ROUNDS):
        up, down, resolved = om.input_trips(emf, vp, rx.threshold("rise")(cm), rx.threshold("fall")(cm), EMF_FINE)
        at = [float(np.interp(trip, emf, cm)) for trip in (up, down)]
        missing = om.missing_common_modes(at, rx.read, CM_MATCH)
        if not missing:
            return up, down, resolved
        comparator_pass(bench, rx, [(HYS_CODE, value) for value in missing])
    raise bl.BenchError(f"{rx.label}: the thresholds at the input trips did not settle in {ROUNDS} passes")


def input_trips(bench, rx, nominal):
    """Coil emf at which q trips up and down at the kept code, and the gain and tail headroom there."""
    if nominal is None:
        points = wide_points()
    else:
        try:
            levels = [float(rx.threshold(key)(rx.cm[rx.kept])) for key in ("rise", "fall")]
            points = emf_points([om.input_estimate(nominal.emf, nominal.emf_vp, rx.vp[rx.kept], level)
                                 for level in levels])
        except om.MeasureError as error:
            log(f"{rx.label}: {error}, so across the nominal span")
            points = wide_points()
    for attempt in range(1, EMF_TRIES + 1):
        emf, vp, cm, headroom = emf_sweep(bench, rx, points, attempt)
        try:
            up, down, resolved = settled_trips(bench, rx, emf, vp, cm)
        except om.MeasureError as error:
            if attempt == EMF_TRIES or len(points) == len(wide_points()):
                levels = [1e3 * float(rx.threshold(key)(rx.cm[rx.kept])) for key in ("rise", "fall")]
                search = (f"the search ends out of range at code {rx.kept}, " if rx.out_of_range else "")
                raise om.MeasureError(f"{error}; {search}where the comparator's thresholds are "
                                      f"{levels[0]:+.1f} and {levels[1]:+.1f} mV and the preamp output spans "
                                      f"{1e3 * vp.min():+.1f} to {1e3 * vp.max():+.1f} mV") from None
            log(f"{rx.label}: {error}, so across the nominal span")
            points = wide_points()
            continue
        if resolved:
            rx.emf, rx.emf_vp = emf, vp
            rx.headroom, rx.headroom_device = headroom
            rx.gain = om.preamp_gain(emf, vp, GAIN_SPAN)
            return up, down
        points = emf_points([up, down])
    raise bl.BenchError(f"{rx.label}: the input trips did not resolve to {EMF_FINE * 1e3:g} mV in {EMF_TRIES} sweeps")


def measure(bench, label, netlist, invert, guess, nominal=None):
    """Trim search, residual and comparator windows of one receiver."""
    rx = Receiver(label, netlist)
    if nominal is not None:
        rx.slopes = {key: nominal.threshold(key).slope for key in ("rise", "fall")}
    code_sweep(bench, rx)
    if invert is None:
        invert = code_slope(rx.vp) < 0
    rx.invert = invert
    trim(bench, rx, invert, guess, nominal is None)
    rx.trip_up, rx.trip_down = input_trips(bench, rx, nominal)
    rx.residual_mv = 1e3 * om.residual(rx.trip_up, rx.trip_down)
    cm_kept = rx.cm[rx.kept]
    rx.hysteresis_mv = 1e3 * float(rx.threshold("rise")(cm_kept) - rx.threshold("fall")(cm_kept))
    rx.windows = {code: (rx.fold_at(code, "rise", cm_kept) - rx.fold_at(code, "fall", cm_kept)) / 2 / rx.gain
                  for code in HYS_CODES}
    rx.total_cpu = sum(rx.cpu.values())
    log(f"{label}: trips {rx.rising} and {rx.falling}, kept {rx.kept}"
        f"{', out of range' if rx.out_of_range else ''}, window {1e3 * rx.trip_down:.2f} to "
        f"{1e3 * rx.trip_up:.2f} mV, residual {rx.residual_mv:+.2f} mV, hysteresis {rx.hysteresis_mv:.1f} mV "
        f"at the comparator, {seed_summary(rx)}, {rx.passes} comparator passes, {rx.total_cpu:.1f} CPU s")
    return rx


def seed_summary(rx):
    """Input-referred window of every hysteresis code, least tail headroom and gain of one receiver."""
    windows = ", ".join(f"{1e3 * rx.windows[code]:.2f}" for code in HYS_CODES)
    return (f"windows {windows} mV at the input for codes {HYS_CODES[0]} to {HYS_CODES[-1]}, "
            f"tail headroom {1e3 * rx.headroom:+.1f} mV ({rx.headroom_device}), gain {rx.gain:.3f}")


def measure_seed(bench, index, netlist, nominal):
    guess = [float(nominal.threshold(key)(nominal.cm[nominal.kept])) for key in ("rise", "fall")]
    rx = measure(bench, f"seed{index:02d}", netlist, nominal.invert, guess, nominal)
    rx.index = index
    return rx


def code_slope(vp):
    """Preamp output step a code around the middle of the range, in V."""
    codes = np.arange(om.CODES)
    middle = slice(om.MID_CODE - 16, om.MID_CODE + 17)
    return float(np.polyfit(codes[middle], vp[middle], 1)[0])


# Ramp lag of the nominal comparator

def lag_deck(bench, rx, ramps, cm, out_file, tmax):
    d = header("Gurd offset comparator ramps", rx.netlist, bench.paths)
    times = ramps.array("time")
    d += f"Vrx vdd_rx 0 dc {{vdd}}\nVcm vcm 0 dc {cm:.6f}\n"
    d += f"Vvd vd 0 pwl({' '.join(f'{t:.6e} {v:.6f}' for t, v in zip(times, ramps.array('vd')))})\n"
    d += "Ep cinp vcm vd 0 0.5\nEn cinn vcm vd 0 -0.5\n"
    d += comparator("cinp", "cinn", bl.tied([(HYS_CODE >> 1) & 1, HYS_CODE & 1], "vdd_rx"))
    d += bl.transient(ramps.last("time"), tmax, ["v(q)", "v(vcm)"], out_file, "offset ramps", method=METHOD)
    return d


def ramp_lags(bench, rx):
    """Lag of a slow ramp's reading behind each dc fold of the nominal comparator at code 64."""
    cm = float(rx.cm[om.MID_CODE])
    static = {key: rx.fold_at(HYS_CODE, key, cm) for key in ("rise", "fall")}
    ramps = om.Ramps(om.MID_CODE, -HOLD, RAMP_START)
    for key in ("rise", "fall"):
        ramps.fold(key, static[key], FOLD_WINDOW, key == "rise", FINE_RATE, FAST_RATE, HOLD, FOLD_SETTLE,
                   APPROACH, MEDIUM_RATE)

    # End the program on a 10 ps grid, which the deck's end time prints exactly
    ramps.hold(END_GRID * math.ceil(ramps.last("time") / END_GRID - 1e-6) - ramps.last("time") + END_GRID)
    name = "nominal_ramps"
    cpu, where = run_transient(lambda tmax, grid: lag_deck(bench, rx, ramps, cm, f"{name}.txt", tmax), name,
                               bench.workdir, ramps.last("time"), RAMP_TRIES)
    try:
        time, wave = bl.read_waveforms(bench.workdir / f"{name}.txt", ["v(q)", "v(vcm)"])
    except bl.WaveformError as error:
        raise bl.BenchError(f"{where}: {error}") from None
    lags = {}
    for key in ("rise", "fall"):
        reading, _, position = om.ramp_fold(time, wave["v(q)"], bench.vdd / 2, np.zeros(len(time)), wave["v(vcm)"],
                                            ramps, key)
        if position:
            raise bl.BenchError(f"{where}: the {key} ramp flipped outside its {FOLD_WINDOW * 1e3:g} mV window "
                                f"around the dc fold")
        lags[key] = reading - static[key]
        if (lags[key] if key == "rise" else -lags[key]) < -LAG_TOLERANCE:
            raise bl.BenchError(f"{where}: the {key} ramp flipped {1e3 * abs(lags[key]):.2f} mV ahead of the dc "
                                f"fold, so the held branch ends elsewhere")
    log(f"{rx.label} folds at code {om.MID_CODE}: {1e3 * static['rise']:+.2f} and {1e3 * static['fall']:+.2f} mV dc, "
        f"ramp lags {1e3 * lags['rise']:+.3f} and {1e3 * lags['fall']:+.3f} mV at {FINE_RATE * 1e-6:g} mV/ns, "
        f"{cpu:.1f} CPU s")
    return lags, cpu


# Timed code steps

def grid_source(start, end, spacing):
    """Source whose corners place a breakpoint every spacing from start to end, loaded by a resistor only."""
    count = round((end - start) / spacing)
    corners = " ".join(f"{start + k * spacing:.6e} {k % 2}" for k in range(count + 1))
    return f"Vflip_grid flip_grid 0 pwl(0 0 {corners})\nRflip_grid flip_grid 0 1k\n"


def step_deck(bench, sequence, skew, emf, hold, out_file, tmax, grid):
    """Nominal receiver stepped through sequence with register edges, the top pins skewed, from the dc
    operating point with the emf held at hold."""
    d = header(f"Gurd offset timed code steps, skew {skew * 1e12:+.0f} ps", bench.paths["netlist"], bench.paths)
    d += bl.drivers()
    d += bl.supply("bench", "vdd_bench", None)
    waves = om.pin_waves(sequence, pins.trim_pins, T_FIRST, DWELL, skew, bl.EDGE)
    for pin in om.PINS:
        d += f"V{pin} {pin}_src 0 pwl({om.pwl_points(waves[pin], bench.vdd, bl.EDGE)})\n"
        d += f"Xdrv_{pin} {pin}_src {pin} vdd_bench 0 drv\n"
        d += bl.wire(pin, WIRE)
    emf_source = f"Vemf coil inn pwl(0 {hold:.6e} {RELEASE[0]:.3e} {hold:.6e} {RELEASE[1]:.3e} {emf:.6e})\n"
    d += front(bench.r_coil, " ".join(om.PINS), emf_source)
    d += comparator("outp", "outn", bl.tied([(HYS_CODE >> 1) & 1, HYS_CODE & 1], "vdd_rx"))
    t_end = T_FIRST + (len(sequence) - 1) * DWELL

    # Place a breakpoint every grid through the last dwell, where the run's one flip is due
    if grid:
        d += grid_source(t_end - DWELL, t_end, grid)
    d += bl.transient(t_end, tmax, ["v(q)", "v(outp)", "v(outn)"], out_file, "offset steps", method=METHOD)
    return d


def step_run(bench, name, sequence, skew, emf, hold):
    t_end = T_FIRST + (len(sequence) - 1) * DWELL
    cpu, _ = run_transient(lambda tmax, grid: step_deck(bench, sequence, skew, emf, hold, f"{name}.txt", tmax, grid),
                           name, bench.workdir, t_end, STEP_TRIES)
    log(f"{name}: codes {sequence[0]} to {sequence[-1]}, {cpu:.1f} CPU s")
    return cpu


def step_jobs(bench, runs, emf, invert, pool):
    """Timed runs up and down with the top pins early and late."""
    jobs = {}
    for skew in (-SKEW, SKEW):
        for direction, sequence in zip(("up", "down"), runs):
            # Hold the emf to the side of the state that reads low to the logic going up, high going down
            sign = -1 if (direction == "up") != invert else 1
            name = f"steps_{direction}_{'early' if skew < 0 else 'late'}"
            jobs[name] = (sequence, pool.submit(step_run, bench, name, sequence, skew, emf, sign * HOLD_EMF))
    return jobs


def step_error(bench, jobs, dc_trips, invert):
    """Largest distance of a timed trip from the dc trip, in codes."""
    errors = []
    for name, (sequence, job) in jobs.items():
        job.result()
        time, wave = bl.read_waveforms(bench.workdir / f"{name}.txt", ["v(q)"])
        times = om.read_times(sequence, T_FIRST, DWELL, READ_GUARD)
        states = [(level > bench.vdd / 2) != invert for level in np.interp(times, time, wave["v(q)"])]
        up = name.startswith("steps_up")
        try:
            stepped = om.run_trip(sequence, states, up)
        except om.MeasureError as error:
            raise bl.BenchError(f"{name}: {error}") from None
        dc = dc_trips[0] if up else dc_trips[1]
        end = sequence[-1] + (1 if up else -1)
        errors.append(om.step_error([dc], [stepped], [end]))
        flips = int(np.count_nonzero(np.diff((wave["v(q)"] > bench.vdd / 2).astype(int))))
        log(f"{name}: {'rising' if up else 'falling'} trip {stepped} against {dc} from the dc search, "
            f"{flips} output edges")
    return max(errors)


def unstepped_margin(vp, rise, fall, runs, rising, invert):
    """Least distance of the preamp output from the threshold it could cross, over the codes that the
    logic steps through and the timed runs do not."""
    up_state = [vp[code] - fall[code] if invert else rise[code] - vp[code] for code in range(runs[0][0])]
    down_state = [rise[code] - vp[code] if invert else vp[code] - fall[code]
                  for code in range(runs[1][0] + 1, rising)]
    return min(up_state + down_state) if up_state + down_state else math.inf


def coil_resistance(workdir, corner):
    """Dc resistance of the receive coil, the sum of its extracted sections.

    Only the drawing and the extraction are run; the coil bench checks the drawing and builds
    the network.
    """
    layouts = write_gds(workdir / "channel", load_geometry())
    extraction = extract(layouts, corner["rc_scale"], corner["gap_um"], corner["temp"], sections=LADDER_SECTIONS)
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
        r_coil = coil_resistance(workdir, settings)
        bench = Bench(settings, r_coil)
        log(f"receive coil {r_coil:.2f} Ohm, hysteresis code {HYS_CODE}, {args.seeds} seeds of "
            f"{SIGMA_V * 1e3:.0f} mV sigma")

        # Nominal receiver: polarity, lsb, curve, ramp lags and the dc trips
        nominal = measure(bench, "nominal", bench.paths["netlist"], None, (0.13, -0.13))
        bench.nominal = nominal
        lags, lag_cpu = ramp_lags(bench, nominal)
        lsb_mv = 1e3 * abs(code_slope(nominal.vp) / nominal.gain)
        slopes = [nominal.threshold(key).slope for key in ("rise", "fall")]
        log(f"polarity bit {int(nominal.invert)}, lsb {lsb_mv:.3f} mV, preamp gain {nominal.gain:.2f}, "
            f"threshold slopes {slopes[0]:.4f} and {slopes[1]:.4f} against common mode, "
            f"{nominal.total_cpu:.1f} CPU s")

        # Mismatch netlists
        base = Path(bench.paths["netlist"]).read_text()
        netlists = []
        for index in range(args.seeds):
            text, values = om.mismatch_netlist(base, om.seed_generator(SEED_BASE, index), SIGMA_V)
            netlist = workdir / f"seed{index:02d}_netlist.sp"
            netlist.write_text(text)
            netlists.append(netlist)
        if netlists:
            log(f"{len(values)} transistors a seed carry delvtrand")

        # Set the emf of the timed steps so that neither threshold sits within a fifth of a code of a step
        rise, fall = nominal.threshold("rise")(nominal.cm), nominal.threshold("fall")(nominal.cm)
        slope = code_slope(nominal.vp)
        shift, step_rising, step_falling = om.centred_shift(nominal.vp, rise, fall, slope, nominal.invert)
        step_emf = shift * slope / nominal.gain
        log(f"timed steps at an emf of {step_emf * 1e3:+.3f} mV ({shift:+.2f} codes), dc trips {step_rising} "
            f"and {step_falling}")
        runs = om.step_runs(step_rising, step_falling, LEAD)
        margin = unstepped_margin(nominal.vp + shift * slope, rise, fall, runs, step_rising, nominal.invert)
        log(f"timed runs: codes {runs[0][0]} to {runs[0][-1]} and {runs[1][0]} to {runs[1][-1]}, "
            f"{DWELL * 1e9:g} ns a code, top pins {SKEW * 1e12:.0f} ps early and late; the codes not timed keep "
            f"{margin * 1e3:.0f} mV from the threshold they could cross")

        # Timed steps and seeds, a few ngspice at a time
        workers = int(os.environ.get("OFFSET_WORKERS", WORKERS))
        if not 1 <= workers <= MAX_WORKERS:
            raise bl.BenchError(f"OFFSET_WORKERS must be 1 to {MAX_WORKERS}, not {workers}")
        with ThreadPoolExecutor(max_workers=workers) as pool:
            steps = step_jobs(bench, runs, step_emf, nominal.invert, pool)
            seed_jobs = [pool.submit(measure_seed, bench, index, str(netlist), nominal)
                         for index, netlist in enumerate(netlists)]
            try:
                seeds, failed = [], []
                for index, job in enumerate(seed_jobs):
                    try:
                        seeds.append(job.result())
                    except (bl.BenchError, om.MeasureError) as error:
                        log(f"seed{index:02d} not measured: {error}")
                        failed.append(index)
                trip_error = step_error(bench, steps, (step_rising, step_falling), nominal.invert)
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
    residuals = [seed.residual_mv for seed in seeds]
    index = om.worst(residuals)
    middles = [(seed.rising + seed.falling) / 2 for seed in seeds if not seed.out_of_range]
    figures = {
        "residual_mv": abs(residuals[index]),
        "residual_signed_mv": residuals[index],
        "seeds": len(seeds),
        "unmeasured_seeds": len(failed),
        "worst_seed": seeds[index].index,
        "worst_rising_code": seeds[index].rising if seeds[index].rising is not None else -1,
        "worst_falling_code": seeds[index].falling if seeds[index].falling is not None else -1,
        "worst_kept_code": seeds[index].kept,
        "out_of_range": sum(seed.out_of_range for seed in seeds),
        "seeds_without_hysteresis": sum(seed.hysteresis_mv <= 0 for seed in seeds),
        "least_hysteresis_mv": om.extreme([seed.hysteresis_mv for seed in seeds])[0],
        "lsb_mv": lsb_mv,
        "ramp_lag_rise_mv": 1e3 * lags["rise"],
        "ramp_lag_fall_mv": 1e3 * lags["fall"],
        "nominal_rising_code": nominal.rising,
        "nominal_falling_code": nominal.falling,
        "nominal_kept_code": nominal.kept,
        "nominal_residual_mv": nominal.residual_mv,
        "polarity_bit": int(nominal.invert),
        "step_emf_mv": 1e3 * step_emf,
        "step_rising_code": step_rising,
        "step_falling_code": step_falling,
        "step_trip_error_codes": trip_error,
    }
    for code in HYS_CODES:
        windows = [1e3 * seed.windows[code] for seed in seeds]
        figures[f"window_code{code}_least_mv"] = om.extreme(windows)[0]
        figures[f"window_code{code}_most_mv"] = om.extreme(windows, largest=True)[0]
        figures[f"window_code{code}_zero_seeds"] = sum(window == 0 for window in windows)
    headroom, lowest = om.extreme([seed.headroom for seed in seeds])
    gain, weakest = om.extreme([seed.gain for seed in seeds])
    figures["least_tail_headroom_mv"] = 1e3 * headroom
    figures["least_tail_headroom_seed"] = seeds[lowest].index
    figures["least_gain"] = gain
    figures["least_gain_seed"] = seeds[weakest].index
    figures["nominal_tail_headroom_mv"] = 1e3 * nominal.headroom
    figures["nominal_gain"] = nominal.gain
    if len(middles) > 1:
        figures["raw_sigma_mv"] = float(np.std(middles, ddof=1) * lsb_mv)
    figures["seed_cpu_s"] = sum(seed.total_cpu for seed in seeds)
    figures["step_cpu_s"] = sum(job.result() for _, job in steps.values())
    figures["cpu_s"] = cpu_seconds()

    # List every seed's windows, tail headroom and gain
    for seed in seeds:
        log(f"{seed.label}: {seed_summary(seed)}")

    # Break the CPU down by kind of run
    kinds = {kind: sum(seed.cpu[kind] for seed in seeds) for kind in ("codes", "comparator", "emf")}
    log(f"CPU: seeds {figures['seed_cpu_s']:.1f} s ({', '.join(f'{kind} {value:.1f}' for kind, value in kinds.items())}; "
        f"{figures['seed_cpu_s'] / len(seeds):.2f} s a seed, {np.mean([seed.passes for seed in seeds]):.2f} "
        f"comparator passes), nominal {nominal.total_cpu:.1f} s, ramps {lag_cpu:.1f} s, "
        f"timed steps {figures['step_cpu_s']:.1f} s, total {figures['cpu_s']:.1f} s")
    bl.print_figures(figures)
    status = 0
    if failed:
        log(f"error: seeds {', '.join(str(index) for index in failed)} were not measured")
        status = 1
    if trip_error:
        log(f"error: a timed trip lies {trip_error} code(s) from the dc search's")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
