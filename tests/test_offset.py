"""Offset trim measurement tests."""

import json
import os
import stat
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import benchlib
import codes
import offsetmeas as om
from offsetmeas import CODES, MeasureError

CASES = Path(__file__).resolve().parent / "cases"
RISE, FALL = 0.135, -0.135


def ideal_vp(step=6e-3, offset=0.0):
    """Preamp output of an ideal DAC, zero at code 64 less the offset."""
    return (np.arange(CODES) - 64) * step - offset


def thresholds(rise=RISE, fall=FALL):
    return np.full(CODES, rise), np.full(CODES, fall)


def write_sweep(path, points, columns, rows=None):
    header = "v-sweep " + " ".join(columns)
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Trim search

def test_search_finds_exact_trips():
    print("ideal DAC, 6 mV a code, thresholds +-135 mV: high from 87, low at 41")
    rise, fall = thresholds()
    assert om.trim_search(ideal_vp(), rise, fall) == (87, 41, 64, False)


def test_search_catches_off_by_one():
    rise, fall = thresholds()
    print("a threshold moved by one code moves only its own trip")
    assert om.trim_search(ideal_vp(), rise + 6e-3, fall)[:3] == (88, 41, 65)
    assert om.trim_search(ideal_vp(), rise, fall + 6e-3)[:3] == (87, 42, 65)
    print("a threshold met exactly trips at that code")
    vp = ideal_vp()
    assert om.trim_search(vp, np.full(CODES, vp[90]), fall)[0] == 90


def test_search_scans_in_the_logics_order():
    print("a non-monotonic step: code 80 above the rising threshold, 81 to 84 below it")
    vp = ideal_vp()
    vp[80] = 0.140
    rise, fall = thresholds()
    assert om.trim_search(vp, rise, fall)[:3] == (80, 41, 61)
    print("a dip on the way down at code 60 that reaches the falling threshold")
    vp = ideal_vp()
    vp[60] = -0.140
    assert om.trim_search(vp, rise, fall)[:3] == (87, 60, 74)


def test_search_with_inverted_polarity():
    print("a falling DAC read through the polarity bit finds the mirrored codes")
    rise, fall = thresholds()
    rising, falling, kept, flagged = om.trim_search(-ideal_vp(), rise, fall, invert=True)
    assert (rising, falling, kept, flagged) == (87, 41, 64, False)
    print("the same DAC without the polarity bit is high at code 0")
    assert om.trim_search(-ideal_vp(), rise, fall)[:2] == (0, None)


def test_search_uses_thresholds_of_each_code():
    print("thresholds that follow the common mode: each trip uses its own code's threshold")
    rise, fall = thresholds()
    rise[87] = 0.140
    assert om.trim_search(ideal_vp(), rise, fall)[0] == 88


def test_midpoint_rounds_up_as_the_logic():
    assert om.midpoint(87, 40) == 64
    assert om.midpoint(40, 87) == 64
    assert om.midpoint(88, 41) == 65
    assert om.midpoint(41, 88) == 65
    assert om.midpoint(5, 2) == 4


def test_search_out_of_range_keeps_end_code():
    rise, fall = thresholds()
    print("no rising trip: the code ends at 127")
    assert om.trim_search(ideal_vp(offset=0.5), rise, fall) == (None, None, CODES - 1, True)
    print("high at code 0: kept 0")
    assert om.trim_search(ideal_vp(offset=-0.6), rise, fall) == (0, None, 0, True)
    print("no falling trip: the code ends at 0")
    assert om.trim_search(ideal_vp(step=1e-3, offset=-0.1), rise, fall) == (99, None, 0, True)


def test_search_rejects_bad_tables():
    rise, fall = thresholds()
    with pytest.raises(MeasureError, match="codes"):
        om.trim_search(ideal_vp()[:-1], rise, fall)
    with pytest.raises(MeasureError, match="not finite"):
        vp = ideal_vp()
        vp[3] = np.nan
        om.trim_search(vp, rise, fall)


def test_search_without_hysteresis():
    print("thresholds +5 and -7 mV swapped: no hysteresis, one threshold at -1 mV")
    vp = ideal_vp()
    assert om.trim_search(vp, np.full(CODES, -7e-3), np.full(CODES, 5e-3)) == (64, 63, 64, False)
    print("the output 3 mV lower: high from code 65, low at 64 and below")
    assert om.trim_search(vp - 3e-3, np.full(CODES, -7e-3), np.full(CODES, 5e-3))[:3] == (65, 64, 65)


# Register decode tables

def test_tables_match_register_pins():
    tables = om.code_tables(codes.trim_pins, 0.25)
    for code in range(CODES):
        levels = [om.table_level(tables[pin], code) for pin in om.PINS]
        assert levels == codes.trim_pins(code), code
    print("code 63 to 64 moves only enx")
    moving = [pin for pin in om.PINS
              if om.table_level(tables[pin], 63) != om.table_level(tables[pin], 64)]
    assert moving == ["enx"]


def test_tables_reject_ramp_without_flat_code():
    with pytest.raises(MeasureError):
        om.code_tables(codes.trim_pins, 0.5)


def test_tables_leave_whole_codes_clear_of_smoothing():
    import offset
    print("every corner of the bench's tables lies at least 0.15 of a code from a whole code")
    for corners in om.code_tables(codes.trim_pins, offset.PIN_RAMP).values():
        for code, _ in corners[1:-1]:
            assert abs(code - round(code)) >= 0.15 - 1e-9
    assert (om.CODES - 1) / offset.CODE_STEP == round((om.CODES - 1) / offset.CODE_STEP)


# Sweep files

def test_sweep_read_and_checked(tmp_path):
    points = np.arange(4.0)
    rows = [[p, 0.1 * p, 0.2, 0.3] for p in points]
    write_sweep(tmp_path / "up.txt", points, ["v(q)", "v(outp)", "v(outn)"], rows)
    data = om.read_sweep(tmp_path / "up.txt", ["v(q)", "v(outp)"], points)
    assert data["v(q)"] == pytest.approx([0.0, 0.1, 0.2, 0.3])


def test_sweep_short_fails(tmp_path):
    points = np.arange(4.0)
    rows = [[p, 0.0, 0.2, 0.3] for p in points[:-1]]
    write_sweep(tmp_path / "short.txt", points, ["v(q)", "v(outp)", "v(outn)"], rows)
    with pytest.raises(MeasureError, match="sweep points"):
        om.read_sweep(tmp_path / "short.txt", ["v(q)"], points)


