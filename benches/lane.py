#!/usr/bin/env python3
"""Transistor lane bench"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import codes as pins  # noqa: E402
import lanemeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TAG = "lane"

UI = 125e-12
TCK = 2 * UI
PREAMBLE_UI = 64
PRBS_PERIOD = 127
TAIL_UI = 16
RAMP = 300e-12
CHANNEL_SECTIONS = 5

# Integration settings, chosen on a full lane at ff_cold. Gear capped at 3 to 5 ps collapsed
# the first lane's trim deck there, and took twice the CPU of trap.
METHOD = "trap"
RELTOL = 1e-3
TMAX = "2p"

# Clock pin load of one tx_mux2 from its gate area: 17 fins on ck and 17 on ckb, each
# L = 20 nm by (2 HFIN + TFIN) = 70.5 nm, at eps_ox / EOT = 34.5 mF/m2 (EOT 1 nm) plus
# CGSO + CGDO = 0.32 nF/m of width, which is 0.071 fF a fin.
FIN_WIDTH = 2 * 32e-9 + 6.5e-9
GATE_F_PER_FIN = 3.9 * 8.854e-12 / 1e-9 * 20e-9 * FIN_WIDTH + 2 * 1.6e-10 * FIN_WIDTH
TX_MUX_CK_PIN_F = 17 * GATE_F_PER_FIN
TX_CLOCK_TRUNK_F = 120e-15
SAMPLER_CK_PIN_F = 0.6e-15
DEMUX_CK_PIN_F = 0.3e-15
ARRAY_WIRE_F = 40e-15
RTL_PIN_F = 1e-15
RTL_CLOCK_F = 2e-15

WIRE = "wire_scale"
FRONT = "wire_scale*front_wire_scale"

PROBES = [
    "v(td_ser)", "v(rxdp)", "v(rxdn)", "v(rd_op)", "v(rd_on)", "v(dq)", "v(dsin)",
    "v(ck)", "v(ckb)", "v(ck2r)", "v(r0)", "v(r1)", "v(f0)", "v(f1)", "v(sq)", "v(ts_ser)",
    "i(vtxb)", "i(vrxb)", "i(vtxs)", "i(vrxs)", "i(vdiv)",
    "i(vagg)", "i(vsense_d)", "i(vsense_s)", "i(vsense_a1)", "i(vsense_a2)",
]

# Energy groups: the data bit on both dies in full, the strobe path shared by eight bits
ENERGY_SUPPLIES = ["i(vtxb)", "i(vrxb)", "i(vtxs)", "i(vrxs)", "i(vdiv)"]
ENERGY_WEIGHTS = [1.0, 1.0, 1 / 8, 1 / 8, 1 / 8]


class LaneError(bl.BenchError):
    pass


def log(message):
    bl.log(TAG, message)


def joins(nets, scale=WIRE):
    """Wire load on nets that join two blocks."""
    return "".join(bl.wire(net, scale) for net in nets)


# Bench netlist pieces

def receiver(prefix, inp, inn, trim_code, hys_code, supply, out_q, out_qb):
    """Preamp, trim DAC and hysteresis comparator of one receiver."""
    trim = bl.tied(pins.trim_pins(trim_code), supply)
    hys = bl.tied([(hys_code >> 1) & 1, hys_code & 1], supply)
    text = (
        bl.iref(f"{prefix}pa", f"{prefix}_iref_pa", supply, RAMP)
        + bl.iref(f"{prefix}dac", f"{prefix}_iref_dac", supply, RAMP)
        + bl.iref(f"{prefix}hy", f"{prefix}_iref_hy", supply, RAMP)
        + f"X{prefix}pa {inp} {inn} {supply} {prefix}_iref_pa {prefix}_tp {prefix}_tn {prefix}_op {prefix}_on "
          f"{supply} 0 rx_preamp\n"
        + f"X{prefix}dac {trim} {supply} {prefix}_iref_dac {prefix}_tp {prefix}_tn {supply} 0 rx_trimdac\n"
        + f"X{prefix}hy {prefix}_op {prefix}_on {supply} {prefix}_iref_hy {hys} {out_q} {out_qb} {supply} 0 rx_hyst\n"
    )
    return text + joins([inp, inn, f"{prefix}_tp", f"{prefix}_tn", f"{prefix}_op", f"{prefix}_on",
                         out_q, out_qb], FRONT)


def bridge(prefix, serial, supply, coilp, coiln, ramp=RAMP):
    """Predriver and H-bridge from a serial stream, the reference steady from the start if ramp is None."""
    return (
        f"X{prefix}pd {serial} {supply} {prefix}_p {prefix}_n {supply} 0 tx_predrv\n"
        + bl.iref(f"{prefix}hb", f"{prefix}_iref", supply, ramp)
        + f"X{prefix}hb {prefix}_p {prefix}_n {supply} {prefix}_iref {coilp} {coiln} {supply} 0 tx_hbridge\n"
        + joins([serial, f"{prefix}_p", f"{prefix}_n", coilp, coiln])
    )


def data_transmitter(prefix, words, t_word0, vdd, supply, coilp, coiln, ramp=RAMP):
    """Serializer 4:2:1, predriver and H-bridge of one lane fed by four 2 Gb/s streams."""
    text = ""
    for k in range(4):
        text += bl.driven(f"{prefix}d{k}", f"{prefix}_d{k}", words[k], t_word0, 2 * TCK, vdd)
    text += (
        f"X{prefix}m4a ck2 ck2b {prefix}_d0 {prefix}_d2 {prefix}_ev {supply} 0 tx_mux2\n"
        f"X{prefix}m4b ck2 ck2b {prefix}_d1 {prefix}_d3 {prefix}_od {supply} 0 tx_mux2\n"
        f"X{prefix}m2 ck_tx ckb_tx {prefix}_ev {prefix}_od {prefix}_ser {supply} 0 tx_mux2\n"
    )
    text += joins([f"{prefix}_d{k}" for k in range(4)] + [f"{prefix}_ev", f"{prefix}_od"])
    return text + bridge(prefix, f"{prefix}_ser", supply, coilp, coiln, ramp)


def strobe_transmitter(prefix, supply, coilp, coiln):
    """Strobe serializer with its static 4:2 words (1010) tied at the 2:1 inputs."""
    # The 4:2 muxes stay as their clock pin load, so the divider sees the same edges
    text = (f"Cm4_{prefix}_ck2 ck2 0 {2 * TX_MUX_CK_PIN_F:.4e}\n"
            f"Cm4_{prefix}_ck2b ck2b 0 {2 * TX_MUX_CK_PIN_F:.4e}\n")
    text += f"X{prefix}m2 ck_tx ckb_tx {supply} 0 {prefix}_ser {supply} 0 tx_mux2\n"
    return text + bridge(prefix, f"{prefix}_ser", supply, coilp, coiln)


def aggressor(prefix, bits, t0, vdd, supply, coilp, coiln):
    """An 8 Gb/s neighbour: predriver and H-bridge from a bench stream."""
    return bl.driven(f"{prefix}s", f"{prefix}_ser", bits, t0, UI, vdd) + bridge(
        prefix, f"{prefix}_ser", supply, coilp, coiln)


def split_words(serial):
    """Four 2 Gb/s streams whose 4:2:1 serialization gives the serial bits."""
    groups = len(serial) // 4
    return [[serial[4 * g + k] for g in range(groups)] for k in range(4)]


def transmit_times(t_ck0=2 * RAMP, ck2_periods=2):
    """Bench clock start, divider release and the first word launch ck2_periods after the clock starts.

    The model's transmit deck starts earlier, but keeps the launch at the same ck2 phase.
    """
    return t_ck0, t_ck0 - UI / 2, t_ck0 + ck2_periods * 2 * TCK


def transmit_clock(t_ck0, t_rstb_tx, t_end, vdd):
    """Bench 4 GHz clock, the transmit divider and the ck2 load of the other lanes."""
    n_ck = int(t_end / TCK) + 2
    ck_bits = [1, 0] * n_ck
    d = bl.driven("ck", "ck_tx", ck_bits, t_ck0 - UI, UI, vdd)
    d += bl.driven("ckb", "ckb_tx", [1 - b for b in ck_bits], t_ck0 - UI, UI, vdd)
    d += bl.step_input("rstbtx", "rstb_tx", t_rstb_tx, vdd)
    d += "Xdiv ck_tx ckb_tx rstb_tx vdd_div ck2 ck2b vdd_div 0 tx_div2\n"
    d += joins(["ck_tx", "ckb_tx", "rstb_tx", "ck2", "ck2b"])
    # Seven more lanes' 4:2 clock pins, the memory RTL and the trunk to nine lanes
    tx_clock_load = 14 * TX_MUX_CK_PIN_F + 5e-15 + TX_CLOCK_TRUNK_F
    d += f"Cdiv_ck2 ck2 0 {tx_clock_load:.4e}\nCdiv_ck2b ck2b 0 {tx_clock_load:.4e}\n"
    return d


# Stimulus

class Plan:
    """Times and bit streams of one lane deck: preamble, then PRBS7 from phase on.

    serializer_latency is the model's, from a word launch to the 2:1 serializer output, in s.
    """

    def __init__(self, prbs_bits, vdd, serializer_latency, phase=0, seeds=(0x35, 0x0B)):
        self.vdd = vdd
        self.serializer_latency = serializer_latency
        self.t_ck0, self.t_rstb_tx, self.t_tx_start = transmit_times()
        preamble = [1 - (k % 2) for k in range(PREAMBLE_UI)]
        self.prbs_bits = prbs_bits
        self.prbs = list(lanemeas.prbs7(phase + prbs_bits, seed=0x7F))[phase:]
        serial = [0, 0, 0, 0] + preamble + self.prbs
        serial += [0] * ((-len(serial)) % 4)
        self.serial = serial
        # The serializer repeats the last group once the word streams stop
        self.sent = serial + serial[-4:] * (TAIL_UI // 4 + 4)
        self.prbs_start = 4 + PREAMBLE_UI
        self.words = split_words(serial)
        self.aggressors = [[0, 0, 0, 0] + preamble + list(lanemeas.prbs7(len(serial), seed=seed))
                           for seed in seeds]
        self.t_end = self.t_tx_start + (len(serial) + TAIL_UI) * UI
        # The strobe edge that goes out with the first preamble bit
        self.t_preamble_edge = self.t_tx_start + 4 * UI + serializer_latency

    def ui_simulated(self):
        return self.t_end / UI

    def sequence(self):
        """The data bits and the neighbours' bits with their launch times after the data's, in ps."""
        t_data = self.t_tx_start + self.serializer_latency
        t_aggressor = self.t_tx_start + 6 * TCK
        shifts = [t_aggressor - t_data, t_aggressor + UI / 2 - t_data]
        return {"bits": list(self.serial), "start": self.prbs_start,
                "neighbours": [(list(bits[:len(self.serial)]), 1e12 * shift)
                               for bits, shift in zip(self.aggressors, shifts)]}


def lane_deck(plan, paths, codes, strobe_latency, probes, out_file):
    """The whole lane with the codes of one receive bit and the strobe."""
    vdd = plan.vdd
    d = (f"* Gurd transistor lane\n.include {paths['header']}\n.include {paths['netlist']}\n"
         f".include {paths['channel']}\n")
    d += bl.drivers()

    # Supplies, one per energy group
    for name in ("txb", "rxb", "txs", "rxs", "div", "agg", "bench"):
        d += bl.supply(name, f"vdd_{name}", RAMP)

    # Bench clock and the transmit divider
    d += transmit_clock(plan.t_ck0, plan.t_rstb_tx, plan.t_end, vdd)

    # Data and strobe transmitters
    # Word streams change on ck falling edges, a quarter of a ck2 period from any capture
    d += data_transmitter("td", plan.words, plan.t_tx_start, vdd, "vdd_txb", "dcp_hb", "dcn")
    d += strobe_transmitter("ts", "vdd_txs", "scp_hb", "scn")

    # Neighbours of the data coil
    t_aggressor = plan.t_tx_start + 6 * TCK
    d += aggressor("a1", plan.aggressors[0], t_aggressor, vdd, "vdd_agg", "a1cp_hb", "a1n")
    d += aggressor("a2", plan.aggressors[1], t_aggressor + UI / 2, vdd, "vdd_agg", "a2cp_hb", "a2n")

    # Channels
    for lane in ("d", "s", "a1", "a2"):
        d += f"Vsense_{lane} {lane}cp_hb {lane}cp 0\n"
    d += "Xchd dcp dcn rxdp rxdn a1cp a1n nr1p nr1n a2cp a2n nr2p nr2n coil_channel\n"
    d += "Xchs scp scn rxsp rxsn 0 0 sn1p sn1n 0 0 sn2p sn2n coil_channel\n"
    for node in ("nr1p", "nr1n", "nr2p", "nr2n", "sn1p", "sn1n", "sn2p", "sn2n"):
        d += f"Rload_{node} {node} 0 10k\n"

    # Data receiver, replica and sampling
    d += receiver("rd", "rxdp", "rxdn", codes["trim"][0], codes["hys"], "vdd_rxb", "dq", "dqb")
    d += "Xrdg dq vdd_rxb vdd_rxb dqg vdd_rxb 0 rx_gate\n"
    d += "Xrdc dqg dqc dqcb vdd_rxb 0 rx_clkbuf\n"
    d += f"Xrdk dqc {bl.tied(pins.deskew_pins(codes['deskew'][0]), 'vdd_rxb')} dsin vdd_rxb 0 rx_deskew\n"
    d += "Xrds dsin ck ckb qr qf vdd_rxb 0 rx_sampler\n"
    d += "Xrdr qr ck2r ck2rb r0 r1 vdd_rxb 0 rx_demux2\n"
    d += "Xrdf qf ck2r ck2rb f0 f1 vdd_rxb 0 rx_demux2\n"
    d += joins(["dqg", "dqc", "dqcb", "dsin", "qr", "qf"])
    for node in ("r0", "r1", "f0", "f1"):
        d += f"Crtl_{node} {node} 0 {RTL_PIN_F:.3e}\n"

    # Strobe receiver, gate, delay and clock tree
    t_gate_open = plan.t_preamble_edge + strobe_latency + codes["gate_open_ui"] * UI
    t_divider = t_gate_open + codes["divider_release_ui"] * UI
    d += receiver("rs", "rxsp", "rxsn", codes["trim"][8], codes["hys"], "vdd_rxs", "sq", "sqb")
    d += bl.step_input("gateen", "gate_en", t_gate_open, vdd)
    d += bl.step_input("gaterstb", "gate_rstb", plan.t_tx_start, vdd)
    d += bl.step_input("rxrstb", "rx_rstb", t_divider, vdd)
    d += "Xrsg sq gate_en gate_rstb sqg vdd_rxs 0 rx_gate\n"
    d += f"Xrsk sqg {bl.tied(pins.deskew_pins(codes['strobe_delay']), 'vdd_rxs')} sqd vdd_rxs 0 rx_deskew\n"
    d += "Xrsc sqd ck ckb vdd_rxs 0 rx_clkbuf\n"
    d += "Xrsd ck ckb rx_rstb ck2r ck2rb vdd_rxs 0 rx_div2\n"
    d += joins(["gate_en", "gate_rstb", "rx_rstb", "sqg", "sqd", "ck", "ckb", "ck2r", "ck2rb"])
    # Seven more bits' sampler and demux clock pins and the array wire
    d += f"Carray_ck ck 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.4e}\n"
    d += f"Carray_ckb ckb 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.4e}\n"
    d += f"Carray_ck2 ck2r 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.4e}\n"
    d += f"Carray_ck2b ck2rb 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.4e}\n"

    d += bl.transient(plan.t_end, TMAX, probes, out_file, "lane", method=METHOD, reltol=RELTOL)
    return d


# Measurement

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


def prbs_window(plan, t, ser, vdd):
    """Start of the PRBS run at the serializer, half a UI before its first bit."""
    rise = crossings(t, ser, vdd / 2, +1)
    rise = rise[rise > plan.t_tx_start]
    if len(rise) == 0:
        raise LaneError("the serializer output never toggled")
    # The first rise is the first preamble bit, four zeros after the word streams start
    return rise[0] + (plan.prbs_start - 4) * UI - UI / 2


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


def prbs_errors(plan, received):
    """Errors and bits compared over the PRBS run, after aligning the received bits to those sent."""
    _, _, offset = lanemeas.compare_bits(plan.sent, received, min_bits=1)
    index = offset + np.arange(len(received))
    inside = (index >= plan.prbs_start) & (index < plan.prbs_start + plan.prbs_bits)
    sent = np.array(plan.sent)[index[inside]]
    got = np.array(received)[inside]
    return int(np.sum(sent != got)), int(inside.sum())


def energy(t, cols, vdd, t0, t1, bits):
    """Energy per bit of the data bit and its strobe share, and of each group."""
    currents = [cols[name] for name in ENERGY_SUPPLIES]
    figures = {"energy_pj": lanemeas.energy_pj(t, currents, [vdd] * 5, t0, t1, ENERGY_WEIGHTS, bits)}
    for label, index in (("energy_tx_pj", [0]), ("energy_rx_pj", [1]), ("energy_strobe_pj", [2, 3, 4])):
        figures[label] = lanemeas.energy_pj(t, [currents[k] for k in index], [vdd] * len(index), t0, t1,
                                            [ENERGY_WEIGHTS[k] for k in index], bits)
    return figures


def measure(plan, wave, vdd):
    """Figures of one lane deck from its waveforms."""
    t, cols = lanemeas.read_waveforms(wave, PROBES)
    figures = {}

    # Transmit edges of the PRBS run
    ser = cols["v(td_ser)"]
    t_prbs = prbs_window(plan, t, ser, vdd)
    edges, signs = data_edges(t, ser, vdd, t_prbs)
    inside = edges < t_prbs + plan.prbs_bits * UI
    edges, signs = edges[inside], signs[inside]
    if len(edges) < 2:
        raise LaneError("the serializer sent no PRBS edges")
    t_last = edges[-1]

    # Pulse at the preamp input and eye height at its output
    vin = cols["v(rxdp)"] - cols["v(rxdn)"]
    delay_in = lanemeas.find_delay(t, vin, edges, signs, 120e-12)
    figures["pulse_mv"] = lanemeas.pulse_mv(t, vin, edges + delay_in, signs, UI / 2)
    vout = cols["v(rd_op)"] - cols["v(rd_on)"]
    delay_out = lanemeas.find_delay(t, vout, edges, signs, 160e-12)
    # Judge the excursions up to the last window of the PRBS run, not on into the tail
    run = t <= edges[-1] + delay_out + UI / 2 + 2e-12
    height = lanemeas.eye_height(t[run], vout[run], edges + delay_out, signs, UI / 2, t_prbs + delay_out)
    figures["eye_height_mv"] = height.opening_mv
    figures["eye_height_pos_mv"] = height.positive_opening_mv
    figures["eye_height_neg_mv"] = height.negative_opening_mv

    # Eye at the sampler input against the delayed strobe
    eye = lanemeas.eye_width(t, cols["v(dsin)"], cols["v(ck)"], UI, vdd / 2, t_prbs + delay_out + 100e-12)
    figures["eye_width_ui"] = eye.width_ui
    figures["transition_spread_ps"] = eye.spread_ps
    figures["setup_ps"] = eye.setup_ps
    figures["hold_ps"] = eye.hold_ps
    figures["centre_offset_ps"] = eye.centre_ps
    figures["centring_ui"] = abs(eye.centre_ps) / (UI * 1e12)

    # Bits at the demux outputs
    received, _ = serial_from_demux(t, cols, vdd, t_prbs, t[-1] - 0.3e-9)
    figures["errors"], figures["bits"] = prbs_errors(plan, received)

    # Energy over the PRBS run
    bits = int(round((t_last - t_prbs) / UI))
    figures.update(energy(t, cols, vdd, t_prbs, t_last, bits))
    figures["energy_bits"] = bits

    # Steady bridge currents, the median magnitude over the PRBS run
    window = (t > t_prbs) & (t < t_last)
    for lane, label in (("d", "data"), ("s", "strobe"), ("a1", "neighbour1"), ("a2", "neighbour2")):
        figures[f"tail_{label}_ma"] = 1e3 * float(np.median(np.abs(cols[f"i(vsense_{lane})"][window])))
    return figures


def combine(parts):
    """Figures of the whole lane from its decks: sums, worst cases and bit-weighted means."""
    figures = {"errors": sum(p["errors"] for p in parts), "bits": sum(p["bits"] for p in parts)}
    for name in ("pulse_mv", "eye_height_mv", "eye_height_pos_mv", "eye_height_neg_mv", "eye_width_ui",
                 "setup_ps", "hold_ps"):
        figures[name] = min(p[name] for p in parts)
    # Take the spread of the narrowest eye, which is the UI less its width
    figures["transition_spread_ps"] = UI * 1e12 * (1 - figures["eye_width_ui"])
    worst = max(parts, key=lambda p: p["centring_ui"])
    figures["centring_ui"] = worst["centring_ui"]
    figures["centre_offset_ps"] = worst["centre_offset_ps"]
    total = sum(p["energy_bits"] for p in parts)
    for name in ("energy_pj", "energy_tx_pj", "energy_rx_pj", "energy_strobe_pj"):
        figures[name] = sum(p[name] * p["energy_bits"] for p in parts) / total
    for label in ("data", "strobe", "neighbour1", "neighbour2"):
        figures[f"tail_{label}_ma"] = float(np.mean([p[f"tail_{label}_ma"] for p in parts]))
    return figures


# Transistor lane

def make_channel(workdir):
    out = Path(workdir) / "channel"
    out.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, "-m", "channel", "--out", str(out),
                             "--sections", str(CHANNEL_SECTIONS)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LaneError(f"channel generation failed:\n{result.stdout}\n{result.stderr}")
    sys.stderr.write("".join(f"[channel] {line}\n" for line in result.stdout.splitlines()))
    channel = out / "channel.sp"
    if not channel.exists():
        raise LaneError(f"channel generation wrote no {channel}")
    return str(channel)


def lane_plans(vdd, serializer_latency):
    """Two decks of one PRBS7 period each, side by side, half a period apart in the sequence."""
    bits = PRBS_PERIOD + 1
    return [Plan(bits, vdd, serializer_latency, phase=0, seeds=(0x35, 0x0B)),
            Plan(bits, vdd, serializer_latency, phase=64, seeds=(0x4D, 0x19))]


def run_decks(jobs, workdir):
    """Run (deck, name, t_end, wave) jobs side by side, one ngspice each."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(bl.run_ngspice, deck, name, workdir, t_end, wave, "lane")
                   for deck, name, t_end, wave in jobs]
        return [future.result() for future in futures]


