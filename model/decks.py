"""Block characterisation decks"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402
import codes  # noqa: E402
import lane  # noqa: E402
from lane import ARRAY_WIRE_F, DEMUX_CK_PIN_F, GATE_F_PER_FIN, RTL_CLOCK_F, SAMPLER_CK_PIN_F  # noqa: E402

UI = 125e-12
T0 = 100e-12
TMAX = "2p"
FRONT = "wire_scale*front_wire_scale"
WIRE = "wire_scale"


TRIM_MID = 64
HYS_NOMINAL = 1
BRIDGE_IREF_UA = {"a": 20.0, "b": 13.0}
STEP_CODE = 72

# The neighbour's share is taken over chain a's own pulse, so the crosstalk deck's bridges take its reference
CROSSTALK_IREF_UA = BRIDGE_IREF_UA["a"]

FRONT_BITS = [0, 0] + [1, 0] * 4 + [0] * 4 + [1] * 6 + [0] * 6
CROSSTALK_BITS = [0] * 3 + [1] * 6 + [0] * 6
PATH_STROBE_BITS = [1, 0] * 8
PATH_DATA_BITS = [1, 0] * 3 + [1, 1, 0, 0, 0, 1, 0, 1, 1, 0]
DESKEW_CODES = (0, 15, 127)
DELAY_BITS = [1, 0] * 2 + [1, 1, 0, 0, 0, 1, 0]
APERTURE_OFFSETS_PS = tuple(range(8, 77, 4))
APERTURE_REFERENCES_PS = (-45.0, 85.0)
APERTURE_BITS = [0] + [1, 1, 0] * 3
SWEEP_MV = 90.0
SWEEP_STEP_MV = 1.0
COIL_OHM = 30.0
RAMP = 300e-12
TRIP_START = 2e-9
TRIP_HOLD = 150e-12

# Staircase of each hysteresis code, from zero to well past its trips at every corner (about 10,
# 15, 39 and 45 mV), so that a comparator whose hysteresis has shrunk is still measured. A trip past
# its window fails the measurement, because q then never moves.
TRIP_WINDOWS_MV = {0: (0.0, 45.0), 1: (0.0, 50.0), 2: (0.0, 75.0), 3: (0.0, 85.0)}
DC_GAIN_INPUT_V = 2e-3


# A 1 GOhm shunt on every node lets the operating point of the front end converge at ss_cold
# (-10 C), where Newton, gmin and source stepping all fail with 1 TOhm. It takes under 1 nA a node.
SHUNT = ".option rshunt=1e9\n"


def pins(levels, supply):
    return benchlib.tied(levels, supply)


def header(paths, title, channel=False):
    text = f"* {title}\n.include {paths['header']}\n.include {paths['netlist']}\n"
    if channel:
        text += f".include {paths['channel']}\n"
    return text + benchlib.drivers()


def constant_supply(name, node):
    """A supply at its value from the start, so the run begins at a settled operating point."""
    return f"V{name} {node} 0 {{vdd}}\n"


def reference(name, node, supply, microamps=20.0, ramp=None):
    """Bias reference through its 100 kOhm, ramped with the supply when the supply ramps."""
    source = f"pwl(0 0 {ramp:.3e} {microamps:g}u)" if ramp else f"dc {microamps:g}u"
    return f"Iref_{name} {supply} {node} {source}\nRref_{name} {supply} {node} 100k\n"


def hysteresis_pins(code, supply):
    return pins([(code >> 1) & 1, code & 1], supply)


def receiver(prefix, inp, inn, trim, hys, supply, en, ramp=None):
    """Preamp, trim DAC and comparator with the wire on every net between them."""
    text = (
        reference(f"{prefix}pa", f"{prefix}_iref_pa", supply, ramp=ramp)
        + reference(f"{prefix}dac", f"{prefix}_iref_dac", supply, ramp=ramp)
        + reference(f"{prefix}hy", f"{prefix}_iref_hy", supply, ramp=ramp)
        + f"X{prefix}pa {inp} {inn} {en} {prefix}_iref_pa {prefix}_tp {prefix}_tn {prefix}_op {prefix}_on "
          f"{supply} 0 rx_preamp\n"
        + f"X{prefix}dac {pins(codes.trim_pins(trim), supply)} {en} {prefix}_iref_dac {prefix}_tp {prefix}_tn "
          f"{supply} 0 rx_trimdac\n"
        + f"X{prefix}hy {prefix}_op {prefix}_on {en} {prefix}_iref_hy {hysteresis_pins(hys, supply)} "
          f"{prefix}_q {prefix}_qb {supply} 0 rx_hyst\n"
    )
    for node in (inp, inn, f"{prefix}_tp", f"{prefix}_tn", f"{prefix}_op", f"{prefix}_on"):
        text += benchlib.wire(node, FRONT)
    for node in (f"{prefix}_q", f"{prefix}_qb"):
        text += benchlib.wire(node, FRONT)
    return text


def transmitter(prefix, bits, supply, iref_ua, vdd):
    """Predriver and H-bridge from a bench-driven serial stream, into the channel's own coil."""
    text = benchlib.driven(f"{prefix}ser", f"{prefix}_ser", bits, T0, UI, vdd)
    text += f"X{prefix}pd {prefix}_ser {supply} {prefix}_p {prefix}_n {supply} 0 tx_predrv\n"
    text += reference(f"{prefix}hb", f"{prefix}_iref", supply, iref_ua)
    text += f"X{prefix}hb {prefix}_p {prefix}_n {supply} {prefix}_iref {prefix}_cph {prefix}_cnh {supply} 0 tx_hbridge\n"
    text += f"V{prefix}sense {prefix}_cph {prefix}_cp 0\nV{prefix}nsense {prefix}_cnh {prefix}_cn 0\n"
    for node in (f"{prefix}_ser", f"{prefix}_p", f"{prefix}_n", f"{prefix}_cp", f"{prefix}_cn"):
        text += benchlib.wire(node, WIRE)
    return text


