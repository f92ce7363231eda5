#!/usr/bin/env python3
"""Transistor lane bench"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

UI = 125e-12
TCK = 2 * UI
EDGE = 10e-12
PREAMBLE_UI = 64
PRBS_BITS = 270
PROBE_BITS = 16
TAIL_UI = 16
STROBE_CODE = 31
DATA_CODE_START = 64
HYS_CODE = (0, 1)
SAMPLER_CK_PIN_F = 0.6e-15
DEMUX_CK_PIN_F = 0.3e-15
TX_MUX_CK_PIN_F = 0.8e-15
TX_CLOCK_TRUNK_F = 120e-15
ARRAY_WIRE_F = 40e-15
RTL_PIN_F = 1e-15
RTL_CLOCK_F = 2e-15
RAMP = 300e-12
TSTEP = "1p"
TMAX = "2p"
TMAX_RETRY = "1p"
TMAX_QUIET = "5p"
CHANNEL_SECTIONS = 2


class LaneError(RuntimeError):
    pass


class StepCollapse(LaneError):
    pass


def log(message):
    print(f"[lane] {message}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise LaneError(f"environment variable {name} is not set")
    return value


# Bench netlist pieces

def drivers():
    return """
.subckt drv in out vdd vss
Nmp out in vdd vdd pmos_lvt l=20n nfin=4
Nmn out in vss vss nmos_lvt l=20n nfin=4
.ends drv
"""


def pwl_bits(name, node, bits, t0, period, vdd, invert=True):
    """A PWL source giving bits (inverted for the driver that follows) from t0."""
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    level = [high if b else low for b in bits]
    points = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            t = t0 + k * period
            points.append((t - EDGE / 2, level[k - 1]))
            points.append((t + EDGE / 2, level[k]))
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})\n"


def driven(name, node, bits, t0, period, vdd, supply="vdd_bench"):
    src = f"{node}_src"
    return pwl_bits(name, src, bits, t0, period, vdd) + f"Xdrv_{name} {src} {node} {supply} 0 drv\n"


def step_input(name, node, t_rise, vdd, rise=True, supply="vdd_bench"):
    """A control input that steps once at t_rise, through a bench driver."""
    before, after = (vdd, 0.0) if rise else (0.0, vdd)
    src = f"{node}_src"
    return (f"V{name} {src} 0 pwl(0 {before} {t_rise - EDGE / 2:.4e} {before} {t_rise + EDGE / 2:.4e} {after})\n"
            f"Xdrv_{name} {src} {node} {supply} 0 drv\n")


def transient(t_end, tmax, probes, out_file, label):
    """Transient to t_end with the step capped at tmax, the probes written on a uniform grid."""
    names = " ".join(probes)
    return f"""
