"""Transmit latency"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from model import bench, decks, measure  # noqa: E402
from test_lane import check_wires  # noqa: E402

PS = 1e-12
UI = 125 * PS
VDD = 0.7
T_WORDS = 125 * PS
PATHS = {"header": "header.sp", "netlist": "cells.spice", "channel": "channel.sp"}


def sent(bits=decks.TX_SERIAL, repeats=3):
    """The serial bits with the last group repeated, as the serializer does once the streams stop."""
    return list(bits) + list(bits[-4:]) * repeats


def delayed(t, bits, t_first, rise, fall, low=0.0, high=VDD, edge=8 * PS):
    """Bit n launched at t_first + n UI, its rising edges centred rise later and its falling ones fall later."""
    wave = np.full_like(t, high if bits[0] else low)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            step = (high - low) * (bits[n] - bits[n - 1])
            centre = t_first + n * UI + (rise if bits[n] else fall)
            wave += step * np.clip((t - centre) / edge + 0.5, 0, 1)
    return wave


def transmit_table(serial=(417 * PS, 409 * PS), coil=(461 * PS, 452 * PS), spike=2e-3, bits=None):
    """A transmit run with known latencies. Each pin's current carries the same common-mode spike at
    every serializer edge, which the coil current must cancel."""
    bits = sent() if bits is None else bits
    t = np.arange(0, T_WORDS + (len(bits) + 6) * UI, 0.5 * PS)
    current = delayed(t, bits, T_WORDS, *coil, low=-5e-3, high=5e-3, edge=20 * PS)
    common = np.zeros_like(t)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = T_WORDS + n * UI + (serial[0] if bits[n] else serial[1]) + 30 * PS
            common += spike * np.clip(1 - np.abs(t - centre) / (6 * PS), 0, None)
    return {"time": t, "v(td_ser)": delayed(t, bits, T_WORDS, *serial), "i(vsense_d)": current + common,
            "i(vnsense_d)": -current + common}


def known_launches():
    return measure.launches(decks.TX_SERIAL, T_WORDS, UI)


# Launches

def test_launches_of_a_known_sequence():
    times, signs = measure.launches([0, 0, 1, 1, 0, 1], 100 * PS, UI)
    np.testing.assert_allclose(times, [100 * PS + 2 * UI, 100 * PS + 4 * UI, 100 * PS + 5 * UI])
    assert signs.tolist() == [1, -1, 1]


@pytest.mark.parametrize("bits", [[0], [0, 2, 1], [0, 1, "1"]])
def test_launches_refuse_garbled_bits(bits):
    with pytest.raises(measure.MeasureError):
        measure.launches(bits, 0.0, UI)


def test_transmit_sequence_holds_every_edge_at_every_position():
    times, signs = known_launches()
    positions = {(int(round((time - T_WORDS) / UI)) % 4, int(sign)) for time, sign in zip(times, signs)}
    assert positions == {(k, sign) for k in range(4) for sign in (1, -1)}


# Latencies

@pytest.mark.parametrize("rise, fall", [(417 * PS, 409 * PS), (409 * PS, 417 * PS)])
def test_serializer_latency_of_each_edge(rise, fall):
    # Over three UI, so the crossing that follows a launch belongs to an earlier bit
    table = transmit_table(serial=(rise, fall))
    times, signs = known_launches()
    found = measure.transmit_latency(table, "v(td_ser)", VDD / 2, times, signs, times[0], UI / 2)
    assert found[1].size == np.sum(signs > 0) and found[-1].size == np.sum(signs < 0)
    np.testing.assert_allclose(found[1], rise, atol=0.05 * PS)
    np.testing.assert_allclose(found[-1], fall, atol=0.05 * PS)


@pytest.mark.parametrize("rise, fall", [(461 * PS, 452 * PS), (452 * PS, 461 * PS)])
def test_coil_latency_without_the_common_mode_spikes(rise, fall):
    table = transmit_table(coil=(rise, fall))
    times, signs = known_launches()
    coil = measure.coil_current(table, "i(vsense_d)", "i(vnsense_d)", "transmit")
    found = measure.edge_latencies(table["time"], coil, 0.0, times, signs, times[0], UI / 2)
    np.testing.assert_allclose(found[1], rise, atol=0.05 * PS)
    np.testing.assert_allclose(found[-1], fall, atol=0.05 * PS)


def test_bench_figures_of_a_known_run():
    found = bench.transmit_latencies(transmit_table(), VDD, T_WORDS)
    assert found["serializer_rise"] == pytest.approx(417, abs=0.05)
    assert found["serializer_fall"] == pytest.approx(409, abs=0.05)
    assert found["coil_rise"] == pytest.approx(461, abs=0.05)
    assert found["coil_fall"] == pytest.approx(452, abs=0.05)
    assert found["bridge_rise"] == pytest.approx(44, abs=0.05)
    assert found["bridge_fall"] == pytest.approx(43, abs=0.05)


def test_latency_below_one_ui():
    table = transmit_table(serial=(40 * PS, 45 * PS))
    times, signs = known_launches()
    found = measure.transmit_latency(table, "v(td_ser)", VDD / 2, times, signs, times[0], UI / 2)
    np.testing.assert_allclose(found[1], 40 * PS, atol=0.05 * PS)
    np.testing.assert_allclose(found[-1], 45 * PS, atol=0.05 * PS)


# Broken runs

def without(table, name):
    return {key: value for key, value in table.items() if key != name}


def with_column(table, name, values):
    return dict(table, **{name: values})


def with_nan(table, name):
    values = np.array(table[name])
    values[values.size // 2] = np.nan
    return with_column(table, name, values)


def glitch(table, name, at):
    """A short pulse to the far rail inside a bit, an added pair of edges."""
    values = np.array(table[name])
    values[(table["time"] > at) & (table["time"] < at + 10 * PS)] = VDD - values[table["time"] > at][0]
    return with_column(table, name, values)


def lost_edges(table, name, first, last):
    """The bits between two launches held, so a pair of edges is lost."""
    values = np.array(table[name])
    keep = (table["time"] > first) & (table["time"] < last)
    values[keep] = values[keep][0]
    return with_column(table, name, values)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "v(td_ser)"),
    lambda table: with_column(table, "v(td_ser)", np.zeros_like(table["time"])),
    lambda table: with_column(table, "v(td_ser)", np.full_like(table["time"], VDD / 2)),
    lambda table: with_column(table, "v(td_ser)", VDD - table["v(td_ser)"]),
    lambda table: with_nan(table, "v(td_ser)"),
    lambda table: with_column(table, "time", table["time"][:-1]),
    lambda table: glitch(table, "v(td_ser)", T_WORDS + 9.8 * UI),
    lambda table: lost_edges(table, "v(td_ser)", T_WORDS + 8.6 * UI, T_WORDS + 10.4 * UI),
    lambda table: with_column(table, "v(td_ser)", transmit_table(serial=(40 * UI, 40 * UI))["v(td_ser)"]),
])
def test_serializer_latency_refuses_a_broken_run(broken):
    times, signs = known_launches()
    with pytest.raises(measure.MeasureError):
        measure.transmit_latency(broken(transmit_table()), "v(td_ser)", VDD / 2, times, signs, times[0], UI / 2)


@pytest.mark.parametrize("broken", [
    lambda table: without(table, "i(vnsense_d)"),
    lambda table: with_column(table, "i(vsense_d)", table["i(vnsense_d)"]),
    lambda table: with_column(table, "i(vsense_d)", table["i(vnsense_d)"] + 2e-3),
    lambda table: with_column(table, "i(vsense_d)", -table["i(vsense_d)"]),
])
def test_coil_latency_refuses_a_broken_run(broken):
    # A swapped pair, one pin's current for both, a current that never reverses, or an inverted pin
    with pytest.raises(measure.MeasureError):
        bench.transmit_latencies(broken(transmit_table()), VDD, T_WORDS)


@pytest.mark.parametrize("signs", [[1, 1, 1], [-1, -1, -1], [1, -1]])
def test_edge_latencies_refuse_launches_of_one_sign_or_unmatched(signs):
    t = np.arange(0, 2e-9, 1 * PS)
    wave = delayed(t, [0, 1, 0, 1], 0.0, 50 * PS, 50 * PS)
    with pytest.raises(measure.MeasureError):
        measure.edge_latencies(t, wave, VDD / 2, [UI, 2 * UI, 3 * UI], signs, 0.0, UI / 2)


# Deck

def test_transmit_deck_loads_every_net_between_blocks():
    deck, probes, _, _ = decks.transmit_deck(PATHS, VDD, "tx.txt")
    shared = check_wires(deck, {"rxdp", "rxdn"})
    assert {"ck_tx", "ck2", "td_ev", "td_od", "td_ser", "td_p", "td_n", "dcp", "dcn"} <= shared
    for probe in probes:
        assert probe in deck.split("linearize", 1)[1]


def test_transmit_deck_starts_steady():
    # Steady supplies and reference, so the bridge carries its current at the first edge
    deck, _, _, _ = decks.transmit_deck(PATHS, VDD, "tx.txt")
    for supply in ("vtxb", "vdiv", "vbench"):
        assert re.search(rf"^{supply} \S+ 0 \{{vdd\}}$", deck, flags=re.M | re.I)
    assert re.search(r"^Iref_tdhb vdd_txb td_iref dc 20u$", deck, flags=re.M)


def test_transmit_deck_launches_at_the_lane_ck2_phase():
    # The deck starts earlier than the lane, by whole ck2 periods from the divider release
    _, _, t_end, t_words = decks.transmit_deck(PATHS, VDD, "tx.txt")
    t_ck0, t_rstb, t_lane = lane.transmit_times()
    ck0, rstb, words = lane.transmit_times(decks.TX_CK0, 0)
    assert t_words == words and rstb - ck0 == pytest.approx(t_rstb - t_ck0, abs=1e-18)
    periods = ((t_lane - t_ck0) - (t_words - ck0)) / (2 * lane.TCK)
    assert periods == pytest.approx(round(periods), abs=1e-9)

    # Room after the last launched edge for a slow corner's latency
    times, _ = known_launches()
    assert t_end >= times[-1] - T_WORDS + t_words + 4 * UI