def channel(prefix, txp, txn, rxp, rxn):
    """The coil channel with the neighbours' bridges static and their receive coils loaded."""
    text = (f"X{prefix}ch {txp} {txn} {rxp} {rxn} 0 0 {prefix}_n1p {prefix}_n1n 0 0 "
            f"{prefix}_n2p {prefix}_n2n coil_channel\n")
    for node in ("n1p", "n1n", "n2p", "n2n"):
        text += f"Rload_{prefix}_{node} {prefix}_{node} 0 10k\n"
    return text


# Front end: transmitter, channel and receiver at two bridge currents

def front_deck(paths, vdd, out_file, code=HYS_NOMINAL):
    d = header(paths, f"Gurd model front end, hysteresis code {code}", channel=True)
    d += SHUNT
    d += constant_supply("tx", "vdd_tx") + constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    probes = []
    for chain, iref_ua in BRIDGE_IREF_UA.items():
        d += transmitter(chain, FRONT_BITS, "vdd_tx", iref_ua, vdd)
        d += channel(chain, f"{chain}_cp", f"{chain}_cn", f"{chain}_rxp", f"{chain}_rxn")
        d += receiver(chain, f"{chain}_rxp", f"{chain}_rxn", TRIM_MID, code, "vdd_rx", "vdd_rx")
        d += f"X{chain}g {chain}_q vdd_rx vdd_rx {chain}_qg vdd_rx 0 rx_gate\n"
        d += benchlib.wire(f"{chain}_qg", WIRE)
        probes += [f"v({chain}_ser)", f"i(v{chain}sense)", f"i(v{chain}nsense)", f"v({chain}_rxp)", f"v({chain}_rxn)",
                   f"v({chain}_op)", f"v({chain}_on)", f"v({chain}_q)"]
    t_end = T0 + (len(FRONT_BITS) + 1) * UI
    d += benchlib.transient(t_end, TMAX, probes, out_file, "front")
    return d, probes, t_end


# Crosstalk: a neighbour's transistor bridge into the channel of a quiet receiver