def run(workdir, paths, corner, codes, model=None):
    """Run the transistor lane at the logic's codes and return its figures.

    corner is the settings of benchlib.setup. The serializer latency and the strobe latency to
    rx_gate's input come from the model, or from codes when there is no model.
    """
    workdir = Path(workdir)
    vdd = corner["vdd"]
    if "channel" not in paths:
        paths = dict(paths, channel=make_channel(workdir))
    source = model if model is not None else codes
    for key in ("serializer_latency_ps", "strobe_latency_ps"):
        if key not in source:
            raise LaneError(f"no {key}: run the lane with the model's parameters or the bench's codes")
    latency = source["strobe_latency_ps"] * 1e-12
    log(f"codes: trim {codes['trim'][0]} and {codes['trim'][8]}, hysteresis {codes['hys']}, "
        f"deskew {codes['deskew'][0]}, strobe delay {codes['strobe_delay']}, gate opening "
        f"{codes['gate_open_ui']} UI, divider release {codes['divider_release_ui']} UI")

    # Run both decks side by side
    plans = lane_plans(vdd, source["serializer_latency_ps"] * 1e-12)
    jobs = []
    for number, plan in enumerate(plans, 1):
        name = f"lane{number}"
        deck = lane_deck(plan, paths, codes, latency, PROBES, f"{name}.txt")
        jobs.append((deck, name, plan.t_end, f"{name}.txt"))
    log(f"two decks of {PREAMBLE_UI} UI preamble and {plans[0].prbs_bits} PRBS7 bits, side by side")
    cpu = run_decks(jobs, workdir)

    # Measure each deck, then the lane
    parts = []
    for number, plan in enumerate(plans, 1):
        part = measure(plan, workdir / f"lane{number}.txt", vdd)
        log(f"lane{number}: {part['errors']} errors in {part['bits']} bits, eye {part['eye_width_ui']:.3f} UI, "
            f"transition spread {part['transition_spread_ps']:.1f} ps, centre {part['centre_offset_ps']:.1f} ps")
        parts.append(part)
    figures = combine(parts)
    figures["cpu_s_per_ui"] = sum(cpu) / sum(plan.ui_simulated() for plan in plans)
    figures["cpu_s"] = sum(cpu)
    figures["sequences"] = [plan.sequence() for plan in plans]
    return figures