.options method=gear reltol=1e-3
.control
set num_threads=1
tran {TSTEP} {t_end:.4e} 0 {tmax}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata {out_file} {names}
echo "{label} analysis complete"
.endc
.end
"""


def code_pins(code, width=7):
    return [(code >> (width - 1 - k)) & 1 for k in range(width)]


def tied(bits, supply):
    return " ".join(supply if b else "0" for b in bits)


def iref(name, node, supply):
    return (f"Iref_{name} {supply} {node} pwl(0 0 {RAMP:.3e} 20u)\n"
            f"Rref_{name} {supply} {node} 100k\n")


def supply(name, node):
    """A supply ramped from zero, so the operating point is the trivial all-zero one."""
    return f"V{name} {node} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n"


def receiver(prefix, inp, inn, trim_code, supply, out_q, out_qb, en):
    """Preamp, trim DAC and hysteresis comparator of one receiver."""
    hys = tied(HYS_CODE, supply)
    return (
        iref(f"{prefix}pa", f"{prefix}_iref_pa", supply)
        + iref(f"{prefix}dac", f"{prefix}_iref_dac", supply)
        + iref(f"{prefix}hy", f"{prefix}_iref_hy", supply)
        + f"X{prefix}pa {inp} {inn} {en} {prefix}_iref_pa {prefix}_tp {prefix}_tn {prefix}_op {prefix}_on {supply} 0 rx_preamp\n"
        + f"X{prefix}dac {trim_code} {en} {prefix}_iref_dac {prefix}_tp {prefix}_tn {supply} 0 rx_trimdac\n"
        + f"X{prefix}hy {prefix}_op {prefix}_on {en} {prefix}_iref_hy {hys} {out_q} {out_qb} {supply} 0 rx_hyst\n"
    )


def transmitter(prefix, words, t_word0, vdd, supply, ck, ckb, ck2, ck2b, en, coilp, coiln):
    """Serializer 4:2:1, predriver and H-bridge of one lane fed by four 2 Gb/s streams."""
    text = ""
    for k in range(4):
        text += driven(f"{prefix}d{k}", f"{prefix}_d{k}", words[k], t_word0, 2 * TCK, vdd)
    text += (
        f"X{prefix}m4a {ck2} {ck2b} {prefix}_d0 {prefix}_d2 {prefix}_ev {supply} 0 tx_mux2\n"
        f"X{prefix}m4b {ck2} {ck2b} {prefix}_d1 {prefix}_d3 {prefix}_od {supply} 0 tx_mux2\n"
        f"X{prefix}m2 {ck} {ckb} {prefix}_ev {prefix}_od {prefix}_ser {supply} 0 tx_mux2\n"
        f"X{prefix}pd {prefix}_ser {en} {prefix}_p {prefix}_n {supply} 0 tx_predrv\n"
        + iref(f"{prefix}hb", f"{prefix}_iref", supply)
        + f"X{prefix}hb {prefix}_p {prefix}_n {en} {prefix}_iref {coilp} {coiln} {supply} 0 tx_hbridge\n"
    )
    return text


def aggressor(prefix, bits, t0, vdd, supply, en, coilp, coiln):
    """An 8 Gb/s neighbour: predriver and H-bridge from a bench stream."""
    return (
        driven(f"{prefix}s", f"{prefix}_ser", bits, t0, UI, vdd)
        + f"X{prefix}pd {prefix}_ser {en} {prefix}_p {prefix}_n {supply} 0 tx_predrv\n"
        + iref(f"{prefix}hb", f"{prefix}_iref", supply)
        + f"X{prefix}hb {prefix}_p {prefix}_n {en} {prefix}_iref {coilp} {coiln} {supply} 0 tx_hbridge\n"
    )


def split_words(serial):
    """Four 2 Gb/s streams whose 4:2:1 serialization gives the serial bits."""
    groups = len(serial) // 4
    return [[serial[4 * g + k] for g in range(groups)] for k in range(4)]


# Stimulus

class Plan:
    """Times and bit streams of one lane run."""

    def __init__(self, prbs_bits, vdd):
        self.vdd = vdd
        self.t_ck0 = 2 * RAMP
        self.t_rstb_tx = 2 * RAMP - UI / 2
        self.t_tx_start = self.t_ck0 + 4 * TCK
        preamble = [1 - (k % 2) for k in range(PREAMBLE_UI)]
        self.prbs = list(lanemeas.prbs7(prbs_bits + 8, seed=0x7F))
        serial = [0, 0, 0, 0] + preamble + self.prbs
        serial += self.prbs[: (-len(serial)) % 4]
        self.serial = serial
        # The serializer repeats the last group once the word streams stop
        self.sent = serial + serial[-4:] * (TAIL_UI // 4 + 4)
        self.prbs_start = 4 + PREAMBLE_UI
        self.words = split_words(serial)
        self.aggressors = [
            [0, 0, 0, 0] + preamble + list(lanemeas.prbs7(prbs_bits + 8, seed=0x35)),
            [0, 0, 0, 0] + preamble + list(lanemeas.prbs7(prbs_bits + 8, seed=0x0B)),
        ]
        self.t_end = self.t_tx_start + (len(serial) + TAIL_UI) * UI
        self.t_gate_open = self.t_tx_start + (4 + PREAMBLE_UI // 2) * UI
        self.t_rx_rstb = self.t_gate_open + 4 * TCK


def lane_deck(plan, paths, trim_data, trim_strobe, data_code, strobe_code, probes, out_file):
    vdd = plan.vdd
    d = ""
    d += f"* Gurd transistor lane\n.include {paths['header']}\n.include {paths['netlist']}\n.include {paths['channel']}\n"
    d += drivers()

    # Supplies, one per energy group
    for name in ("txb", "rxb", "txs", "rxs", "div", "agg", "bench"):
        d += supply(name, f"vdd_{name}")

    # Bench clock and controls
    n_ck = int(plan.t_end / TCK) + 2
    ck_bits = [1, 0] * n_ck
    d += driven("ck", "ck_tx", ck_bits, plan.t_ck0 - UI, UI, vdd)
    d += driven("ckb", "ckb_tx", [1 - b for b in ck_bits], plan.t_ck0 - UI, UI, vdd)
    d += step_input("rstbtx", "rstb_tx", plan.t_rstb_tx, vdd)
    d += "Xdiv ck_tx ckb_tx rstb_tx vdd_div ck2 ck2b vdd_div 0 tx_div2\n"
    # Seven more lanes' 4:2 clock pins, the memory RTL and the trunk to nine lanes
    tx_clock_load = 14 * TX_MUX_CK_PIN_F + 5e-15 + TX_CLOCK_TRUNK_F
    d += f"Cdiv_ck2 ck2 0 {tx_clock_load:.3e}\nCdiv_ck2b ck2b 0 {tx_clock_load:.3e}\n"

    # Data and strobe transmitters
    # Word streams change on ck falling edges, a quarter of a ck2 period from any capture
    t_word0 = plan.t_tx_start
    d += transmitter("td", plan.words, t_word0, vdd, "vdd_txb", "ck_tx", "ckb_tx", "ck2", "ck2b",
                     "vdd_txb", "dcp_hb", "dcn")
    strobe_words = [[1] * len(plan.words[0]), [0] * len(plan.words[0]),
                    [1] * len(plan.words[0]), [0] * len(plan.words[0])]
    d += transmitter("ts", strobe_words, t_word0, vdd, "vdd_txs", "ck_tx", "ckb_tx", "ck2", "ck2b",
                     "vdd_txs", "scp_hb", "scn")

    # Neighbours of the data coil
    t_agg0 = plan.t_tx_start + 6 * TCK
    d += aggressor("a1", plan.aggressors[0], t_agg0, vdd, "vdd_agg", "vdd_agg", "a1cp_hb", "a1n")
    d += aggressor("a2", plan.aggressors[1], t_agg0 + UI / 2, vdd, "vdd_agg", "vdd_agg", "a2cp_hb", "a2n")

    # Channels
    for lane in ("d", "s", "a1", "a2"):
        d += f"Vsense_{lane} {lane}cp_hb {lane}cp 0\n"
    d += "Xchd dcp dcn rxdp rxdn a1cp a1n nr1p nr1n a2cp a2n nr2p nr2n coil_channel\n"
    for node in ("nr1p", "nr1n", "nr2p", "nr2n"):
        d += f"Rload_{node} {node} 0 10k\n"
    d += "Xchs scp scn rxsp rxsn 0 0 sn1p sn1n 0 0 sn2p sn2n coil_channel\n"
    for node in ("sn1p", "sn1n", "sn2p", "sn2n"):
        d += f"Rload_{node} {node} 0 10k\n"

    # Data receiver, replica and sampling
    d += receiver("rd", "rxdp", "rxdn", tied(code_pins(trim_data), "vdd_rxb"), "vdd_rxb", "dq", "dqb", "vdd_rxb")
    d += "Xrdg dq vdd_rxb vdd_rxb dqg vdd_rxb 0 rx_gate\n"
    d += "Xrdc dqg dqc dqcb vdd_rxb 0 rx_clkbuf\n"
    d += f"Xrdk dqc {tied(code_pins(data_code), 'vdd_rxb')} dsin vdd_rxb 0 rx_deskew\n"
    d += "Xrds dsin ck ckb qr qf vdd_rxb 0 rx_sampler\n"
    d += "Xrdr qr ck2r ck2rb r0 r1 vdd_rxb 0 rx_demux2\n"
    d += "Xrdf qf ck2r ck2rb f0 f1 vdd_rxb 0 rx_demux2\n"
    for node in ("r0", "r1", "f0", "f1"):
        d += f"Crtl_{node} {node} 0 {RTL_PIN_F:.3e}\n"

    # Strobe receiver, gate, delay and clock tree
    d += receiver("rs", "rxsp", "rxsn", tied(code_pins(trim_strobe), "vdd_rxs"), "vdd_rxs", "sq", "sqb", "vdd_rxs")
    d += step_input("gateen", "gate_en", plan.t_gate_open, vdd)
    d += step_input("gaterstb", "gate_rstb", plan.t_tx_start, vdd)
    d += step_input("rxrstb", "rx_rstb", plan.t_rx_rstb, vdd)
    d += "Xrsg sq gate_en gate_rstb sqg vdd_rxs 0 rx_gate\n"
    d += f"Xrsk sqg {tied(code_pins(strobe_code), 'vdd_rxs')} sqd vdd_rxs 0 rx_deskew\n"
    d += "Xrsc sqd ck ckb vdd_rxs 0 rx_clkbuf\n"
    # Seven more bits' sampler clock pins and the array wire
    d += f"Carray_ck ck 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.3e}\n"
    d += f"Carray_ckb ckb 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.3e}\n"
    d += "Xrsd ck ckb rx_rstb ck2r ck2rb vdd_rxs 0 rx_div2\n"
    d += f"Carray_ck2 ck2r 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.3e}\n"
    d += f"Carray_ck2b ck2rb 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.3e}\n"

    # Analysis
    d += transient(plan.t_end, TMAX, probes, out_file, "lane")
    return d


PROBES = [
    "v(td_ser)", "v(rxdp)", "v(rxdn)", "v(rd_op)", "v(rd_on)", "v(dq)", "v(dsin)",
    "v(ck)", "v(ckb)", "v(ck2r)", "v(r0)", "v(r1)", "v(f0)", "v(f1)", "v(sq)",
    "i(vtxb)", "i(vrxb)", "i(vtxs)", "i(vrxs)", "i(vdiv)",
    "i(vagg)", "i(vsense_d)", "i(vsense_s)", "i(vsense_a1)", "i(vsense_a2)",
]


def run_lane_deck(deck_text, name, workdir, tmax=TMAX):
    """Run a deck at its step cap, and once more at the tighter one if the step collapsed."""
    try:
        return run_ngspice(deck_text, name, workdir)
    except StepCollapse as error:
        log(f"{name}: {error}; running again with the step capped at {TMAX_RETRY}")
        tight = deck_text.replace(f" 0 {tmax}\n", f" 0 {TMAX_RETRY}\n")
        return run_ngspice(tight, f"{name}_retry", workdir)


def run_ngspice(deck_text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    logfile = workdir / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = logfile.read_text(errors="replace")
    if "Timestep too small" in text:
        raise StepCollapse(f"ngspice run {name} stopped with its time step too small; see {logfile}")
    if result.returncode != 0 or "complete" not in text.split("Simulation interrupted")[0]:
        tail = "\n".join(text.splitlines()[-15:])
        raise LaneError(f"ngspice run {name} failed (exit {result.returncode}); see {logfile}\n{tail}")
    for marker in ("Error", "error:", "Timestep too small"):
        for line in text.splitlines():
            if marker in line and "errors" not in line.lower():
                raise LaneError(f"ngspice run {name} reported '{line.strip()}'; see {logfile}")
    return cpu


# Channel

def make_channel(workdir):
    out = workdir / "channel"
    out.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, "-m", "channel", "--out", str(out),
                             "--sections", str(CHANNEL_SECTIONS)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LaneError(f"channel generation failed:\n{result.stdout}\n{result.stderr}")
    sys.stderr.write(result.stdout)
    channel = out / "channel.sp"
    if not channel.exists():
        raise LaneError(f"channel generation wrote no {channel}")
    return channel


# Coil-referenced trim

TRIM_STEP_COARSE = 200e-12
TRIM_STEP_FINE = 250e-12
TRIM_SETTLE = 1.2e-9


def coarse_schedule():
    """Up from 0 to 127 and down again in steps of 8, each step judged at its end."""
    up = list(range(0, 128, 8)) + [127]
    down = list(range(127, -1, -8)) + [0]
    return [(0, False)] + [(c, True) for c in up] + [(c, True) for c in down], len(up)


def fine_schedule(up_coarse, down_coarse):
    """Single steps into each trip, each segment started from the rail that sets the comparator state.

    The approach from the rail goes in unjudged steps of 8, because a large code jump kicks the
    preamp load hard enough to trip the comparator on its own. For the same reason a coarse trip
    can come early, so each fine segment runs a whole coarse step past it.
    """
    low = max(up_coarse - 12, 0)
    high = min(down_coarse + 12, 127)
    up = list(range(low, min(up_coarse + 8, 127) + 1))
    down = list(range(high, max(down_coarse - 8, 0) - 1, -1))
    rise = [(c, False) for c in range(0, low, 8)]
    fall = [(c, False) for c in range(127, high, -8)]
    return rise + [(c, True) for c in up] + fall + [(c, True) for c in down], len(up)


def trim_deck(paths, vdd, schedules, step, out_file):
    """Both receivers behind their coils, transmitters static, each trim code stepped from its own schedule."""
    d = f"* Gurd coil-referenced trim\n.include {paths['header']}\n.include {paths['netlist']}\n.include {paths['channel']}\n"
    d += drivers()
    d += supply("tx", "vdd_tx") + supply("rx", "vdd_rx") + supply("bench", "vdd_bench")

    # Static transmitters: the bridges carry steady current, so the coils see no edge
    for prefix in ("td", "ts"):
        d += f"X{prefix}pd vdd_tx vdd_tx {prefix}_p {prefix}_n vdd_tx 0 tx_predrv\n"
        d += iref(f"{prefix}hb", f"{prefix}_iref", "vdd_tx")
        d += f"X{prefix}hb {prefix}_p {prefix}_n vdd_tx {prefix}_iref {prefix}cp {prefix}cn vdd_tx 0 tx_hbridge\n"
    d += "Xchd tdcp tdcn rxdp rxdn 0 0 n1p n1n 0 0 n2p n2n coil_channel\n"
    d += "Xchs tscp tscn rxsp rxsn 0 0 n3p n3n 0 0 n4p n4n coil_channel\n"
    for node in ("n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "n4p", "n4n"):
        d += f"Rload_{node} {node} 0 10k\n"

    # Code schedules, the first step held for the settle time
    for key, prefix, q in (("data", "rd", "dq"), ("strobe", "rs", "sq")):
        codes = [c for c, _ in schedules[key]]
        for k in range(7):
            bits = [(c >> (6 - k)) & 1 for c in codes]
            d += driven(f"{prefix}code{k}", f"{prefix}_code{k}", bits, TRIM_SETTLE - step, step, vdd)
        nodes = " ".join(f"{prefix}_code{k}" for k in range(7))
        d += receiver(prefix, f"rx{key[0]}p", f"rx{key[0]}n", nodes, "vdd_rx", q, f"{q}b", "vdd_rx")
        d += f"Cload_{q} {q} 0 1f\n"
    steps = max(len(schedule) for schedule in schedules.values())
    t_end = TRIM_SETTLE + steps * step
    d += transient(t_end, TMAX_QUIET, ["v(dq)", "v(sq)"], out_file, "trim")
    return d


def trip_codes(t, q, schedule, n_up, step, vth):
    """Codes at which q first rises in the up segment and first falls in the down segment."""
    ends = TRIM_SETTLE + np.arange(len(schedule)) * step - 0.1 * step
    level = np.interp(ends, t, q) > vth
    judged = [(k, code) for k, (code, judge) in enumerate(schedule) if judge]
    up = [(k, code) for k, code in judged[:n_up]]
    down = [(k, code) for k, code in judged[n_up:]]
    if level[up[0][0]]:
        raise LaneError(f"trim: the comparator was already high at code {up[0][1]}")
    rising = [code for k, code in up if level[k]]
    falling = [code for k, code in down if not level[k]]
    if not rising:
        raise LaneError("trim: the comparator never tripped high on the rising code sweep")
    if not falling:
        raise LaneError("trim: the comparator never tripped low on the falling code sweep")
    if falling[0] == down[0][1] and falling[0] < 127:
        raise LaneError(f"trim: the falling sweep began at code {falling[0]}, already past the trip")
    return rising[0], falling[0]


def run_trim(paths, workdir, vdd):
    cpu = 0.0
    coarse, n_coarse = coarse_schedule()
    out = workdir / "trim_coarse.txt"
    cpu += run_lane_deck(trim_deck(paths, vdd, {"data": coarse, "strobe": coarse}, TRIM_STEP_COARSE, out.name),
                         "trim_coarse", workdir, TMAX_QUIET)
    t, cols = lanemeas.read_waveforms(out, ["v(dq)", "v(sq)"])
    brackets = {key: trip_codes(t, cols[col], coarse, n_coarse, TRIM_STEP_COARSE, vdd / 2)
                for key, col in (("data", "v(dq)"), ("strobe", "v(sq)"))}

    fine = {key: fine_schedule(*brackets[key]) for key in brackets}
    out = workdir / "trim_fine.txt"
    cpu += run_lane_deck(trim_deck(paths, vdd, {key: fine[key][0] for key in fine}, TRIM_STEP_FINE, out.name),
                         "trim_fine", workdir, TMAX_QUIET)
    t, cols = lanemeas.read_waveforms(out, ["v(dq)", "v(sq)"])
    result = {}
    for key, col in (("data", "v(dq)"), ("strobe", "v(sq)")):
        up, down = trip_codes(t, cols[col], fine[key][0], fine[key][1], TRIM_STEP_FINE, vdd / 2)
        result[key] = (up, down, (up + down + 1) // 2)
        log(f"trim {key}: rising trip at code {up}, falling trip at code {down}, midpoint {result[key][2]}")
    return result, cpu


# Demux readout

def serial_from_demux(t, cols, vdd, t_from, t_to):
    """Bits read by the host at the opposite ck2 edge, ordered by their sampling time at the sampler."""
    ck2 = cols["v(ck2r)"]
    rising = crossings(t, ck2, vdd / 2, +1)
    falling = crossings(t, ck2, vdd / 2, -1)
    samples = []
    # q0 is captured on ck2 rising and read on ck2 falling; q1 the reverse
    for node, read_edges, sampled_before in (
        ("v(r0)", falling, 2 * TCK), ("v(r1)", rising, 2 * TCK),
        ("v(f0)", falling, 1.5 * TCK), ("v(f1)", rising, 1.5 * TCK),
    ):
        edges = read_edges[(read_edges > t_from) & (read_edges < t_to)]
        bits = lanemeas.sample_bits(t, cols[node], edges - 2e-12, vdd / 2)
        samples += [(te - sampled_before, int(b)) for te, b in zip(edges, bits)]
    samples.sort()
    return [b for _, b in samples], [ts for ts, _ in samples]


def crossings(t, v, level, sign):
    """Crossings of level in one direction: +1 rising, -1 falling."""
    times = lanemeas.crossings(t, v, level)
    slope = np.interp(times + 0.1e-12, t, v) - np.interp(times - 0.1e-12, t, v)
    return times[np.sign(slope) == sign]


def data_edges(t, ser, vdd, t_from):
    times = []
    signs = []
    for sign in (+1, -1):
        cross = crossings(t, ser, vdd / 2, sign)
        cross = cross[cross > t_from]
        times += list(cross)
        signs += [sign] * len(cross)
    order = np.argsort(times)
    return np.array(times)[order], np.array(signs)[order]


def measure(plan, wave, vdd, cpu, bits_simulated):
    names = PROBES
    t, cols = lanemeas.read_waveforms(wave, names)
    figures = {}

    # Transmit edges after the preamble
    ser = cols["v(td_ser)"]
    ser_rise = crossings(t, ser, vdd / 2, +1)
    ser_rise = ser_rise[ser_rise > plan.t_tx_start]
    if len(ser_rise) == 0:
        raise LaneError("the serializer output never toggled")
    t_first = ser_rise[0]
    t_prbs = t_first + (plan.prbs_start - 4) * UI - UI / 2
    edges, signs = data_edges(t, ser, vdd, t_prbs)
    t_last = edges[-1]

    # Pulse at the preamp input and eye height at its output
    vin = cols["v(rxdp)"] - cols["v(rxdn)"]
    delay_in = lanemeas.find_delay(t, vin, edges, signs, 120e-12)
    figures["pulse_mv"] = lanemeas.pulse_mv(t, vin, edges + delay_in, signs, UI / 2)
    vout = cols["v(rd_op)"] - cols["v(rd_on)"]
    delay_out = lanemeas.find_delay(t, vout, edges, signs, 160e-12)
    height = lanemeas.eye_height(t, vout, edges + delay_out, signs, UI / 2, t_prbs + delay_out)
    figures["eye_height_mv"] = height.opening_mv
    figures["eye_height_pos_mv"] = height.positive_opening_mv
    figures["eye_height_neg_mv"] = height.negative_opening_mv

    # Eye at the sampler input against the delayed strobe
    eye = lanemeas.eye_width(t, cols["v(dsin)"], cols["v(ck)"], UI, vdd / 2, t_prbs + delay_out + 100e-12)
    figures["eye_width_ui"] = eye.width_ui
    figures["setup_ps"] = eye.setup_ps
    figures["hold_ps"] = eye.hold_ps
    figures["centre_offset_ps"] = eye.centre_ps

    # Bits at the demux outputs
    received, _ = serial_from_demux(t, cols, vdd, t_prbs + 1e-9, t[-1] - 0.3e-9)
    errors, compared, offset = lanemeas.compare_bits(plan.sent, received, min_bits=min(254, bits_simulated))
    figures["errors"] = errors
    figures["bits"] = compared

    # Energy over the PRBS run
    t0, t1 = t_prbs, t_last
    bits = int(round((t1 - t0) / UI))
    currents = [cols["i(vtxb)"], cols["i(vrxb)"], cols["i(vtxs)"], cols["i(vrxs)"], cols["i(vdiv)"]]
    weights = [1.0, 1.0, 1 / 8, 1 / 8, 1 / 8]
    figures["energy_pj"] = lanemeas.energy_pj(t, currents, [vdd] * 5, t0, t1, weights, bits)
    for label, column, weight in (("energy_tx_pj", "i(vtxb)", 1.0), ("energy_rx_pj", "i(vrxb)", 1.0),
                                  ("energy_strobe_pj", None, 1 / 8)):
        if column:
            figures[label] = lanemeas.energy_pj(t, [cols[column]], [vdd], t0, t1, [weight], bits)
        else:
            figures[label] = lanemeas.energy_pj(t, [cols["i(vtxs)"], cols["i(vrxs)"], cols["i(vdiv)"]],
                                                [vdd] * 3, t0, t1, [weight] * 3, bits)

    # Steady bridge currents, the median magnitude over the PRBS run
    window = (t > t0) & (t < t1)
    for lane, label in (("d", "data"), ("s", "strobe"), ("a1", "neighbour1"), ("a2", "neighbour2")):
        figures[f"tail_{label}_ma"] = 1e3 * float(np.median(np.abs(cols[f"i(vsense_{lane})"][window])))

    figures["cpu_s_per_bit"] = cpu / bits_simulated
    return figures, eye


def main():
    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = env("PDK_ROOT")
    (workdir / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    log(f"corner {corner}, vdd {vdd} V, temp {env('SIGNOFF_TEMP')} C, "
        f"rc_scale {env('SIGNOFF_RC_SCALE')}, gap {env('SIGNOFF_GAP_UM')} um")

    paths = {"header": env("SIGNOFF_HEADER"), "netlist": env("SIGNOFF_NETLIST")}
    log("generating the channel")
    paths["channel"] = str(make_channel(workdir))

    log("trimming both receivers through their coils")
    trim, cpu_trim = run_trim(paths, workdir, vdd)

    # Probe run at the starting deskew code
    log(f"probe run: {PROBE_BITS} PRBS bits at data code {DATA_CODE_START}, strobe code {STROBE_CODE}")
    probe_plan = Plan(PROBE_BITS, vdd)
    wave = workdir / "probe.txt"
    deck = lane_deck(probe_plan, paths, trim["data"][2], trim["strobe"][2], DATA_CODE_START, STROBE_CODE,
                     PROBES, wave.name)
    cpu_probe = run_lane_deck(deck, "probe", workdir)
    t, cols = lanemeas.read_waveforms(wave, ["v(dsin)", "v(ck)", "v(td_ser)"])
    rise = crossings(t, cols["v(td_ser)"], vdd / 2, +1)
    # Judge the probe eye from the second half of the preamble on
    t_settled = rise[rise > probe_plan.t_tx_start][0] + PREAMBLE_UI // 2 * UI
    eye = lanemeas.eye_width(t, cols["v(dsin)"], cols["v(ck)"], UI, vdd / 2, t_settled)
    log(f"probe eye: width {eye.width_ui:.3f} UI, centre offset {eye.centre_ps:.1f} ps")
    log("sweeping the deskew line over its codes")
    deskew_ps, cpu_sweep = delay_table(paths, workdir, vdd)
    data_code = pick_code(deskew_ps, eye.centre_ps, DATA_CODE_START)
    log(f"data deskew code {data_code}")

    # Full run
    log(f"full run: {PREAMBLE_UI} UI preamble and {PRBS_BITS} PRBS7 bits")
    plan = Plan(PRBS_BITS, vdd)
    wave = workdir / "lane.txt"
    deck = lane_deck(plan, paths, trim["data"][2], trim["strobe"][2], data_code, STROBE_CODE, PROBES, wave.name)
    cpu = run_lane_deck(deck, "lane", workdir)
    bits_simulated = len(plan.serial)
    figures, eye = measure(plan, wave, vdd, cpu, bits_simulated)
    figures["trim_data_code"] = trim["data"][2]
    figures["trim_strobe_code"] = trim["strobe"][2]
    figures["data_code"] = data_code
    figures["strobe_code"] = STROBE_CODE
    figures["cpu_s_trim_probe"] = cpu_trim + cpu_probe + cpu_sweep
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


SWEEP_CODES = (0, 32, 64, 96, 127)
SAMPLER_D_PIN_F = 0.64e-15


def delay_sweep_deck(paths, vdd, out_file):
    """Five deskew lines at spread codes, driven together by edges 1 ns apart.

    The edges are spaced wider than the longest delay, so each output edge pairs with its own input edge.
    """
    d = f"* Gurd deskew sweep\n.include {paths['header']}\n.include {paths['netlist']}\n"
    d += drivers()
    d += supply("dly", "vdd_dly") + supply("bench", "vdd_bench")
    t0 = 3 * RAMP
    d += driven("in", "dly_in", [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8, t0, UI, vdd)
    for code in SWEEP_CODES:
        d += f"Xdk{code} dly_in {tied(code_pins(code), 'vdd_dly')} dly{code} vdd_dly 0 rx_deskew\n"
        d += f"Cload{code} dly{code} 0 {SAMPLER_D_PIN_F:.3e}\n"
    probes = ["v(dly_in)"] + [f"v(dly{code})" for code in SWEEP_CODES]
    t_end = t0 + 34 * UI
    d += transient(t_end, TMAX, probes, out_file, "sweep")
    return d, probes, t0


def delay_table(paths, workdir, vdd):
    """Deskew delay of every code in ps, interpolated between the simulated codes."""
    out = workdir / "sweep.txt"
    deck, probes, t0 = delay_sweep_deck(paths, vdd, out.name)
    cpu = run_lane_deck(deck, "sweep", workdir)
    t, cols = lanemeas.read_waveforms(out, probes)
    start = t0 + 4 * UI
    delays = []
    for code in SWEEP_CODES:
        edges = []
        for sign in (+1, -1):
            inputs = crossings(t, cols["v(dly_in)"], vdd / 2, sign)
            outputs = crossings(t, cols[f"v(dly{code})"], vdd / 2, sign)
            inputs = inputs[(inputs > start) & (inputs < t[-1] - 6 * UI)]
            if len(inputs) == 0 or len(outputs) == 0:
                raise LaneError(f"delay sweep: no edges at code {code}")
            # Pair each input edge with the first output edge of the same sign after it
            after = np.searchsorted(outputs, inputs)
            if after.max() >= len(outputs):
                raise LaneError(f"delay sweep: an input edge at code {code} has no output edge")
            edges.append(np.mean(outputs[after] - inputs))
        delays.append(1e12 * np.mean(edges))
    if np.any(np.diff(delays) <= 0):
        raise LaneError(f"delay sweep: the delay does not rise with the code: {np.round(delays, 1)}")
    log("deskew delay at codes " + ", ".join(f"{c}: {v:.1f} ps" for c, v in zip(SWEEP_CODES, delays)))
    return np.interp(np.arange(128), SWEEP_CODES, delays), cpu


def pick_code(deskew_ps, centre_ps, code):
    """Code that puts the data eye centre on the strobe edge, of the whole-UI choices nearest mid-range."""
    ui_ps = UI * 1e12
    target = deskew_ps[code] - centre_ps
    choices = []
    for k in range(-3, 4):
        wanted = target + k * ui_ps
        best = int(np.argmin(np.abs(deskew_ps - wanted)))
        if abs(deskew_ps[best] - wanted) <= 0.1 * ui_ps:
            choices.append(best)
    if not choices:
        raise LaneError("no deskew code brings the eye centre to the strobe edge")
    return min(choices, key=lambda c: abs(c - 64))


if __name__ == "__main__":
    try:
        main()
    except (LaneError, lanemeas.MeasurementError) as error:
        print(f"[lane] error: {error}", file=sys.stderr)
        sys.exit(1)