def crosstalk_deck(paths, vdd, out_file):
    d = header(paths, "Gurd model crosstalk", channel=True)
    d += SHUNT
    d += constant_supply("tx", "vdd_tx") + constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    d += transmitter("v", [0] * 4, "vdd_tx", CROSSTALK_IREF_UA, vdd)
    d += transmitter("g", CROSSTALK_BITS, "vdd_tx", CROSSTALK_IREF_UA, vdd)
    d += "Xxch v_cp v_cn x_rxp x_rxn g_cp g_cn g_rxp g_rxn 0 0 x_n2p x_n2n coil_channel\n"
    for node in ("g_rxp", "g_rxn", "x_n2p", "x_n2n"):
        d += f"Rload_{node} {node} 0 10k\n"
    d += receiver("x", "x_rxp", "x_rxn", TRIM_MID, HYS_NOMINAL, "vdd_rx", "vdd_rx")
    d += "Xxg x_q vdd_rx vdd_rx x_qg vdd_rx 0 rx_gate\n" + benchlib.wire("x_qg", WIRE)
    probes = ["v(g_ser)", "v(x_rxp)", "v(x_rxn)", "v(x_op)", "v(x_on)"]
    t_end = T0 + (len(CROSSTALK_BITS) + 1) * UI
    d += benchlib.transient(t_end, TMAX, probes, out_file, "crosstalk")
    return d, probes, t_end


# Settle: en rises with the bridge carrying its static current

def settle_deck(paths, vdd, out_file, t_en=200e-12, t_end=8e-9):
    d = header(paths, "Gurd model settle", channel=True)
    d += SHUNT
    d += constant_supply("tx", "vdd_tx") + constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    d += benchlib.step_input("en", "en", t_en, vdd)
    d += benchlib.wire("en", WIRE)
    d += benchlib.driven("sser", "s_ser", [1, 1], T0, UI, vdd)
    d += "Xspd s_ser en s_p s_n vdd_tx 0 tx_predrv\n"
    d += reference("shb", "s_iref", "vdd_tx")
    d += "Xshb s_p s_n en s_iref s_cph s_cn vdd_tx 0 tx_hbridge\nVssense s_cph s_cp 0\n"
    for node in ("s_p", "s_n", "s_cp", "s_cn"):
        d += benchlib.wire(node, WIRE)
    d += channel("s", "s_cp", "s_cn", "s_rxp", "s_rxn")
    d += receiver("s", "s_rxp", "s_rxn", TRIM_MID, HYS_NOMINAL, "vdd_rx", "en")
    d += "Xsg s_q vdd_rx vdd_rx s_qg vdd_rx 0 rx_gate\n" + benchlib.wire("s_qg", WIRE)
    probes = ["v(en)", "i(vssense)", "v(s_op)", "v(s_on)", "v(s_q)"]
    d += benchlib.transient(t_end, TMAX, probes, out_file, "settle")
    return d, probes, t_end, t_en


# Receive paths: data replica path and strobe path from the comparator output onwards

def paths_deck(paths, vdd, out_file):
    d = header(paths, "Gurd model receive paths")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    zero = pins(codes.deskew_pins(0), "vdd_rx")

    # Data path with the replica of gate and clock buffer
    d += benchlib.driven("dq", "dq", PATH_DATA_BITS, T0, UI, vdd)
    d += "Xrdg dq vdd_rx vdd_rx dqg vdd_rx 0 rx_gate\n"
    d += "Xrdc dqg dqc dqcb vdd_rx 0 rx_clkbuf\n"
    d += f"Xrdk dqc {zero} dsin vdd_rx 0 rx_deskew\n"
    d += "Xrds dsin ck ckb qr qf vdd_rx 0 rx_sampler\n"
    for node in ("dq", "dqg", "dqc", "dqcb", "dsin", "qr", "qf"):
        d += benchlib.wire(node, WIRE)

    # Strobe path and the clock of eight bits
    d += benchlib.driven("sq", "sq", PATH_STROBE_BITS, T0, UI, vdd)
    d += "Xrsg sq vdd_rx vdd_rx sqg vdd_rx 0 rx_gate\n"
    d += f"Xrsk sqg {zero} sqd vdd_rx 0 rx_deskew\n"
    d += "Xrsc sqd ck ckb vdd_rx 0 rx_clkbuf\n"
    d += "Xrsd ck ckb vdd_rx ck2r ck2rb vdd_rx 0 rx_div2\n"
    for node in ("sq", "sqg", "sqd", "ck", "ckb", "ck2r", "ck2rb"):
        d += benchlib.wire(node, WIRE)
    d += f"Carray_ck ck 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.3e}\n"
    d += f"Carray_ckb ckb 0 {7 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.3e}\n"
    d += f"Carray_ck2 ck2r 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.3e}\n"
    d += f"Carray_ck2b ck2rb 0 {ARRAY_WIRE_F + 14 * DEMUX_CK_PIN_F + RTL_CLOCK_F:.3e}\n"

    probes = ["v(dq)", "v(dsin)", "v(sq)", "v(ck)", "v(ckb)"]
    t_end = T0 + (len(PATH_STROBE_BITS) + 1) * UI
    d += benchlib.transient(t_end, TMAX, probes, out_file, "paths")
    return d, probes, t_end


