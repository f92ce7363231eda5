"""Lane bench helpers"""

import re

import numpy as np
import pytest

import lane

PS = 1e-12
VDD = 0.7
SERIALIZER_LATENCY = 417 * PS



def square(t, period, t_rise, vdd=VDD, edge=4 * PS):
    """A clock that rises at t_rise + k*period and falls half a period later."""
    phase = np.mod(t - t_rise, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def test_crossings_direction():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    v = square(t, 250 * PS, 100 * PS)
    rising = lane.crossings(t, v, VDD / 2, +1)
    falling = lane.crossings(t, v, VDD / 2, -1)
    np.testing.assert_allclose(rising, [102e-12, 352e-12, 602e-12, 852e-12], atol=0.01 * PS)
    np.testing.assert_allclose(falling, [227e-12, 477e-12, 727e-12, 977e-12], atol=0.01 * PS)


def test_serial_from_demux_order():
    # ck2 rises at k*500 ps; q1 of each demux is read on ck2 rising, q0 on ck2 falling
    t = np.arange(0, 6000 * PS, 0.5 * PS)
    ck2 = square(t, 500 * PS, 0.0)
    bits = np.array(lane.lanemeas.prbs7(64, seed=0x29))
    sample_time = {"v(r1)": 0.0, "v(f1)": 125 * PS, "v(r0)": 250 * PS, "v(f0)": 375 * PS}
    read_delay = {"v(r0)": 2 * lane.TCK, "v(r1)": 2 * lane.TCK, "v(f0)": 1.5 * lane.TCK, "v(f1)": 1.5 * lane.TCK}
    cols = {"v(ck2r)": ck2}
    for node, offset in sample_time.items():
        wave = np.zeros_like(t)
        for k in range(len(bits) // 4):
            sampled = offset + k * 500 * PS
            read = sampled + read_delay[node]
            # Hold each bit for the 500 ps before its read edge
            wave[(t > read - 400 * PS) & (t <= read + 50 * PS)] = VDD * bits[4 * k + list(sample_time).index(node)]
        cols[node] = wave
    received, times = lane.serial_from_demux(t, cols, VDD, 600 * PS, 5600 * PS)
    assert np.all(np.diff(times) > 0)
    first = int(round(times[0] / (125 * PS)))
    np.testing.assert_array_equal(received, bits[first:first + len(received)])


PATHS = {"header": "header.sp", "netlist": "cells.spice", "channel": "channel.sp"}
CODES = {"trim": [60] * 8 + [70], "hys": 1, "deskew": [40] * 8, "strobe_delay": 31,
         "gate_open_ui": 40.0, "divider_release_ui": 8.0}
FRONT_NETS = {"rxdp", "rxdn", "rd_tp", "rd_tn", "rd_op", "rd_on", "dq", "dqb",
              "rxsp", "rxsn", "rs_tp", "rs_tn", "rs_op", "rs_on", "sq", "sqb"}


def shared_nets(deck):
    """Nets on two or more subcircuit instances, zero-volt sources taken as shorts, rails left out."""
    lines = [line.split("$")[0].split() for line in deck.splitlines()]
    lines = [fields for fields in lines if fields and fields[0][0] not in "*.+"]
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    rails = {"0"}
    for fields in lines:
        if fields[0][0] in "Vv":
            if fields[3] == "0":
                alias[root(fields[1])] = root(fields[2])
            elif "{vdd}" in " ".join(fields[3:]):
                rails.add(fields[1])
    count = {}
    for fields in lines:
        if fields[0][0] in "Xx":
            nets = {root(net) for net in fields[1:-1] if "=" not in net}
            for net in nets:
                count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number >= 2 and net not in rails}, root


def wire_loads(deck, root):
    """Scale expression of the wire capacitor on each net."""
    loads = {}
    for match in re.finditer(r"^C\S+ (\S+) 0 \{0\.15f\*([a-z_*]+)\}$", deck, flags=re.M):
        loads[root(match.group(1))] = match.group(2)
    return loads


def check_wires(deck, front=()):
    shared, root = shared_nets(deck)
    loads = wire_loads(deck, root)
    assert shared, "the parser found no nets between blocks"
    missing = sorted(net for net in shared if net not in loads)
    assert not missing, f"nets between blocks without wire load: {missing}"
    for net in front:
        assert loads.get(root(net)) == "wire_scale*front_wire_scale", f"{net} lacks the front-end wire scale"
    return shared


def test_lane_deck_wires():
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    deck = lane.lane_deck(plan, PATHS, CODES, 80 * PS, lane.PROBES, "lane.txt")
    shared = check_wires(deck, FRONT_NETS)
    # Nets the builder must see between blocks, a check on the parser itself
    assert {"td_ser", "dcp", "rxdp", "rd_op", "dq", "dsin", "ck", "ck2r", "sqg", "ck2"} <= shared


def test_lane_deck_wires_caught():
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    deck = lane.lane_deck(plan, PATHS, CODES, 80 * PS, lane.PROBES, "lane.txt")
    deck = re.sub(r"^Cwire_dsin .*\n", "", deck, flags=re.M)
    with pytest.raises(AssertionError, match="dsin"):
        check_wires(deck)


def test_lane_deck_codes():
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    deck = lane.lane_deck(plan, PATHS, CODES, 80 * PS, lane.PROBES, "lane.txt")
    trim = re.search(r"^Xrddac (.*) vdd_rxb rd_iref_dac", deck, flags=re.M).group(1).split()
    assert trim == lane.bl.tied(lane.pins.trim_pins(60), "vdd_rxb").split()
    strobe = re.search(r"^Xrsk sqg (.*) sqd vdd_rxs 0 rx_deskew", deck, flags=re.M).group(1).split()
    assert strobe == lane.bl.tied(lane.pins.deskew_pins(31), "vdd_rxs").split()
    # Gate opening after the first preamble edge at the strobe receiver, divider release after that
    gate = plan.t_preamble_edge + 80 * PS + 40 * lane.UI
    assert f"{gate + 5 * PS:.4e}" in re.search(r"^Vgateen .*$", deck, flags=re.M).group(0)
    assert f"{gate + 8 * lane.UI + 5 * PS:.4e}" in re.search(r"^Vrxrstb .*$", deck, flags=re.M).group(0)


# Measurement of one deck

def serial_wave(plan, t, edge=8 * PS, delay=30 * PS):
    """Serializer output of the plan's bits, each bit starting at t_tx_start + k UI + delay."""
    bits = np.array(plan.serial, dtype=float)
    index = np.clip(np.floor((t - plan.t_tx_start - delay) / lane.UI).astype(int), 0, len(bits) - 1)
    level = np.where(t < plan.t_tx_start + delay, 0.0, bits[index])
    kernel = np.ones(int(edge / (t[1] - t[0])))
    return VDD * np.convolve(level, kernel / kernel.size, mode="same")


def test_prbs_window_skips_preamble():
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    t = np.arange(0, plan.t_end, 0.5 * PS)
    start = lane.prbs_window(plan, t, serial_wave(plan, t), VDD)
    first_prbs = plan.t_tx_start + 30 * PS + plan.prbs_start * lane.UI
    assert abs(start - (first_prbs - lane.UI / 2)) < 2 * PS


def test_pulse_after_preamble():
    # Preamble pulses of 20 mV, PRBS pulses of 80 mV: the pulse figure is the PRBS one
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    t = np.arange(0, plan.t_end, 0.5 * PS)
    ser = serial_wave(plan, t)
    first_prbs = plan.t_tx_start + 30 * PS + plan.prbs_start * lane.UI
    edges, signs = lane.data_edges(t, ser, VDD, plan.t_tx_start)
    vin = np.zeros_like(t)
    for edge, sign in zip(edges, signs):
        height = 0.08 if edge > first_prbs - lane.UI / 2 else 0.02
        vin += sign * height * np.exp(-(((t - edge - 40 * PS) / (15 * PS)) ** 2))
    edges, signs = lane.data_edges(t, ser, VDD, lane.prbs_window(plan, t, ser, VDD))
    delay = lane.lanemeas.find_delay(t, vin, edges, signs, 120 * PS)
    assert lane.lanemeas.pulse_mv(t, vin, edges + delay, signs, lane.UI / 2) == pytest.approx(80, abs=1)


def test_prbs_errors_count_prbs_only():
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    received = list(plan.sent[40:plan.prbs_start + plan.prbs_bits + 8])
    received[10] ^= 1                                        # a preamble bit, not counted
    received[plan.prbs_start - 40 + 5] ^= 1                  # a PRBS bit
    errors, bits = lane.prbs_errors(plan, received)
    assert (errors, bits) == (1, plan.prbs_bits)


def test_lane_plans_take_the_serializer_latency():
    early, late = (lane.lane_plans(VDD, latency)[0] for latency in (400 * PS, 430 * PS))
    assert late.t_preamble_edge - early.t_preamble_edge == pytest.approx(30 * PS)
    assert late.t_preamble_edge == pytest.approx(late.t_tx_start + 4 * lane.UI + 430 * PS)
    shifts = [[shift for _, shift in plan.sequence()["neighbours"]] for plan in (early, late)]
    np.testing.assert_allclose(np.array(shifts[0]) - np.array(shifts[1]), 30.0)


@pytest.mark.parametrize("missing", ["serializer_latency_ps", "strobe_latency_ps"])
def test_lane_needs_both_latencies_from_the_model(tmp_path, missing):
    model = {"serializer_latency_ps": 417.0, "strobe_latency_ps": 67.0}
    del model[missing]
    with pytest.raises(lane.LaneError, match=missing):
        lane.run(tmp_path, PATHS, {"vdd": VDD}, CODES, model=model)


def test_lane_plans_cover_two_periods():
    plans = lane.lane_plans(VDD, SERIALIZER_LATENCY)
    assert len(plans) == 2
    assert all(plan.prbs_bits >= 127 for plan in plans)
    assert plans[0].prbs[:20] != plans[1].prbs[:20]


def test_energy_strobe_share():
    # 1 mA on the data transmitter, 0.5 mA on the data receiver, 4 mA on the strobe path
    t = np.arange(0, 12e-9, 1 * PS)
    amps = {"i(vtxb)": 1e-3, "i(vrxb)": 0.5e-3, "i(vtxs)": 2e-3, "i(vrxs)": 1e-3, "i(vdiv)": 1e-3}
    cols = {name: np.full_like(t, -value) for name, value in amps.items()}
    figures = lane.energy(t, cols, VDD, 1e-9, 11e-9, 80)
    # 0.7 V times 10 ns over 80 bits is 87.5 fJ a mA
    assert figures["energy_tx_pj"] == pytest.approx(0.0875, rel=1e-6)
    assert figures["energy_rx_pj"] == pytest.approx(0.04375, rel=1e-6)
    assert figures["energy_strobe_pj"] == pytest.approx(0.04375, rel=1e-6)
    assert figures["energy_pj"] == pytest.approx(0.175, rel=1e-6)


def part(errors, width, centre, energy):
    return {"errors": errors, "bits": 127, "pulse_mv": 70.0 + width, "eye_height_mv": 50.0 + width,
            "eye_height_pos_mv": 51.0, "eye_height_neg_mv": 49.0, "eye_width_ui": width,
            "setup_ps": 40.0 + width, "hold_ps": 45.0 - width, "centring_ui": abs(centre) / 125,
            "centre_offset_ps": centre, "energy_pj": energy, "energy_tx_pj": energy / 2,
            "energy_rx_pj": energy / 4, "energy_strobe_pj": energy / 4, "energy_bits": 100 + errors,
            "tail_data_ma": 5.0, "tail_strobe_ma": 5.1, "tail_neighbour1_ma": 5.2, "tail_neighbour2_ma": 5.3}


def test_combine_worst_in_both_orders():
    first, second = part(0, 0.9, -6.0, 0.8), part(2, 0.7, 3.0, 1.0)
    for parts in ([first, second], [second, first]):
        figures = lane.combine(parts)
        assert figures["errors"] == 2 and figures["bits"] == 254
        assert figures["eye_width_ui"] == 0.7 and figures["pulse_mv"] == pytest.approx(70.7)
        assert figures["setup_ps"] == pytest.approx(40.7) and figures["hold_ps"] == pytest.approx(44.1)
        assert figures["centre_offset_ps"] == -6.0 and figures["centring_ui"] == pytest.approx(0.048)
        assert figures["energy_pj"] == pytest.approx((0.8 * 100 + 1.0 * 102) / 202)


def lane_waveforms(plan, path, flip=None):
    """Write a lane deck's probes: known pulses, an eye centred on the strobe and demux outputs."""
    t = np.arange(0, plan.t_end, 1 * PS)
    sent = np.array(plan.sent)
    start = plan.t_tx_start + 30 * PS
    index = np.clip(np.floor((t - start) / lane.UI).astype(int), 0, len(sent) - 1)
    bits = np.where(t < start, 0, sent[index])
    edges = start + lane.UI * np.flatnonzero(np.diff(sent)) + lane.UI
    signs = np.where(np.diff(sent)[np.diff(sent) != 0] > 0, 1, -1)
    cols = {name: np.zeros_like(t) for name in lane.PROBES}
    cols["v(td_ser)"] = VDD * np.convolve(bits, np.ones(8) / 8, mode="same")

    # Pulses of 20 mV in the preamble and 80 mV after it, 300 mV at the preamp output throughout
    for edge, sign in zip(edges, signs):
        preamble = edge < start + plan.prbs_start * lane.UI
        cols["v(rxdp)"] += sign * (0.02 if preamble else 0.08) * np.exp(-(((t - edge - 40 * PS) / (15 * PS)) ** 2))
        cols["v(rd_op)"] += sign * 0.3 * np.exp(-(((t - edge - 70 * PS) / (15 * PS)) ** 2))

    # Data 200 ps after the serializer, sampled at each bit centre
    first = start + 200 * PS + lane.UI / 2
    cols["v(dsin)"] = np.interp(t - 200 * PS, t, cols["v(td_ser)"])
    cols["v(ck)"] = square(t, 2 * lane.UI, first - 2 * PS)
    cols["v(ckb)"] = VDD - cols["v(ck)"]

    # Demux outputs: r1, f1, r0, f0 hold bits 4j to 4j+3, read 4, 3, 4 and 3 UI after sampling
    cols["v(ck2r)"] = square(t, 4 * lane.UI, first + 4 * lane.UI - 2 * PS)
    received = sent.copy()
    if flip is not None:
        received[flip] ^= 1
    for node, lag, read in (("v(r1)", 0, 4), ("v(f1)", 1, 3), ("v(r0)", 2, 4), ("v(f0)", 3, 3)):
        for group in range(len(sent) // 4):
            edge = first + (4 * group + lag + read) * lane.UI
            cols[node][(t > edge - 3.5 * lane.UI) & (t <= edge + 0.5 * lane.UI)] = VDD * received[4 * group + lag]

    # Steady supply and bridge currents
    for name, amps in (("i(vtxb)", 1e-3), ("i(vrxb)", 0.5e-3), ("i(vtxs)", 2e-3), ("i(vrxs)", 1e-3),
                       ("i(vdiv)", 1e-3)):
        cols[name][:] = -amps
    for lane_name in ("d", "s", "a1", "a2"):
        cols[f"i(vsense_{lane_name})"][:] = 5e-3
    names = ["time"] + [lane.lanemeas.vector_name(name) for name in lane.PROBES]
    np.savetxt(path, np.column_stack([t] + [cols[name] for name in lane.PROBES]), header=" ".join(names),
               comments="", fmt="%.6e")


def test_measure_known_lane(tmp_path):
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    lane_waveforms(plan, tmp_path / "lane.txt")
    figures = lane.measure(plan, tmp_path / "lane.txt", VDD)
    assert (figures["errors"], figures["bits"]) == (0, plan.prbs_bits)
    assert figures["pulse_mv"] == pytest.approx(80, abs=1)
    # The tail repeats the last word group, and its pulses must not count as excursions
    assert figures["eye_height_mv"] == pytest.approx(300, abs=3)
    assert figures["eye_width_ui"] > 0.95 and figures["centring_ui"] < 0.02
    assert figures["energy_pj"] == pytest.approx(0.7 * 2e-3 * lane.UI * 1e12, rel=0.02)
    assert figures["tail_data_ma"] == pytest.approx(5.0)


def test_measure_counts_a_flipped_bit(tmp_path):
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    lane_waveforms(plan, tmp_path / "lane.txt", flip=plan.prbs_start + 40)
    figures = lane.measure(plan, tmp_path / "lane.txt", VDD)
    assert (figures["errors"], figures["bits"]) == (1, plan.prbs_bits)


def test_measure_refuses_garbled_waveform(tmp_path):
    plan = lane.lane_plans(VDD, SERIALIZER_LATENCY)[0]
    (tmp_path / "lane.txt").write_text("time v(td_ser)\n0 0\n1e-12 nan\n")
    with pytest.raises(lane.lanemeas.MeasurementError):
        lane.measure(plan, tmp_path / "lane.txt", VDD)