def test_sweep_garbled_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("v-sweep v(q)\n0 0.0\n1 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        om.read_sweep(path, ["v(q)"], [0, 1])
    path.write_text("v-sweep v(q)\n0 0.0\n1\n")
    with pytest.raises(MeasureError, match="fields"):
        om.read_sweep(path, ["v(q)"], [0, 1])
    with pytest.raises(MeasureError, match="no column"):
        om.read_sweep(path, ["v(qb)"], [0, 1])
    with pytest.raises(MeasureError, match="no such file"):
        om.read_sweep(tmp_path / "missing.txt", ["v(q)"], [0, 1])


def test_sweep_wrong_points_fail(tmp_path):
    points = np.arange(4.0)
    write_sweep(tmp_path / "up.txt", points, ["v(q)"], [[p, 0.0] for p in points[::-1]])
    with pytest.raises(MeasureError, match="differ"):
        om.read_sweep(tmp_path / "up.txt", ["v(q)"], points)


# Input trips and residual

def preamp_curve(offset, gain=2.9, step=0.2e-3, span=0.08):
    """A compressing preamp curve, zero at the input offset."""
    vin = np.linspace(-span, span, round(2 * span / step) + 1)
    return vin, 0.3 * np.tanh(gain * (vin - offset) / 0.3)


def test_input_trips_and_residual_known_answer_and_sign():
    for offset in (3.1e-3, -3.1e-3):
        print(f"curve centred on {offset * 1e3:+.1f} mV in 2 mV steps")
        vin, vp = preamp_curve(offset, step=2e-3)
        expected = {key: offset + 0.3 / 2.9 * np.arctanh(level / 0.3) for key, level in (("rise", RISE), ("fall", FALL))}
        up, down, resolved = om.input_trips(vin, vp, np.full(len(vin), RISE), np.full(len(vin), FALL), 2e-3)
        assert resolved
        assert up == pytest.approx(expected["rise"], abs=20e-6)
        assert down == pytest.approx(expected["fall"], abs=20e-6)
        assert om.residual(up, down) == pytest.approx(offset, abs=20e-6)


def test_input_trips_follow_common_mode_threshold():
    print("a rising threshold that climbs along the sweep is met later, the falling one is not moved")
    vin, vp = preamp_curve(0.0, step=2e-3)
    flat = om.input_trips(vin, vp, np.full(len(vin), RISE), np.full(len(vin), FALL), 2e-3)
    sloped = om.input_trips(vin, vp, RISE + 0.05 * (vin - vin[0]), np.full(len(vin), FALL), 2e-3)
    assert sloped[0] > flat[0] + 1e-4 and sloped[1] == flat[1]


def test_input_trips_coarse_missing_or_twice():
    vin, vp = preamp_curve(0.0, step=4e-3)
    rise, fall = np.full(len(vin), RISE), np.full(len(vin), FALL)
    print("points 4 mV apart around the crossing give only an estimate")
    assert not om.input_trips(vin, vp, rise, fall, 2e-3)[2]
    with pytest.raises(MeasureError, match="does not reach the rising"):
        om.input_trips(vin, vp, np.full(len(vin), 0.5), fall, 2e-3)
    with pytest.raises(MeasureError, match="does not reach the falling"):
        om.input_trips(vin, vp, rise, np.full(len(vin), -0.5), 2e-3)
    print("an output that falls back under the rising threshold crosses it twice")
    dipped = vp.copy()
    dipped[vin > 0.07] = 0.0
    with pytest.raises(MeasureError, match="2 times"):
        om.input_trips(vin, dipped, rise, fall, 2e-3)
    with pytest.raises(MeasureError, match="does not rise"):
        om.input_trips(vin[::-1], vp[::-1], rise, fall, 2e-3)
    with pytest.raises(MeasureError, match="two points"):
        om.input_trips(vin, vp[:-1], rise, fall, 2e-3)


def test_preamp_gain_known_slope():
    vin = np.linspace(-0.06, 0.06, 31)
    vp = 2.9 * vin
    assert om.preamp_gain(vin, vp, 0.02) == pytest.approx(2.9, rel=1e-9)
    print("points beyond 20 mV of zero are left out")
    bent = np.where(np.abs(vin) > 0.021, 5.0 * vin, vp)
    assert om.preamp_gain(vin, bent, 0.02) == pytest.approx(2.9, rel=1e-9)
    with pytest.raises(MeasureError, match="three points"):
        om.preamp_gain(vin, vp, 0.003)
    with pytest.raises(MeasureError, match="length"):
        om.preamp_gain(vin, vp[:-1], 0.02)


def test_input_estimate_moves_the_nominal_curve():
    vin, vp = preamp_curve(0.0)
    print("a receiver at +30 mV output at zero input trips 10.3 mV earlier")
    shift = 0.3 / 2.9 * np.arctanh(0.03 / 0.3)
    estimate = om.input_estimate(vin, vp, 0.03, RISE)
    assert estimate == pytest.approx(0.3 / 2.9 * np.arctanh(RISE / 0.3) - shift, abs=10e-6)
    with pytest.raises(MeasureError, match="outside"):
        om.input_estimate(vin, vp, 0.5, RISE)


def test_worst_both_orders_and_signs():
    assert om.worst([1.0, -5.0, 3.0]) == 1
    assert om.worst([3.0, 5.0, -1.0]) == 1
    assert om.worst([-2.0, 1.5]) == 0
    assert om.worst([1.5, -2.0]) == 1
    with pytest.raises(MeasureError):
        om.worst([])
    with pytest.raises(MeasureError):
        om.worst([1.0, float("nan")])


def test_extreme_both_orders():
    assert om.extreme([3.0, 1.0, 2.0]) == (1.0, 1)
    assert om.extreme([1.0, 3.0, 2.0]) == (1.0, 0)
    assert om.extreme([3.0, 1.0], largest=True) == (3.0, 0)
    assert om.extreme([1.0, 3.0], largest=True) == (3.0, 1)
    assert om.extreme([-2.0, -5.0]) == (-5.0, 1)
    with pytest.raises(MeasureError):
        om.extreme([])
    with pytest.raises(MeasureError):
        om.extreme([1.0, float("nan")])


# Mismatch netlist

NETLIST = """* cells
.subckt rx_preamp inp inn vdd vss
Nbias iref iref vss vss nmos_lvt l=20n nfin=8
Rtop vdd itrimp 1.2k
Npair outn inp
+ tail vss nmos_lvt l=20n nfin=16
.ends
.subckt rx_trimdac a b vdd vss
Nsrc d g vss vss nmos_lvt l=20n nfin=1
Cg g vss 1f
.ends
.subckt rx_hyst inp inn vdd vss
Nin on inp sa vss nmos_lvt l=20n nfin=12
.ends
.subckt rx_gate d q vdd vss
Nother q d vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_netlist_rewrite():
    text, values = om.mismatch_netlist(NETLIST, om.seed_generator(1, 0), 0.01)
    old, new = NETLIST.splitlines(), text.splitlines()
    assert len(old) == len(new)
    changed = [index for index, (a, b) in enumerate(zip(old, new)) if a != b]
    print(f"changed lines {changed}")
    assert [old[index].split()[0] for index in changed] == ["Nbias", "+", "Nsrc", "Nin"]
    assert len(values) == 4
    for index in changed:
        assert new[index].count("delvtrand=") == 1
        assert new[index].startswith(old[index] + " delvtrand=")
    assert "delvtrand" not in "\n".join(new[new.index(".subckt rx_gate d q vdd vss"):])


def test_netlist_rewrite_repeats_per_seed():
    first = om.mismatch_netlist(NETLIST, om.seed_generator(7, 3), 0.01)
    again = om.mismatch_netlist(NETLIST, om.seed_generator(7, 3), 0.01)
    other = om.mismatch_netlist(NETLIST, om.seed_generator(7, 4), 0.01)
    assert first == again
    assert first[1] != other[1]


def test_netlist_rewrite_sigma():
    big = NETLIST.replace("Nin on inp sa vss nmos_lvt l=20n nfin=12\n",
                          "".join(f"Nin{k} on inp sa vss nmos_lvt l=20n nfin=12\n" for k in range(4000)))
    _, values = om.mismatch_netlist(big, om.seed_generator(1, 1), 0.01)
    assert np.std(values) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_netlist_rewrite_keeps_comment():
    text, _ = om.mismatch_netlist(NETLIST.replace("nfin=12", "nfin=12 $ pair"), om.seed_generator(1, 0), 0.01)
    line = next(line for line in text.splitlines() if line.startswith("Nin"))
    assert line.endswith("$ pair") and "delvtrand=" in line.split("$")[0]


def test_netlist_rewrite_fails_without_cell_or_twice():
    with pytest.raises(MeasureError, match="rx_hyst"):
        om.mismatch_netlist(NETLIST.replace("rx_hyst", "rx_other"), om.seed_generator(1, 0), 0.01)
    text, _ = om.mismatch_netlist(NETLIST, om.seed_generator(1, 0), 0.01)
    with pytest.raises(MeasureError, match="already"):
        om.mismatch_netlist(text, om.seed_generator(1, 0), 0.01)


def test_netlist_expands_multiplier():
    netlist = NETLIST.replace("Nin on inp sa vss nmos_lvt l=20n nfin=12\n",
                              "Nin on inp sa vss nmos_lvt l=20n nfin=2 m=8 $ pair\n")
    text, values = om.mismatch_netlist(netlist, om.seed_generator(1, 0), 0.01)
    parts = [line for line in text.splitlines() if line.startswith("Nin")]
    print("\n".join(parts))
    assert [line.split()[0] for line in parts] == [f"Nin_m{k}" for k in range(1, 9)]
    assert all("m=" not in line.split("$")[0].replace("delvtrand=", "") for line in parts)
    assert all(line.endswith("$ pair") and line.count("delvtrand=") == 1 for line in parts)
    assert len(values) == 3 + 8 and len(set(values)) == len(values)
    print("the other devices draw as before, in the order of the lines")
    _, plain = om.mismatch_netlist(NETLIST, om.seed_generator(1, 0), 0.01)
    assert values[:3] == plain[:3]


def test_netlist_multiplier_on_continuation_and_of_one():
    netlist = NETLIST.replace("+ tail vss nmos_lvt l=20n nfin=16", "+ tail vss nmos_lvt l=20n nfin=4 M = 3")
    text, values = om.mismatch_netlist(netlist, om.seed_generator(1, 0), 0.01)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Npair")]
    assert [lines[index].split()[0] for index in starts] == ["Npair_m1", "Npair_m2", "Npair_m3"]
    assert all(lines[index + 1].startswith("+ tail") and "delvtrand=" in lines[index + 1] for index in starts)
    assert "M = 3" not in text and len(values) == 6
    text, values = om.mismatch_netlist(NETLIST.replace("nfin=12", "nfin=12 m=1"), om.seed_generator(1, 0), 0.01)
    assert "Nin on inp" in text and "m=1" not in text and len(values) == 4


def test_netlist_multiplier_rejected():
    for bad in ("m=2.5", "m={parts}", "m=0"):
        with pytest.raises(MeasureError, match="whole count"):
            om.mismatch_netlist(NETLIST.replace("nfin=12", f"nfin=12 {bad}"), om.seed_generator(1, 0), 0.01)
    print("an expanded name that another device already has")
    clash = NETLIST.replace("Nin on inp sa vss nmos_lvt l=20n nfin=12\n",
                            "Nin on inp sa vss nmos_lvt l=20n nfin=2 m=2\nNin_m2 on inp sa vss nmos_lvt l=20n nfin=2\n")
    with pytest.raises(MeasureError, match="named twice"):
        om.mismatch_netlist(clash, om.seed_generator(1, 0), 0.01)


def test_cell_devices_joins_continuations():
    devices = om.cell_devices(NETLIST, "rx_preamp")
    assert devices == [("nbias", ["iref", "iref", "vss", "vss"]), ("npair", ["outn", "inp", "tail", "vss"])]
    assert om.cell_devices(NETLIST, "RX_HYST") == [("nin", ["on", "inp", "sa", "vss"])]
    with pytest.raises(MeasureError, match="no subcircuit"):
        om.cell_devices(NETLIST, "rx_other")


# Preamp tail devices


PREAMP_TODAY = """.subckt rx_preamp inp inn en iref itrimp itrimn outp outn vdd vss
Nbias iref iref vss vss nmos_lvt l=20n nfin=2 m=4 $ reference
Ntail_pass iref en tailg vss nmos_lvt l=20n nfin=1 $ passes the bias
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1 $ holds the tail gate at vss when idle
Ntail tail tailg vss vss nmos_lvt l=20n nfin=4 m=7 $ tail in seven parts
Npair_p outn inp tail vss nmos_lvt l=20n nfin=2 m=8
.ends
"""


PREAMP_SPLIT = """.subckt rx_preamp inp inn en iref
+ itrimp itrimn outp outn vdd vss wire_scale=1
Ntail_a sa tailg vss vss nmos_lvt l=20n nfin=4 m=2 $ left half
Ntail_b sb
+ tailg vss vss nmos_lvt l=20n nfin=4 m=2 $ right half, gate on the continuation
Ncas sc tailg sa vss nmos_lvt l=20n nfin=2 $ gate on tailg, source not on vss
Nmir vcm tailg vss vss nmos_lvt l=20n nfin=1 $ a tail device whose drain is a port
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1
Npair_p outn inp sa vss nmos_lvt l=20n nfin=2 m=8
Rdegen sa sb 2k
.ends
"""


HYST_NETS = """.subckt rx_hyst inp inn en iref hys1 hys0 q qb vdd vss
Nx_p op on sx vss nmos_slvt l=20n nfin=2
Nq1 q1 c2p vss vss nmos_lvt l=20n nfin=1
Nqb1 qb1 c2n vss vss nmos_lvt l=20n nfin=1
Nq q q1 vss vss nmos_lvt l=20n nfin=1
Nqb qb qb1 vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_tail_devices_of_todays_preamp():
    print("one tail from tail to vss; Ntail_off has its source on vss but its gate on enb")
    assert om.tail_devices(PREAMP_TODAY) == [("ntail", "tail")]
    print("a mismatch netlist expands it into seven tails on one drain")
    trimdac = ".subckt rx_trimdac a vss\nNsrc d g vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    text, _ = om.mismatch_netlist(PREAMP_TODAY + trimdac + HYST_NETS, om.seed_generator(1, 0), 0.01)
    assert om.tail_devices(text) == [(f"ntail_m{k}", "tail") for k in range(1, 8)]


def test_tail_devices_split_over_drains():
    print("two tails on sa and sb, one with its gate on a continuation line, and one on a port")
    assert om.tail_devices(PREAMP_SPLIT) == [("ntail_a", "sa"), ("ntail_b", "sb"), ("nmir", "vcm")]
    print("the cell's own preamp has tails, each with its gate on tailg and its source on vss")
    own = om.tail_devices((Path(__file__).resolve().parent.parent / "cells" / "rx_preamp.sp").read_text())
    assert own and "ntail_off" not in [name for name, _ in own]


def test_tail_devices_missing_fails():
    with pytest.raises(MeasureError, match="no transistor with its gate on tailg"):
        om.tail_devices(PREAMP_TODAY.replace(" tailg vss vss", " tailx vss vss"))
    with pytest.raises(MeasureError, match="no transistor with its gate on tailg and its source on vss"):
        om.tail_devices(PREAMP_TODAY.replace("Ntail tail tailg vss vss", "Ntail tail tailg tails vss"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        om.tail_devices(HYST_NETS)


def test_cell_ports_join_continuations():
    assert om.cell_ports(PREAMP_SPLIT, "RX_PREAMP") == ["inp", "inn", "en", "iref", "itrimp", "itrimn",
                                                        "outp", "outn", "vdd", "vss"]
    with pytest.raises(MeasureError, match="no subcircuit"):
        om.cell_ports(PREAMP_SPLIT, "rx_hyst")


def test_receiver_probes_each_tail_drain(tmp_path):
    import offset
    netlist = tmp_path / "cells.sp"
    netlist.write_text(PREAMP_SPLIT.replace("vcm tailg", "itrimp tailg") + HYST_NETS)
    tails = offset.Receiver("case", netlist).tails
    print(tails)
    assert tails == {"ntail_a": ("v(xpa.sa)", "@n.xpa.ntail_a[vdssat]"),
                     "ntail_b": ("v(xpa.sb)", "@n.xpa.ntail_b[vdssat]"),
                     "nmir": ("v(itrimp)", "@n.xpa.nmir[vdssat]")}
    print("a preamp with a port more than the bench connects")
    netlist.write_text(PREAMP_SPLIT.replace("vdd vss wire_scale", "vdd vss extra wire_scale") + HYST_NETS)
    with pytest.raises(MeasureError, match="ports"):
        offset.Receiver("case", netlist)


def test_seed_summary_prints_every_window_headroom_and_gain():
    import types
    import offset
    seed = types.SimpleNamespace(windows={0: 0.0, 1: 4.343e-3, 2: 23.09e-3, 3: 30.21e-3}, headroom=-0.0421,
                                 headroom_device="ntail_b_m2", gain=2.1)
    line = offset.seed_summary(seed)
    print(line)
    assert line == ("windows 0.00, 4.34, 23.09, 30.21 mV at the input for codes 0 to 3, "
                    "tail headroom -42.1 mV (ntail_b_m2), gain 2.100")


TAIL_PROBES = {"ntail_a_m1": ("v(xpa.sa)", "@n.xpa.ntail_a_m1[vdssat]"),
               "ntail_a_m2": ("v(xpa.sa)", "@n.xpa.ntail_a_m2[vdssat]"),
               "ntail_b_m1": ("v(xpa.sb)", "@n.xpa.ntail_b_m1[vdssat]"),
               "ntail_b_m2": ("v(xpa.sb)", "@n.xpa.ntail_b_m2[vdssat]")}


def read_tail_case(name):
    probes = list(dict.fromkeys(probe for pair in TAIL_PROBES.values() for probe in pair))
    return om.read_sweep(CASES / name, ["v(vinx)", *probes], np.arange(3))


def test_least_headroom_known_answer():
    print("sa 180 mV and sb 172 mV; vdssat 120 and 125 mV on sa, 118 and 119 mV on sb: least 53 mV on ntail_b_m2")
    columns = read_tail_case("offset_emf_tails.txt")
    headroom, device = om.least_headroom(columns, TAIL_PROBES)
    assert headroom == pytest.approx(0.053, abs=1e-9) and device == "ntail_b_m2"
    print("each device against its own drain: with the drains swapped the least would be 47 mV")
    swapped = {name: ("v(xpa.sb)" if drain == "v(xpa.sa)" else "v(xpa.sa)", saturation)
               for name, (drain, saturation) in TAIL_PROBES.items()}
    assert om.least_headroom(columns, swapped)[0] == pytest.approx(0.047, abs=1e-9)
    print("the row at -2 mV emf")
    assert om.least_headroom(columns, TAIL_PROBES, 1)[0] == pytest.approx(0.0529, abs=1e-9)


def test_least_headroom_both_orders():
    columns = {"v(d1)": [0.20], "v(d2)": [0.15], "s1": [0.12], "s2": [0.11]}
    forward = {"n1": ("v(d1)", "s1"), "n2": ("v(d2)", "s2")}
    backward = {"n2": ("v(d2)", "s2"), "n1": ("v(d1)", "s1")}
    assert om.least_headroom(columns, forward) == (pytest.approx(0.04), "n2")
    assert om.least_headroom(columns, backward) == (pytest.approx(0.04), "n2")
    print("below saturation the headroom is negative and still the least")
    columns["v(d1)"] = [0.10]
    assert om.least_headroom(columns, forward) == (pytest.approx(-0.02), "n1")
    assert om.least_headroom(columns, backward) == (pytest.approx(-0.02), "n1")


def test_least_headroom_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_tail_case("offset_emf_tails_garbled.txt")
    columns = read_tail_case("offset_emf_tails.txt")
    with pytest.raises(MeasureError, match="no column"):
        om.least_headroom(columns, {"ntail_c": ("v(xpa.sc)", "@n.xpa.ntail_c[vdssat]")})
    with pytest.raises(MeasureError, match="no row"):
        om.least_headroom(columns, TAIL_PROBES, 3)
    with pytest.raises(MeasureError, match="no tail device"):
        om.least_headroom(columns, {})
    with pytest.raises(MeasureError, match="not finite"):
        om.least_headroom({"v(d)": [float("nan")], "s": [0.1]}, {"n": ("v(d)", "s")})


# Timed code steps

def test_step_runs_cross_the_carry_and_reach_each_trip():
    up, down = om.step_runs(85, 44)
    print(f"up {up[0]} to {up[-1]}, down {down[0]} to {down[-1]}")
    assert up == list(range(61, 86)) and down == list(range(66, 43, -1))
    for run in (up, down):
        assert {63, 64} <= set(run)
    assert om.step_runs(85, 44, lead=2)[0][0] == 62
    print("a rising trip at 64 still steps across 63 and 64")
    up, down = om.step_runs(70, 40)
    assert up[-1] == 70 and down[0] == 66
    for rising, falling in ((66, 44), (85, 66), (None, 44), (85, None)):
        with pytest.raises(MeasureError):
            om.step_runs(rising, falling)


def test_run_trip_and_error():
    up, down = om.step_runs(85, 44)
    print("states that follow the dc trips")
    assert om.run_trip(up, [code >= 85 for code in up], True) == 85
    assert om.run_trip(down, [code > 44 for code in down], False) == 44
    assert om.step_error([85, 44], [85, 44], [86, 43]) == 0
    print("one code early up, one code early down, never seen")
    assert om.run_trip(up, [code >= 84 for code in up], True) == 84
    assert om.step_error([85], [84], [86]) == 1
    assert om.step_error([44], [45], [43]) == 1
    assert om.run_trip(up, [False] * len(up), True) is None
    assert om.step_error([85], [None], [86]) == 1
    assert om.step_error([85, 44], [85, None], [86, 40]) == 4
    with pytest.raises(MeasureError, match="does not start low"):
        om.run_trip(up, [True] * len(up), True)
    with pytest.raises(MeasureError, match="does not start high"):
        om.run_trip(down, [False] * len(down), False)
    with pytest.raises(MeasureError, match="states"):
        om.run_trip(up, [False] * 3, True)
    with pytest.raises(MeasureError):
        om.step_error([None], [85], [86])


def test_unstepped_margin():
    import offset
    vp = ideal_vp()
    rise, fall = thresholds()
    runs = om.step_runs(87, 41)
    print("above the down run, code 67 stays 153 mV over the falling threshold; under the up run, code 60 159 mV")
    margin = offset.unstepped_margin(vp, rise, fall, runs, 87, False)
    assert margin == pytest.approx(vp[67] - FALL)
    assert margin == pytest.approx(-FALL + 3 * 6e-3)
    print("the up side counts where it is the nearer")
    assert offset.unstepped_margin(vp, rise - 0.01, fall, runs, 87, False) == pytest.approx(RISE - 0.01 - vp[60])
    print("with the polarity bit the other thresholds count")
    assert offset.unstepped_margin(-vp, -fall, -rise, runs, 87, True) == pytest.approx(margin)


def test_centred_shift_clears_a_threshold_on_a_code():
    step = 6e-3
    vp = ideal_vp(step)
    print("rising threshold 0.1 mV above code 86, falling halfway between 41 and 42")
    rise, fall = np.full(CODES, vp[86] + 1e-4), np.full(CODES, FALL)
    shift, rising, falling = om.centred_shift(vp, rise, fall, step)
    print(f"shift {shift:+.3f} codes, trips {rising} and {falling}")
    assert (rising, falling) == (87, 41)
    assert -0.25 < shift <= -0.2 + 1e-9
    for side in (-0.2, 0.0, 0.2):
        assert om.trim_search(vp + (shift + side) * step, rise, fall)[:2] == (87, 41)
    print("a falling threshold 0.1 mV above code 41 lowers the output too, and the trips hold")
    rise, fall = np.full(CODES, RISE), np.full(CODES, vp[41] + 1e-4)
    shift, rising, falling = om.centred_shift(vp, rise, fall, step)
    assert -0.25 < shift <= -0.2 + 1e-9 and (rising, falling) == (87, 41)
    print("a falling threshold 0.1 mV under code 42 raises it")
    fall = np.full(CODES, vp[42] - 1e-4)
    shift, rising, falling = om.centred_shift(vp, rise, fall, step)
    assert 0.2 - 1e-9 <= shift < 0.25 and (rising, falling) == (87, 41)


def test_centred_shift_keeps_clear_thresholds_and_polarity():
    step = 6e-3
    print("thresholds halfway between codes need no shift")
    rise, fall = np.full(CODES, ideal_vp(step)[86] + step / 2), np.full(CODES, FALL)
    assert om.centred_shift(ideal_vp(step), rise, fall, step) == (0.0, 87, 41)
    print("a falling DAC read through the polarity bit gives the mirrored shift")
    rise = np.full(CODES, ideal_vp(step)[86] + 1e-4)
    shift, rising, falling = om.centred_shift(-ideal_vp(step), -fall, -rise, -step, invert=True)
    assert (rising, falling) == (87, 41) and abs(shift) >= 0.2 - 1e-9


def test_centred_shift_rejects_bad_input():
    rise, fall = thresholds()
    with pytest.raises(MeasureError):
        om.centred_shift(ideal_vp()[:100], rise, fall, 6e-3)
    with pytest.raises(MeasureError):
        om.centred_shift(ideal_vp(), rise, fall, 0.0)
    with pytest.raises(MeasureError):
        om.centred_shift(ideal_vp(), rise, fall, float("nan"))

def test_skew_moves_top_pins_only():
    waves = om.pin_waves([62, 63, 64, 65], codes.trim_pins, 1e-9, 2e-9, 50e-12, 10e-12)
    print("63 to 64 moves enx alone, 50 ps late")
    assert len(waves["enx"]) == 2 and waves["enx"][1][1] == 0
    assert waves["enx"][1][0] == pytest.approx(3e-9 + 50e-12)
    print("62 to 63 moves enp0, the heaviest mover, late too")
    assert waves["enp0"][1][0] == pytest.approx(1e-9 + 50e-12)
    waves = om.pin_waves([47, 48], codes.trim_pins, 1e-9, 2e-9, -50e-12, 10e-12)
    print("47 to 48: enp4 early, enp3..0 on time")
    assert waves["enp4"][1][0] == pytest.approx(1e-9 - 50e-12)
    assert all(waves[f"enp{k}"][1][0] == pytest.approx(1e-9) for k in range(4))


def test_pwl_inverted_for_driver():
    text = om.pwl_points([(0.0, 1), (1e-9, 0)], 0.7, 10e-12)
    values = [float(x) for x in text.split()]
    assert values == pytest.approx([0.0, 0.0, 0.995e-9, 0.0, 1.005e-9, 0.7])
    with pytest.raises(MeasureError):
        om.pwl_points([(0.0, 1), (1e-9, 0), (1.005e-9, 1)], 0.7, 10e-12)


# Comparator branches

def s_curve(state, fold=0.134, where=0.13):
    """Input that holds a latch at state, turning at +-fold where the state is -+where."""
    beta = 1.5 * fold / where
    return beta / (3 * where ** 2) * state ** 3 - beta * state


def branch(side, inner=0.05, step=0.01, q_from=None):
    """Branch of one side swept in from 0.3 V, q holding the side's state, or changing at q_from."""
    state = side * np.arange(0.30, inner - 1e-9, -step)
    held = 0.0 if side < 0 else 0.7
    q = np.full(len(state), held)
    if q_from is not None:
        q[np.abs(state) < q_from] = 0.7 - held
    return state, s_curve(state), q


def test_parabola_vertex_known_answer():
    x = np.array([0.10, 0.12, 0.14])
    position, value = om.parabola_vertex(x, 0.13 - 5 * (x - 0.125) ** 2)
    assert position == pytest.approx(0.125) and value == pytest.approx(0.13)
    with pytest.raises(MeasureError, match="outside"):
        om.parabola_vertex(x, 0.13 - 5 * (x - 0.2) ** 2)
    with pytest.raises(MeasureError, match="line|outside"):
        om.parabola_vertex(x, 2 * x)
    with pytest.raises(MeasureError, match="three"):
        om.parabola_vertex(x[:2], x[:2])


def test_crossing_and_physical_prefix():
    vd = np.array([0.10, 0.11, 0.12, 0.13])
    assert om.crossing(vd, [0.0, 0.1, 0.5, 0.7], 0.35) == pytest.approx(0.11625)
    assert om.crossing(vd, [0.7, 0.6, 0.2, 0.0], 0.35) == pytest.approx(0.11625)
    assert om.crossing(vd, [0.0, 0.0, 0.1, 0.2], 0.35) is None
    assert om.physical([0.1, -0.2, 5.6, 0.1], 1.0) == 2
    assert om.physical([0.1, -0.2], 1.0) == 2
    assert om.physical([-1.0, 0.1], 1.0) == 0


def test_branch_folds_known_answer():
    print("an S-curve that turns at +134 and -134 mV, where the state is -130 and +130 mV")
    rise, fall, rise_state, fall_state = om.branch_folds(branch(-1), branch(1), 1.0)
    assert rise == pytest.approx(0.134, abs=2e-6) and fall == pytest.approx(-0.134, abs=2e-6)
    assert rise_state == pytest.approx(-0.13, abs=1e-3) and fall_state == pytest.approx(0.13, abs=1e-3)
    print("a narrower window")
    low, high = ((state, s_curve(state, 0.05, 0.13), q) for state, _, q in (branch(-1), branch(1)))
    assert om.branch_folds(low, high, 1.0)[:2] == pytest.approx((0.05, -0.05), abs=2e-6)


def test_branch_folds_swapped_short_or_astray():
    with pytest.raises(MeasureError, match="held end"):
        om.branch_folds(branch(1), branch(-1), 1.0)
    with pytest.raises(MeasureError, match="not turned"):
        om.branch_folds(branch(-1, inner=0.14), branch(1), 1.0)
    print("a run that strays after the fold keeps its points up to there")
    state, vd, q = branch(-1)
    vd[-3:] = 5.6
    assert om.branch_folds((state, vd, q), branch(1), 1.0)[0] == pytest.approx(0.134, abs=2e-6)
    print("one that strays before the fold cannot give it")
    vd[15:] = 5.6
    with pytest.raises(MeasureError, match="not turned"):
        om.branch_folds((state, vd, q), branch(1), 1.0)
    with pytest.raises(MeasureError, match="unequal"):
        om.branch_folds((state, vd[:-1], q), branch(1), 1.0)


def past_middle(side, curve, held=0.08, through=0.05, step=2e-3):
    """Branch of one side swept in from held past the middle to through on the other side."""
    state = side * np.arange(held, -through - 1e-9, -step)
    return state, curve(state), np.full(len(state), 0.0 if side < 0 else 0.7)


def test_branch_folds_past_the_middle_take_the_first_turn():
    print("folds of +-0.5 mV where the state is -+8 mV, swept 50 mV past the middle, where the input climbs again")
    curve = lambda state: s_curve(state, 0.5e-3, 0.008)
    low, high = past_middle(-1, curve), past_middle(1, curve)
    assert np.argmax(low[1]) == len(low[1]) - 1
    rise, fall, rise_state, fall_state = om.branch_folds(low, high, 1.0)
    assert rise == pytest.approx(0.5e-3, abs=0.5e-6) and fall == pytest.approx(-0.5e-3, abs=0.5e-6)
    assert rise_state == pytest.approx(-0.008, abs=0.2e-3) and fall_state == pytest.approx(0.008, abs=0.2e-3)


def test_branch_folds_of_a_latch_off_centre():
    print("the same latch 12 mV off centre and 2 mV off at the input: the low branch folds past the middle")
    curve = lambda state: s_curve(state - 0.012, 0.5e-3, 0.008) + 2e-3
    rise, fall, rise_state, fall_state = om.branch_folds(past_middle(-1, curve), past_middle(1, curve), 1.0)
    assert rise == pytest.approx(2.5e-3, abs=0.5e-6) and fall == pytest.approx(1.5e-3, abs=0.5e-6)
    assert rise_state == pytest.approx(0.004, abs=0.2e-3) and fall_state == pytest.approx(0.020, abs=0.2e-3)
    print("mirrored, the high branch folds past the middle")
    mirror = lambda state: -curve(-state)
    rise, fall, rise_state, fall_state = om.branch_folds(past_middle(-1, mirror), past_middle(1, mirror), 1.0)
    assert rise == pytest.approx(-1.5e-3, abs=0.5e-6) and fall == pytest.approx(-2.5e-3, abs=0.5e-6)
    assert rise_state == pytest.approx(-0.020, abs=0.2e-3) and fall_state == pytest.approx(-0.004, abs=0.2e-3)


def test_branches_that_never_turn_read_a_window_of_zero():
    for offset in (3e-3, -3e-3):
        print(f"no hysteresis, {offset * 1e3:+.0f} mV at the middle: both folds there, the window zero")
        curve = lambda state: 0.8 * state + 2 * state ** 3 + offset
        for step in (2e-3, 3e-3):
            rise, fall, rise_state, fall_state = om.branch_folds(past_middle(-1, curve, step=step),
                                                                 past_middle(1, curve, step=step), 1.0)
            assert rise == fall == pytest.approx(offset, abs=0.1e-6)
            assert rise_state == fall_state == 0.0


def test_branches_that_do_not_turn_otherwise_fail():
    curve = lambda state: 0.8 * state + 2 * state ** 3
    print("a branch that stops short of the middle has not turned")
    with pytest.raises(MeasureError, match="not turned"):
        om.branch_folds(past_middle(-1, curve, through=-0.02), past_middle(1, curve), 1.0)
    print("one that strays before the middle has not turned either")
    state, vd, q = past_middle(-1, curve)
    vd[30:] = 5.6
    with pytest.raises(MeasureError, match="not turned"):
        om.branch_folds((state, vd, q), past_middle(1, curve), 1.0)
    print("one branch straight through the middle while the other turns")
    folded = lambda state: s_curve(state, 0.5e-3, 0.008)
    with pytest.raises(MeasureError, match="low branch runs past the middle without turning, yet"):
        om.branch_folds(past_middle(-1, curve), past_middle(1, folded), 1.0)
    with pytest.raises(MeasureError, match="high branch runs past the middle without turning, yet"):
        om.branch_folds(past_middle(-1, folded), past_middle(1, curve), 1.0)


def test_middle_input_known_answer():
    assert om.middle_input([-0.003, -0.001, 0.001], [1e-3, 2e-3, 4e-3]) == pytest.approx(3e-3)
    assert om.middle_input([0.003, 0.001, -0.003], [-1e-3, -2e-3, -6e-3]) == pytest.approx(-3e-3)
    assert om.middle_input([-0.002, 0.0, 0.002], [1e-3, 5e-3, 9e-3]) == pytest.approx(5e-3)
    with pytest.raises(MeasureError, match="middle"):
        om.middle_input([-0.003, -0.001], [1e-3, 2e-3])
    with pytest.raises(MeasureError, match="middle"):
        om.middle_input([0.0, 0.001], [1e-3, 2e-3])
    with pytest.raises(MeasureError, match="two points"):
        om.middle_input([-0.001, 0.001], [1e-3])


def test_comparator_trips_follow_the_folds():
    low, high = branch(-1, inner=0.145), branch(1, inner=0.145)
    assert om.comparator_trips(0.134, -0.134, low, high, 0.35, 1.0) == (0.134, -0.134)
    print("q changing inside the folds, where the branches are unstable, leaves the trips at the folds")
    assert om.comparator_trips(0.134, -0.134, branch(-1, q_from=0.12), branch(1, q_from=0.12), 0.35, 1.0) == \
        (0.134, -0.134)


def test_comparator_trips_where_q_changes_on_a_stable_branch():
    print("q goes high on the low branch 195 mV from the middle, before the latch turns")
    rising, falling = om.comparator_trips(0.134, -0.134, branch(-1, q_from=0.195), branch(1), 0.35, 1.0)
    assert rising == pytest.approx(s_curve(-0.195), abs=1e-3) and falling == -0.134
    print("q stays low on the high branch out to 195 mV: it goes low there on the way down")
    rising, falling = om.comparator_trips(0.134, -0.134, branch(-1), branch(1, q_from=0.195), 0.35, 1.0)
    assert rising == 0.134 and falling == pytest.approx(s_curve(0.195), abs=1e-3)
    print("q stays low on the high branch out to 285 mV: past the rising fold, so it rises there")
    rising, falling = om.comparator_trips(0.134, -0.134, branch(-1), branch(1, q_from=0.285), 0.35, 1.0)
    assert rising == pytest.approx(s_curve(0.285), abs=1e-3) and rising > 0.134
    assert falling == pytest.approx(rising)


def test_comparator_trips_reject_wrong_or_short_branches():
    with pytest.raises(MeasureError, match="reads q high"):
        om.comparator_trips(0.134, -0.134, branch(-1, q_from=0.31), branch(1), 0.35, 1.0)
    with pytest.raises(MeasureError, match="reads q low"):
        om.comparator_trips(0.134, -0.134, branch(-1), branch(1, q_from=0.31), 0.35, 1.0)
    state, vd, q = branch(-1)
    with pytest.raises(MeasureError, match="two points"):
        om.comparator_trips(0.134, -0.134, (state, vd[:-1], q), branch(1), 0.35, 1.0)
    vd[1:] = 5.6
    with pytest.raises(MeasureError, match="at once"):
        om.comparator_trips(0.134, -0.134, (state, vd, q), branch(1), 0.35, 1.0)


def case_branch(name):
    path = CASES / name
    count = len(path.read_text().splitlines()) - 1
    data = om.read_sweep(path, ["v(vstate)", "v(vd)", "v(q)"], np.arange(count))
    return data["v(vstate)"], data["v(vd)"], data["v(q)"]


def test_branch_case_known_answer():
    print("the nominal comparator at tt, code 3, common mode 0.544 V: folds at +-133.15 mV")
    low, high = case_branch("offset_branch_low.txt"), case_branch("offset_branch_high.txt")
    rise, fall, _, _ = om.branch_folds(low, high, 1.0)
    assert rise == pytest.approx(0.13315, abs=0.05e-3) and fall == pytest.approx(-0.13315, abs=0.05e-3)
    assert om.comparator_trips(rise, fall, low, high, 0.35, 1.0) == (rise, fall)


def test_branch_case_garbled_or_missing_fails():
    with pytest.raises(MeasureError, match="not a number"):
        case_branch("offset_branch_garbled.txt")
    with pytest.raises(MeasureError, match="no such file"):
        om.read_sweep(CASES / "offset_branch_missing.txt", ["v(vd)"], [0])


def test_branch_case_narrow_window():
    print("seed 30 at ss_hot, code 0, 2 mV steps through the middle: the low branch turns 21.7 mV from it,")
    print("the high one 3.9 mV from it on its own side, 0.23 mV apart at the comparator input")
    low, high = case_branch("offset_branch_narrow_low.txt"), case_branch("offset_branch_narrow_high.txt")
    assert low[0][-1] > 0 > high[0][-1]
    rise, fall, rise_state, fall_state = om.branch_folds(low, high, 1.0)
    print(f"folds {rise * 1e3:+.4f} and {fall * 1e3:+.4f} mV "
          f"at states {rise_state * 1e3:+.2f} and {fall_state * 1e3:+.2f} mV")
    assert rise == pytest.approx(-0.4095e-3, abs=2e-6) and fall == pytest.approx(-0.6364e-3, abs=2e-6)
    assert rise_state == pytest.approx(-0.0217, abs=0.5e-3) and fall_state == pytest.approx(0.0039, abs=0.5e-3)
    print("the branch cut at the old inner end, 20 mV from the middle, has not turned")
    keep = low[0] <= -0.0215
    with pytest.raises(MeasureError, match="not turned"):
        om.branch_folds(tuple(column[keep] for column in low), high, 1.0)


def test_branch_case_without_hysteresis():
    print("seed 30 at ss_hot with its always-on hysteresis tail cut to 4 fins: code 0 never turns,")
    print("so both folds lie where the branches cross the middle, +5.65 mV, and the window is zero")
    low, high = case_branch("offset_branch_straight_low.txt"), case_branch("offset_branch_straight_high.txt")
    rise, fall, rise_state, fall_state = om.branch_folds(low, high, 1.0)
    assert rise == fall == pytest.approx(5.6548e-3, abs=2e-6)
    assert rise_state == fall_state == 0.0


def test_branch_case_without_hysteresis_garbled_fails():
    with pytest.raises(MeasureError, match="fields"):
        case_branch("offset_branch_straight_garbled.txt")
    with pytest.raises(MeasureError, match="no such file"):
        om.read_sweep(CASES / "offset_branch_straight_missing.txt", ["v(vd)"], [0])


def test_branch_program_points():
    ends = {3: (0.30, 0.05), 0: (0.15, 0.02)}
    gains, clamps = (0.0, 1e3, 1e9), (0.0, 1e-4, 1e-2)
    program = om.BranchProgram(3, 0.45, ends, gains, clamps)
    print("the sweep starts twice at the held end of the low side with the loop open, then closes it")
    assert program.points[0] == program.points[1]
    assert program.column("gain")[:4] == [0.0, 0.0, 1e3, 1e9]
    assert program.points[0][:3] == (-0.30, 0.0, 0.45)
    program.branch(3, 0.50, ((0.19, 0.06), (0.0, 0.01)), 0.06, 0.03)
    code, cm, side, free, first, last = program.branches[0]
    state = program.column("state")[first:last + 1]
    print(f"branch of {len(state)} points from {state[0]} to {state[-1]}")
    assert (code, cm, side, free) == (3, 0.50, -1, False)
    assert state[0] == pytest.approx(-0.30) and state[-1] == pytest.approx(-0.05)
    assert np.all(np.diff(state) > 0) and max(np.diff(state)) <= 0.06 + 1e-12
    assert np.diff(state)[-1] == pytest.approx(0.01)
    assert set(program.column("cm")[first:last + 1]) == {0.50}
    assert set(program.column("clamp")[first:last + 1]) == {1e-2}
    assert program.points[first] == program.points[first - 1]
    print("a free branch releases the clamps with the loop open, then reads q out to an inner end")
    program.branch(3, 0.50, ((0.0, 0.04),), 0.06, 0.03, free=True, inner=0.145, retrace=0.03)
    _, _, _, free, first, last = program.branches[1]
    assert free and set(program.column("clamp")[first:last + 1]) == {0.0}
    release = [index for index in range(1, first) if program.points[index][5] != program.points[index - 1][5]]
    assert release and all(program.points[index][1] == 0.0 for index in release)
    assert program.column("state")[last] == pytest.approx(-0.145)
    print("code 0 at its own held end, its pins and the clamps set with the loop open")
    before = len(program)
    program.branch(0, 0.50, ((0.0, 0.01),), 0.06, 0.03)
    _, _, _, _, first, last = program.branches[2]
    assert program.points[first][3:5] == (0.0, 0.0) and program.column("state")[first] == pytest.approx(-0.15)
    changes = [index for index in range(before, first)
               if program.points[index][3:6] != program.points[index - 1][3:6]]
    assert changes and all(program.points[index][1] == 0.0 for index in changes)
    print("across the middle with the loop open and the clamps moved to the high side's rails")
    program.cross(0.05)
    program.branch(3, 0.50, ((0.0, 0.01),), 0.06, 0.03)
    _, _, side, _, first, last = program.branches[3]
    assert side == 1 and program.column("state")[first] == pytest.approx(0.30)
    assert program.points[first][6] == 0.0
    crossing = [index for index in range(1, first) if program.points[index][0] * program.points[index - 1][0] <= 0]
    assert crossing and all(program.points[index][1] == 0.0 for index in crossing)


def test_branch_program_rejects_bad_ends():
    program = om.BranchProgram(3, 0.45, {3: (0.30, 0.05)}, (0.0, 1e9), (0.0, 1e-2))
    with pytest.raises(MeasureError, match="no branch ends"):
        program.branch(2, 0.5, ((0.0, 0.01),), 0.06, 0.03)
    with pytest.raises(MeasureError, match="held end"):
        program.branch(3, 0.5, ((0.0, 0.01),), 0.06, 0.03, inner=0.35)
    with pytest.raises(MeasureError, match="inward"):
        om.BranchProgram(3, 0.45, {3: (0.05, 0.30)}, (0.0, 1e9), (0.0, 1e-2))
    program.cross(0.05)
    with pytest.raises(MeasureError, match="crossed"):
        program.cross(0.05)


def test_branch_program_runs_past_the_middle():
    program = om.BranchProgram(3, 0.45, {3: (0.30, 0.05), 0: (0.15, 0.02)}, (0.0, 1e3, 1e9), (0.0, 1e-4, 1e-2))
    print("code 0 runs 50 mV past the middle, in its last steps, and back to its held end")
    program.branch(0, 0.50, ((0.19, 0.06), (0.0, 0.01)), 0.06, 0.03, through=0.05)
    _, _, side, free, first, last = program.branches[0]
    state = program.column("state")[first:last + 1]
    assert side == -1 and not free
    assert state[0] == pytest.approx(-0.15) and state[-1] == pytest.approx(0.05)
    assert np.all(np.diff(state) > 0) and max(np.diff(state)) <= 0.06 + 1e-12
    assert max(np.diff(state)[np.array(state[:-1]) >= -0.01]) == pytest.approx(0.01)
    assert program.column("state")[-1] == pytest.approx(-0.15)
    print("on the high side it ends 50 mV under the middle, past an inner end given too")
    program.cross(0.05)
    program.branch(3, 0.50, ((0.0, 0.01),), 0.06, 0.03, inner=0.10, through=0.05)
    _, _, side, _, first, last = program.branches[1]
    assert side == 1 and program.column("state")[first] == pytest.approx(0.30)
    assert program.column("state")[last] == pytest.approx(-0.05)
    with pytest.raises(MeasureError, match="past the middle"):
        program.branch(3, 0.50, ((0.0, 0.01),), 0.06, 0.03, through=-0.01)


def test_branch_reach():
    import offset
    span, past = offset.FOLD_SPAN, offset.PAST_MIDDLE
    print("a first pass of the nominal die and a die's own fold well clear of the inner end keep their ends")
    assert offset.branch_reach(0, None, False, False) == (None, 0.0)
    assert offset.branch_reach(0, 0.10, True, False) == (pytest.approx(0.10 - span[True]), 0.0)
    assert offset.branch_reach(0, 0.08, False, False) == (None, 0.0)
    print("a fold that may lie inside the inner end, past the middle, or a careful pass run past the middle")
    assert offset.branch_reach(0, 0.0215, True, False) == (None, past)
    assert offset.branch_reach(0, -0.004, True, False) == (None, past)
    assert offset.branch_reach(0, 0.0, True, False) == (None, past)
    assert offset.branch_reach(0, 0.06, False, False) == (None, past)
    assert offset.branch_reach(0, 0.10, True, True) == (None, past)
    print("code 3 keeps 50 mV from the middle")
    assert offset.branch_reach(3, 0.13, True, False) == (pytest.approx(0.13 - span[True]), 0.0)
    assert offset.branch_reach(3, 0.085, True, False) == (None, past)


def test_branch_program_starts_from_the_middle():
    ends = {3: (0.30, 0.05)}
    gains, clamps = (0.0, 1e3, 1e9), (0.0, 1e-4, 1e-2)
    plain = om.BranchProgram(3, 0.45, ends, gains, clamps)
    program = om.BranchProgram(3, 0.45, ends, gains, clamps, approach=0.05)
    print("twice at the middle with the loop open, out to the held end in 50 mV steps, then the loop closes")
    state, gain = program.column("state"), program.column("gain")
    assert state[:2] == [0.0, 0.0] and program.points[0] == program.points[1]
    assert state[:8] == pytest.approx([0.0, 0.0, -0.05, -0.10, -0.15, -0.20, -0.25, -0.30])
    assert set(gain[:8]) == {0.0} and gain[8:10] == [1e3, 1e9]
    assert set(program.column("clamp")[:10]) == {1e-2}
    print("past the approach, the points are those of the plain program")
    assert program.points[7:] == plain.points[1:]
    program.branch(3, 0.50, ((0.0, 0.01),), 0.06, 0.03)
    plain.branch(3, 0.50, ((0.0, 0.01),), 0.06, 0.03)
    first, last = program.branches[0][4:]
    assert program.points[first:last + 1] == plain.points[first - 6:last - 5]
    with pytest.raises(MeasureError, match="approach"):
        om.BranchProgram(3, 0.45, ends, gains, clamps, approach=0.4)
    with pytest.raises(MeasureError, match="approach"):
        om.BranchProgram(3, 0.45, ends, gains, clamps, approach=-0.05)


def test_failed_point_of_a_dc_sweep():
    print("the point where the fold sweep stopped, from its log")
    assert om.failed_point((CASES / "offset_folds_failed.log").read_text()) == 150
    assert om.failed_point("doAnalyses: DC:  Timestep too small;  vx = 1: cause unrecorded.") == 1
    assert om.failed_point("doAnalyses: DC:  Timestep too small;  vin = 0.25: cause unrecorded.", "vin") == 0.25
    print("a log that names no point, or another source")
    assert om.failed_point("doAnalyses: TRAN:  Timestep too small; time = 3.27e-09") is None
    assert om.failed_point("doAnalyses: DC:  Timestep too small;  vin = 2: cause unrecorded.") is None


# Fold deck retries

FAKE_NGSPICE = """#!{python}
import json
import pathlib
import re
import sys

# Fail or stray as planned for this run, else write the forced states of the deck's program
plan = json.loads(pathlib.Path("fake.json").read_text())
plan["runs"] += 1
pathlib.Path("fake.json").write_text(json.dumps(plan))
outcome = plan["outcomes"][plan["runs"] - 1] if plan["runs"] <= len(plan["outcomes"]) else "converge"
if outcome == "fail":
    sys.stdout.write(pathlib.Path(plan["log"]).read_text())
    sys.exit(0)
deck = pathlib.Path(sys.argv[-1]).read_text()
first, last = (int(value) for value in re.search(r"dc Vx (\\d+) (\\d+) 1", deck).groups())
out_file = re.search(r"wrdata (\\S+)", deck).group(1)
table = deck.split("Evstate", 1)[1].split("Evgain", 1)[0]
states = [float(value) for value in re.findall(r"\\+ \\(\\d+, ([^)]*)\\)", table)]
vd = 6.0 if outcome == "stray" else -0.01 * plan["runs"]
rows = ["v-sweep v(vstate) v(vd) v(q)"]
rows += [f"{{point}} {{states[point]:.9e}} {{vd}} 0" for point in range(first, last + 1)]
pathlib.Path(out_file).write_text("\\n".join(rows) + "\\n")
print("offset sweep complete")
"""


@pytest.fixture
def folds(tmp_path, monkeypatch):
    """A fake ngspice whose fold decks fail, stray or converge as planned, and a die to sweep."""
    import offset
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    workdir = tmp_path / "run"
    workdir.mkdir()
    bench = SimpleNamespace(workdir=workdir, vdd=0.7, paths={"header": "header.spice"}, nominal=None)
    rx = SimpleNamespace(label="seed12", netlist="seed12_netlist.sp", cpu={"comparator": 0.0}, fold_start=0,
                         fold_states={(code, side): [] for code in offset.HYS_CODES for side in (-1, 1)})

    def sweep(*outcomes):
        (workdir / "fake.json").write_text(json.dumps({"outcomes": outcomes, "runs": 0,
                                                       "log": str(CASES / "offset_folds_failed.log")}))
        return offset.branch_sweep(bench, rx, "seed12_folds1_0", [(3, 0.48)], False, True)
    sweep.workdir, sweep.rx = workdir, rx
    sweep.runs = lambda: json.loads((workdir / "fake.json").read_text())["runs"]
    return sweep


def test_fold_deck_that_converges_runs_once(folds):
    branches = folds()
    assert sorted(branches) == [(3, 0.48, -1, False), (3, 0.48, 1, False)]
    assert folds.runs() == 1 and not list(folds.workdir.glob("*retry*"))
    state, vd, _ = branches[(3, 0.48, -1, False)]
    assert state[0] == pytest.approx(-0.30) and set(vd) == {-0.01}


def test_fold_deck_that_fails_once_is_read_from_its_retry(folds, capsys):
    import offset
    print("the first run stops at point 150, the retry starts from the middle and converges")
    branches = folds("fail")
    logged = capsys.readouterr().err
    print(logged)
    assert "did not converge at point 150" in logged and "CPU s lost" in logged
    assert "seed12_folds1_0_retry1 converged from the middle in 50 mV steps" in logged
    assert (folds.workdir / "seed12_folds1_0.log").is_file()
    deck = (folds.workdir / "seed12_folds1_0_retry1.sp").read_text()
    assert "+ (0, 0)\n+ (1, 0)\n+ (2, -0.05)\n" in deck
    print("every branch is read from the second run, at its own states")
    for side in (-1, 1):
        state, vd, _ = branches[(3, 0.48, side, False)]
        assert set(vd) == {-0.02}
        assert state[0] == pytest.approx(side * offset.BRANCH_ENDS[3][0])
        assert state[-1] == pytest.approx(-side * offset.PAST_MIDDLE)
    assert folds.rx.cpu["comparator"] > 0
    print("the die's next fold deck starts from the middle at once")
    branches = folds()
    assert folds.runs() == 1 and set(branches[(3, 0.48, -1, False)][1]) == {-0.01}
    assert "+ (0, 0)\n+ (1, 0)\n+ (2, -0.05)\n" in (folds.workdir / "seed12_folds1_0_retry1.sp").read_text()


def test_fold_deck_astray_at_a_held_end_is_run_again(folds, capsys):
    print("a run that converges with its input volts off at the held end counts as failed")
    branches = folds("stray", "fail")
    logged = capsys.readouterr().err
    print(logged)
    assert "strayed to an input of +6.00 V at the held end" in logged
    assert "seed12_folds1_0_retry2 converged from the middle in 20 mV steps" in logged
    assert folds.runs() == 3 and set(branches[(3, 0.48, 1, False)][1]) == {-0.03}


def test_fold_deck_that_fails_every_start_raises(folds):
    import offset
    tries = len(offset.FOLD_TRIES)
    with pytest.raises(benchlib.BenchError, match=f"seed12_folds1_0_retry{tries - 1} .*did not converge at "
                                                  f"point 150 .*the last of {tries} starts tried"):
        folds(*["fail"] * tries)
    print("each start ran once and left its log")
    assert folds.runs() == tries
    assert len(list(folds.workdir.glob("seed12_folds1_0*.log"))) == tries
    print("a last start that strays fails too")
    with pytest.raises(benchlib.BenchError, match="strayed"):
        folds(*["fail"] * (tries - 1), "stray")


def test_needed_common_modes():
    vp = ideal_vp()
    rise, fall = thresholds()
    cm = 0.5 - 1e-3 * np.abs(np.arange(CODES) - 64)
    found = om.trim_search(vp, rise, fall)
    needed = om.needed_common_modes(vp, cm, rise, fall, found, 5e-3)
    print(f"trips {found[:3]}: rise at {needed['rise']}, fall at {needed['fall']}")
    print("codes 86 and 42 lie 3 mV inside the thresholds, and are needed too")
    assert needed["rise"] == pytest.approx(sorted([cm[87], cm[86], cm[64]]))
    assert needed["fall"] == pytest.approx(sorted([cm[41], cm[42], cm[64]]))
    print("a code 2 mV under the rising threshold is decided within 5 mV of it")
    vp[80] = RISE - 2e-3
    assert om.needed_common_modes(vp, cm, rise, fall, om.trim_search(vp, rise, fall), 5e-3)["rise"] == \
        pytest.approx(sorted([cm[87], cm[86], cm[80], cm[64]]))
    with pytest.raises(MeasureError):
        om.needed_common_modes(vp[:-1], cm[:-1], rise[:-1], fall[:-1], found, 5e-3)


def test_missing_common_modes():
    assert om.missing_common_modes([0.50, 0.47], [], 4e-3) == [0.47, 0.50]
    print("one within 4 mV of a measured one is served, two within 4 mV of each other merge")
    assert om.missing_common_modes([0.50, 0.47, 0.4735], [0.503], 4e-3) == [0.47]
    assert om.missing_common_modes([0.4735, 0.47], [], 4e-3) == [0.47]


# Node voltages

def test_read_nodes_known_answer():
    nodes = om.read_nodes(CASES / "offset_nodes.txt", 1, ["enn0"])
    assert nodes == {"coil": pytest.approx(0.4137), "xpa.tail": pytest.approx(0.1341),
                     "outp": pytest.approx(0.501), "outn": pytest.approx(0.586)}
    assert om.read_nodes(CASES / "offset_nodes.txt", 0)["enn0"] == 0.0
    card = om.nodeset(nodes, width=40)
    print(card)
    assert card.startswith(".nodeset v(coil)=0.4137") and card.count("\n+") == card.count("\n") - 1
    assert "v(outn)=0.586" in card


def test_read_nodes_garbled_or_missing_fails():
    with pytest.raises(MeasureError, match="not a number"):
        om.read_nodes(CASES / "offset_nodes_garbled.txt", 1)
    with pytest.raises(MeasureError, match="no row"):
        om.read_nodes(CASES / "offset_nodes.txt", 2)
    with pytest.raises(MeasureError, match="no such file"):
        om.read_nodes(CASES / "offset_nodes_missing.txt")
    with pytest.raises(MeasureError):
        om.nodeset({})


# Fold readings from slow ramps

def case_ramps():
    """Program of the case ramp: a rising and a falling fold at code 64."""
    ramps = om.Ramps(64, -0.6, 4e-9)
    ramps.fold("rise_64", 0.133, 3e-3, True, 2.5e6, 2e9, 0.6, 0.3e-9, 20e-3, 100e6)
    ramps.fold("fall_64", -0.133, 3e-3, False, 2.5e6, 2e9, 0.6, 0.3e-9, 20e-3, 100e6)
    return ramps


def case_wave(name="offset_ramp.txt"):
    time, wave = benchlib.read_waveforms(CASES / name, ["v(q)", "v(outp)", "v(outn)"])
    vp = wave["v(outp)"] - wave["v(outn)"]
    cm = 0.5 * (wave["v(outp)"] + wave["v(outn)"])
    return time, wave["v(q)"], vp, cm


def test_ramp_fold_known_answer():
    print("static folds +133.5 and -132.5 mV, 0.2 ns late, 2 mV of preamp output, 2.5 mV/ns")
    time, q, vp, cm = case_wave()
    ramps = case_ramps()
    rise = om.ramp_fold(time, q, 0.35, vp, cm, ramps, "rise_64")
    fall = om.ramp_fold(time, q, 0.35, vp, cm, ramps, "fall_64")
    print(f"read {rise[0] * 1e3:.4f} and {fall[0] * 1e3:.4f} mV")
    assert rise[0] == pytest.approx(0.1340, abs=20e-6)
    assert fall[0] == pytest.approx(-0.1330, abs=20e-6)
    assert rise[1] == pytest.approx(0.54) and rise[2] == 0 and fall[2] == 0


def test_ramp_fold_position_outside_window():
    time, q, vp, cm = case_wave()
    print("a window above the fold: the flip comes before it")
    ramps = om.Ramps(64, -0.6, 4e-9)
    ramps.fold("rise_64", 0.145, 3e-3, True, 2.5e6, 2e9, 0.6, 0.3e-9, 20e-3, 100e6)
    assert om.ramp_fold(time, q, 0.35, vp, cm, case_ramps(), "rise_64")[2] == 0
    shifted = om.Ramps(64, -0.6, 4e-9)
    shifted.folds = dict(case_ramps().folds)
    start, slow, exit, end, rising = shifted.folds["rise_64"]
    shifted.points = case_ramps().points
    shifted.folds["rise_64"] = (start, exit - 0.1e-9, exit, end, rising)
    assert om.ramp_fold(time, q, 0.35, vp, cm, shifted, "rise_64")[2] == -1
    shifted.folds["rise_64"] = (start, slow, slow + 0.1e-9, end, rising)
    assert om.ramp_fold(time, q, 0.35, vp, cm, shifted, "rise_64")[2] == 1


def test_ramp_fold_swapped_or_short_fails():
    time, q, vp, cm = case_wave()
    ramps = case_ramps()
    print("a falling fold read as a rising one starts in the wrong state")
    swapped = case_ramps()
    swapped.folds["rise_64"], swapped.folds["fall_64"] = (ramps.folds["fall_64"][:4] + (True,),
                                                          ramps.folds["rise_64"][:4] + (False,))
    with pytest.raises(MeasureError, match="starts"):
        om.ramp_fold(time, q, 0.35, vp, cm, swapped, "rise_64")
    print("a waveform that stops before the fold ends")
    keep = time < ramps.folds["fall_64"][2]
    with pytest.raises(MeasureError, match="cover"):
        om.ramp_fold(time[keep], q[keep], 0.35, vp[keep], cm[keep], ramps, "fall_64")
    with pytest.raises(MeasureError, match="two points"):
        om.ramp_fold(time[:1], q[:1], 0.35, vp[:1], cm[:1], ramps, "rise_64")


def test_ramp_case_garbled_fails():
    with pytest.raises(benchlib.WaveformError):
        case_wave("offset_ramp_garbled.txt")


def test_threshold_line_through_folds():
    line = om.Threshold([(0.54, 0.133), (0.47, 0.135)])
    assert line(0.505) == pytest.approx(0.134)
    assert line.slope == pytest.approx(-2e-3 / 0.07)
    print("one fold takes the given slope")
    assert om.Threshold([(0.54, 0.133)], -0.03)(0.44) == pytest.approx(0.136)
    with pytest.raises(MeasureError):
        om.Threshold([(0.54, 0.133)])
    with pytest.raises(MeasureError):
        om.Threshold([])


def test_threshold_between_and_past_folds():
    print("three folds: linear between neighbours, not through the outer two")
    line = om.Threshold([(0.40, 0.200), (0.50, 0.140), (0.54, 0.134)], -0.05)
    assert float(line(0.45)) == pytest.approx(0.170)
    assert float(line(0.52)) == pytest.approx(0.137)
    print("past the folds it follows the given slope, not the steep one between them")
    assert float(line(0.30)) == pytest.approx(0.200 + 0.005)
    assert float(line(0.60)) == pytest.approx(0.134 - 0.003)
    assert line.slope == pytest.approx(-0.066 / 0.14)
    print("without a given slope it follows the outer folds' line")
    bare = om.Threshold([(0.40, 0.200), (0.54, 0.134)])
    assert float(bare(0.30)) == pytest.approx(0.200 + 0.066 / 0.14 * 0.10)
    print("two folds at one common mode take their mean")
    assert float(om.Threshold([(0.5, 0.13), (0.5, 0.14)], 0.0)(0.6)) == pytest.approx(0.135)


def test_ramps_fold_times():
    ramps = case_ramps()
    start, slow, exit, end, rising = ramps.folds["rise_64"]
    assert rising and start == pytest.approx(4e-9)
    print("slow ramp of 6 mV at 2.5 mV/ns")
    assert exit - slow == pytest.approx(2.4e-9)
    assert np.interp(slow, ramps.array("time"), ramps.array("vd")) == pytest.approx(0.130)
    assert np.interp(exit, ramps.array("time"), ramps.array("vd")) == pytest.approx(0.136)
    assert ramps.folds["fall_64"][0] == pytest.approx(end)