# Transmit latency: the lane's divider, serializer, predriver and bridge from four word streams

# Rising and falling edges at each of the four serial positions of a word group, after the
# group of zeros that the streams hold from the start
TX_SERIAL = [0, 0, 0, 0] + [1, 0, 1, 0] + [0, 1, 0, 1] + [0, 1, 0, 1]
TX_TAIL_UI = 4
TX_CK0 = UI
# A 3 ps cap moved every latency by under 0.5 ps against the lane's 2 ps at tt, for a quarter less CPU
TX_TMAX = "3p"
# The input pair of rx_preamp, twenty 4-fin instances a side
PREAMP_INPUT_F = 80 * GATE_F_PER_FIN


def transmit_deck(paths, vdd, out_file):
    """Word streams launched at the lane's ck2 phase, into the data coil with its neighbours static.

    The supplies and the bridge reference are steady from the operating point, so the bridge
    carries its full current at the first edge, where the lane's ramped start takes nanoseconds.
    """
    t_ck0, t_rstb, t_start = lane.transmit_times(TX_CK0, 0)
    t_end = t_start + (len(TX_SERIAL) + TX_TAIL_UI) * UI
    d = header(paths, "Gurd model transmit latency", channel=True)
    d += SHUNT
    d += constant_supply("txb", "vdd_txb") + constant_supply("div", "vdd_div") + constant_supply("bench", "vdd_bench")
    d += lane.transmit_clock(t_ck0, t_rstb, t_end, vdd)

    # The strobe lane's clock pins, its 4:2 pair on ck2 and its 2:1 on ck
    for node, pins in (("ck2", 2), ("ck2b", 2), ("ck_tx", 1), ("ckb_tx", 1)):
        d += f"Cstrobe_{node} {node} 0 {pins * lane.TX_MUX_CK_PIN_F:.4e}\n"

    # Data transmitter into its coil, the receive coil loaded by the preamp's input pair
    d += lane.data_transmitter("td", lane.split_words(TX_SERIAL), t_start, vdd, "vdd_txb", "dcp_hb", "dcn_hb",
                               ramp=None)
    d += "Vsense_d dcp_hb dcp 0\nVnsense_d dcn_hb dcn 0\n"
    d += channel("d", "dcp", "dcn", "rxdp", "rxdn")
    for node in ("rxdp", "rxdn"):
        d += f"Cpreamp_{node} {node} 0 {PREAMP_INPUT_F:.4e}\n" + benchlib.wire(node, FRONT)

    probes = ["v(td_ser)", "i(vsense_d)", "i(vnsense_d)"]
    d += benchlib.transient(t_end, TX_TMAX, probes, out_file, "transmit", method=lane.METHOD, reltol=lane.RELTOL)
    return d, probes, t_end, t_start


# Deskew and strobe lines at three codes, each with its own load

def delay_deck(paths, vdd, out_file):
    d = header(paths, "Gurd model delay codes")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    d += benchlib.driven("in", "dly_in", DELAY_BITS, T0, UI, vdd)
    d += benchlib.wire("dly_in", WIRE)
    probes = ["v(dly_in)"]
    for code in DESKEW_CODES:
        node = f"dk{code}"
        d += f"Xdk{code} dly_in {pins(codes.deskew_pins(code), 'vdd_rx')} {node} vdd_rx 0 rx_deskew\n"
        d += f"Xsm{code} {node} 0 vdd_rx sm{code}_qr sm{code}_qf vdd_rx 0 rx_sampler\n"
        d += benchlib.wire(node, WIRE)
        probes.append(f"v({node})")

    # Strobe line at the same codes, loaded by the clock buffer and the clock pins of eight bits
    for code in DESKEW_CODES:
        node = f"sk{code}"
        d += f"Xsk{code} dly_in {pins(codes.deskew_pins(code), 'vdd_rx')} {node} vdd_rx 0 rx_deskew\n"
        d += f"Xsc{code} {node} sc{code}_ck sc{code}_ckb vdd_rx 0 rx_clkbuf\n"
        for pin in ("ck", "ckb"):
            d += f"Carray_sc{code}_{pin} sc{code}_{pin} 0 {8 * SAMPLER_CK_PIN_F + ARRAY_WIRE_F:.3e}\n"
            d += benchlib.wire(f"sc{code}_{pin}", WIRE)
        d += benchlib.wire(node, WIRE)
        probes.append(f"v({node})")
    t_end = T0 + (len(DELAY_BITS) + 3) * UI
    d += benchlib.transient(t_end, TMAX, probes, out_file, "delays")
    return d, probes, t_end


# Sampler aperture: one clock buffer drives samplers whose data edges are offset in steps

def aperture_deck(paths, vdd, out_file):
    d = header(paths, "Gurd model sampler aperture")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx") + constant_supply("bench", "vdd_bench")
    d += benchlib.driven("clk", "clk_in", [1, 0] * (len(APERTURE_BITS) // 2 + 2), T0, UI, vdd)
    d += "Xcb clk_in ck ckb vdd_rx 0 rx_clkbuf\n"
    d += f"Carray_ck ck 0 {ARRAY_WIRE_F:.3e}\nCarray_ckb ckb 0 {ARRAY_WIRE_F:.3e}\n"
    for node in ("clk_in", "ck", "ckb"):
        d += benchlib.wire(node, WIRE)
    offsets = list(APERTURE_REFERENCES_PS) + list(APERTURE_OFFSETS_PS)
    probes = ["v(ck)"]
    for index, offset in enumerate(offsets):
        d += benchlib.driven(f"d{index}", f"d{index}", APERTURE_BITS, T0 + offset * 1e-12, UI, vdd)
        d += f"Xsm{index} d{index} ck ckb q{index}r q{index}f vdd_rx 0 rx_sampler\n"
        for node in (f"d{index}", f"q{index}r", f"q{index}f"):
            d += benchlib.wire(node, WIRE)
        probes += [f"v(d{index})", f"v(q{index}r)", f"v(q{index}f)"]
    t_end = T0 + (len(APERTURE_BITS) + 2) * UI
    d += benchlib.transient(t_end, TMAX, probes, out_file, "aperture")
    return d, probes, t_end, offsets


# Comparator trips: a staircase at the input, one deck for each hysteresis code

def trip_levels(code):
    """Input levels of one code's staircase in mV, one a step."""
    low, high = TRIP_WINDOWS_MV[code]
    count = int(round((high - low) / SWEEP_STEP_MV))
    return [low + SWEEP_STEP_MV * k for k in range(count + 1)]


def trips_deck(paths, code, out_file):
    """Rising staircase of one receiver's input, then a falling one, so both trips are measured."""
    d = header(paths, f"Gurd model comparator trips, hysteresis code {code}")
    d += benchlib.supply("rx", "vdd_rx", RAMP)
    label = f"h{code}"

    # Power up below every falling trip, come up slowly to zero, then climb in small steps; from the
    # top, come down slowly to zero and step down. The input is a current into a coil stand-in
    # across the inputs, because a voltage source at the input stalls the solver where the
    # comparator flips.
    amps = 1e-3 / COIL_OHM
    levels = trip_levels(code)
    points = [(0.0, -SWEEP_MV * amps), (TRIP_START / 2, -SWEEP_MV * amps),
              (TRIP_START - 10e-12, levels[0] * amps)]
    for index, level in enumerate(levels):
        t = TRIP_START + index * TRIP_HOLD
        points += [(t, level * amps), (t + TRIP_HOLD - 10e-12, level * amps)]
    t_fall = falling_start(code)
    points += [(t_fall - TRIP_START / 2, levels[-1] * amps), (t_fall - 10e-12, -levels[0] * amps)]
    for index, level in enumerate(levels):
        t = t_fall + index * TRIP_HOLD
        points += [(t, -level * amps), (t + TRIP_HOLD - 10e-12, -level * amps)]
    d += f"Iin {label}_inn {label}_inp pwl(" + " ".join(f"{t:.4e} {i:.4e}" for t, i in points) + ")\n"
    d += f"Rcoil {label}_inp {label}_inn {COIL_OHM:g}\n"
    d += receiver(label, f"{label}_inp", f"{label}_inn", TRIM_MID, code, "vdd_rx", "vdd_rx", ramp=RAMP)
    d += f"X{label}g {label}_q vdd_rx vdd_rx {label}_qg vdd_rx 0 rx_gate\n"
    probes = [f"v({label}_inp)", f"v({label}_inn)", f"v({label}_q)"]
    t_end = t_fall + len(levels) * TRIP_HOLD
    d += benchlib.transient(t_end, TMAX, probes, out_file, "trips")
    return d, probes, t_end


def falling_start(code):
    """Start of one code's falling staircase, after the rising one and a slow return."""
    return TRIP_START + len(trip_levels(code)) * TRIP_HOLD + TRIP_START / 2


# Preamp gain and bandwidth with the trim DAC and comparator as its loads

def preamp_ac_deck(paths, out_file):
    d = header(paths, "Gurd model preamp response")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx")
    d += "Vin ac_p ac_m dc 0 ac 1\n"
    d += "Rcoil_p ac_p pa_inp 15\nRcoil_n ac_m pa_inn 15\n"
    d += receiver("pa", "pa_inp", "pa_inn", TRIM_MID, HYS_NOMINAL, "vdd_rx", "vdd_rx")

    # A second receiver at a higher trim code, for the step at the preamp input
    d += "Rstep_p step_inp step_inn 30\n"
    d += receiver("step", "step_inp", "step_inn", STEP_CODE, HYS_NOMINAL, "vdd_rx", "vdd_rx")

    # A third with a small dc input, whose gain checks the ac run's
    d += f"Vdcg dcg_p dcg_m dc {DC_GAIN_INPUT_V:g}\n"
    d += "Rdcg_p dcg_p dcg_inp 15\nRdcg_n dcg_m dcg_inn 15\n"
    d += receiver("dcg", "dcg_inp", "dcg_inn", TRIM_MID, HYS_NOMINAL, "vdd_rx", "vdd_rx")
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(pa_op)-v(pa_on) v(step_op)-v(step_on) v(dcg_op)-v(dcg_on) v(dcg_inp)-v(dcg_inn)
ac dec 40 1e8 4e11
let vin_d = v(pa_inp) - v(pa_inn)
let vout_d = v(pa_op) - v(pa_on)
let h = vout_d / vin_d
let y = -i(vin) / vin_d
wrdata {out_file} real(h) imag(h) real(y) imag(y)
echo "preamp analysis complete"
.endc
.end
"""
    return d


# Preamp gain at a large dc input, with the trim DAC and comparator as its loads

LINEAR_INPUT_V = 0.110


def preamp_linear_deck(paths, out_file):
    """One receiver swept to minus and plus LINEAR_INPUT_V through the coil's resistance.

    A receiver driven this hard converges at once from the first point of a sweep, while two held
    receivers in one operating point fell back to source stepping, and one in the ac deck cost up
    to 7 CPU s more there.
    """
    d = header(paths, "Gurd model preamp linearity")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx")
    d += "Vlin lin_p lin_m dc 0\nRcoil_p lin_p lin_inp 15\nRcoil_n lin_m lin_inn 15\n"
    d += receiver("lin", "lin_inp", "lin_inn", TRIM_MID, HYS_NOMINAL, "vdd_rx", "vdd_rx")
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vlin {-LINEAR_INPUT_V:g} {LINEAR_INPUT_V:g} {2 * LINEAR_INPUT_V:g}
let vin = v(lin_inp) - v(lin_inn)
let vout = v(lin_op) - v(lin_on)
wrdata {out_file} vin vout
echo "preamp linearity analysis complete"
.endc
.end
"""
    return d


# Dynamic trips: the corner's own received pulse, scaled and replayed into receivers at every code

DYNAMIC_GAP = 1.25 * UI
DYNAMIC_START = 0.6e-9
DYNAMIC_HOLD = 0.2e-9
DYNAMIC_HOLD_V = -60e-3
# The strobe input of rx_gate, which q drives, holds 18 fins of gate
GATE_STB_PIN_F = 18 * GATE_F_PER_FIN
DYNAMIC_TAPER = 0.4 * UI
DYNAMIC_OFFSETS_MV = (8.0, 0.0, -8.0)
PWL_TOLERANCE_V = 20e-6


def dynamic_schedule(tests):
    """Edge times of each test, (setting pulse, flipping pulse, test pulse, test sign), from its sign and scale.

    A full-size pulse of the test's own sign sets q, one of the opposite sign flips it, and the
    test pulse follows one gap later. Each test then meets a comparator that has just flipped,
    which holds harder than one that has rested, and q is read just before each edge.
    """
    return [(DYNAMIC_START + 3 * index * DYNAMIC_GAP, DYNAMIC_START + (3 * index + 1) * DYNAMIC_GAP,
             DYNAMIC_START + (3 * index + 2) * DYNAMIC_GAP, sign) for index, (sign, _) in enumerate(tests)]


def replay_wave(grid_s, pulses_v, tests, offset_v):
    """Input of one receiver on a 1 ps grid: full-size and scaled pulses on a dc offset.

    tests lists (sign, scale) in the order they run. Each replayed response is cut off with a
    raised-cosine taper before the next edge, so the pulses do not overlap.
    """
    schedule = dynamic_schedule(tests)
    t_end = schedule[-1][2] + 2 * DYNAMIC_GAP
    time = np.arange(0.0, t_end, 1e-12)
    wave = np.full(time.size, offset_v)

    # Hold the input low at the operating point, so the comparator starts in a known state with its
    # bias settled, and not balanced where the solver can fail
    wave += np.interp(time, [0.0, DYNAMIC_HOLD, 2 * DYNAMIC_HOLD], [DYNAMIC_HOLD_V, DYNAMIC_HOLD_V, 0.0])
    keep = DYNAMIC_GAP - DYNAMIC_TAPER
    window = np.where(grid_s < keep, 1.0,
                      0.5 * (1 + np.cos(np.pi * np.clip((grid_s - keep) / DYNAMIC_TAPER, 0, 1))))
    window[grid_s >= DYNAMIC_GAP] = 0.0
    for (setting, flipping, test, sign), (_, scale) in zip(schedule, tests):
        for edge, size, polarity in ((setting, 1.0, sign), (flipping, 1.0, -sign), (test, scale, sign)):
            wave += size * np.interp(time - edge, grid_s, pulses_v[polarity] * window, left=0.0, right=0.0)
    return time, wave


def sparse_points(time, wave, tolerance=PWL_TOLERANCE_V):
    """Points of a PWL that follows the wave within tolerance, found greedily."""
    keep = [0]
    start = 0
    for index in range(2, time.size):
        segment = slice(start, index + 1)
        line = np.interp(time[segment], [time[start], time[index]], [wave[start], wave[index]])
        if np.max(np.abs(line - wave[segment])) > tolerance:
            keep.append(index - 1)
            start = index - 1
    keep.append(time.size - 1)
    return time[keep], wave[keep]


def dynamic_trip_deck(paths, vdd, grid_s, pulses_v, plan, out_file):
    """Receivers at each hysteresis code and offset, each fed its own scaled replay of the received pulse.

    plan maps a label to (code, offset in mV, tests as (sign, scale)). The input is a current into the coil's dc
    resistance across the preamp inputs, as in the trips deck, because a voltage source at the
    input stalls the solver where the comparator flips. q carries the gate's strobe pin as a
    capacitor in place of the gate, which would add half again to the devices of each receiver.
    """
    d = header(paths, "Gurd model dynamic trips")
    d += SHUNT
    d += constant_supply("rx", "vdd_rx")
    probes = []
    t_end = None
    t_end = 0.0
    for label, (code, offset_mv, tests) in plan.items():
        time, wave = replay_wave(grid_s, pulses_v, tests, 1e-3 * offset_mv)
        t_end = max(t_end, time[-1])
        points = zip(*sparse_points(time, wave / COIL_OHM))
        d += f"Iin_{label} {label}_inn {label}_inp pwl(" + " ".join(f"{t:.4e} {i:.4e}" for t, i in points) + ")\n"
        d += f"Rcoil_{label} {label}_inp {label}_inn {COIL_OHM:g}\n"
        d += receiver(label, f"{label}_inp", f"{label}_inn", TRIM_MID, code, "vdd_rx", "vdd_rx")
        d += f"Cpin_{label} {label}_q 0 {GATE_STB_PIN_F:.4e}\n"
        probes += [f"v({label}_q)"]
    d += benchlib.transient(t_end, TMAX, probes, out_file, "dynamic trips")
    return d, probes, t_end
