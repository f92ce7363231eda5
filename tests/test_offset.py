"""Offset trim measurement tests."""

from pathlib import Path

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


def test_input_trip_and_residual_known_answer_and_sign():
    for offset in (3.1e-3, -3.1e-3):
        print(f"curve centred on {offset * 1e3:+.1f} mV")
        vin, vp = preamp_curve(offset)
        expected = {key: offset + 0.3 / 2.9 * np.arctanh(level / 0.3)
                    for key, level in (("rise", RISE), ("fall", FALL))}
        rising, resolved = om.input_trip(vin, vp, np.full(len(vin), RISE), 0.2e-3)
        assert resolved and rising == pytest.approx(expected["rise"], abs=5e-6)
        falling, resolved = om.input_trip(vin[::-1], vp[::-1], np.full(len(vin), FALL), 0.2e-3)
        assert resolved and falling == pytest.approx(expected["fall"], abs=5e-6)
        assert om.residual(rising, falling) == pytest.approx(offset, abs=10e-6)


def test_input_trip_follows_common_mode_threshold():
    print("a threshold that rises along the sweep is met later")
    vin, vp = preamp_curve(0.0)
    flat, _ = om.input_trip(vin, vp, np.full(len(vin), RISE), 0.2e-3)
    sloped, _ = om.input_trip(vin, vp, RISE + 0.05 * (vin - vin[0]), 0.2e-3)
    assert sloped > flat


def test_input_trip_coarse_or_missing():
    vin, vp = preamp_curve(0.0, step=1e-3)
    print("points 1 mV apart around the crossing give only an estimate")
    value, resolved = om.input_trip(vin, vp, np.full(len(vin), RISE), 0.2e-3)
    assert not resolved
    with pytest.raises(MeasureError, match="does not reach"):
        om.input_trip(vin, vp, np.full(len(vin), 0.5), 0.2e-3)
    with pytest.raises(MeasureError, match="one way"):
        om.input_trip(np.r_[vin, vin[-1]], np.r_[vp, vp[-1]], np.full(len(vin) + 1, RISE), 0.2e-3)


def test_extrapolated_trip():
    vin = np.array([0.0, 1e-3, 2e-3])
    vp = 3 * vin
    assert om.extrapolated_trip(vin, vp, np.full(3, 0.03)) == pytest.approx(0.01)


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


# Timed code steps

def test_step_sequence_spans_trips_and_carry():
    sequence = om.step_sequence(87, 41)
    assert sequence[0] == 39 and max(sequence) == 89 and sequence[-1] == 39
    assert {63, 64} <= set(sequence)
    with pytest.raises(MeasureError):
        om.step_sequence(41, 87)


def test_stepped_trips_and_error():
    sequence = om.step_sequence(87, 41)
    top = sequence.index(max(sequence))
    print("states that follow the dc trips")
    high = [(code >= 87) if step <= top else (code > 41) for step, code in enumerate(sequence)]
    stepped = om.stepped_trips(sequence, high)
    assert stepped == (87, 41)
    assert om.step_error((87, 41), stepped, sequence) == 0
    print("a glitch that trips one code early on the way up")
    high = [(code >= 86) if step <= top else (code > 41) for step, code in enumerate(sequence)]
    assert om.step_error((87, 41), om.stepped_trips(sequence, high), sequence) == 1
    print("one code early on the way down")
    high = [(code >= 87) if step <= top else (code > 42) for step, code in enumerate(sequence)]
    assert om.step_error((87, 41), om.stepped_trips(sequence, high), sequence) == 1
    print("never high")
    assert om.step_error((87, 41), om.stepped_trips(sequence, [False] * len(sequence)), sequence) > 1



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


def test_lag_from_two_rates():
    print("readings with a lag of 0.2 mV per (mV/ns)^(2/3) over a fold at 133 mV")
    def reading(rate):
        return 0.133 + 0.2e-3 * (rate / 1e6) ** (2 / 3)
    lag = om.lag_at(2.5e6, 1.25e6, reading(2.5e6), reading(1.25e6))
    assert lag == pytest.approx(0.2e-3 * 2.5 ** (2 / 3), rel=1e-9)
    print("a falling fold lags downward")
    lag = om.lag_at(2.5e6, 1.25e6, -reading(2.5e6), -reading(1.25e6))
    assert lag == pytest.approx(-0.2e-3 * 2.5 ** (2 / 3), rel=1e-9)
    with pytest.raises(MeasureError):
        om.lag_at(1.25e6, 2.5e6, 0.1, 0.1)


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


# Sweep programs

def test_program_steps_and_segments():
    program = om.Program(0, 0.6)
    program.go("code", 2, 0.5, name="codes")
    program.go("vd", 0.6, 0.01)
    program.go("emf", -1e-3, 0.4e-3, name="input")
    assert program.points["code"] == [0, 0.5, 1, 1.5, 2, 2, 2, 2]
    assert program.array("emf")[program.segments["input"]] == pytest.approx([0, -1e-3 / 3, -2e-3 / 3, -1e-3])
    assert program.segments["codes"] == slice(0, 5)
    with pytest.raises(MeasureError):
        program.go("code", 3, 0.5, name="codes")


def test_ramps_fold_times():
    ramps = case_ramps()
    start, slow, exit, end, rising = ramps.folds["rise_64"]
    assert rising and start == pytest.approx(4e-9)
    print("slow ramp of 6 mV at 2.5 mV/ns")
    assert exit - slow == pytest.approx(2.4e-9)
    assert np.interp(slow, ramps.array("time"), ramps.array("vd")) == pytest.approx(0.130)
    assert np.interp(exit, ramps.array("time"), ramps.array("vd")) == pytest.approx(0.136)
    assert ramps.folds["fall_64"][0] == pytest.approx(end)


def test_next_window_moves_toward_the_fold():
    import offset
    unknown = [-np.inf, np.inf]
    print("a rising fold read before its window: the next window lies below the reading and reaches")
    print("a fold window past it")
    bounds = list(unknown)
    estimate, window = offset.next_window(0.133, 3e-3, 0.125, -1, True, 0.5e-3, bounds)
    assert estimate + window == pytest.approx(0.125 + offset.FOLD_WINDOW) and window == pytest.approx(20e-3)
    assert bounds == [-np.inf, pytest.approx(0.125)]
    print("a falling fold read after its window: the next window lies below the window's end and")
    print("starts a fold window above it")
    bounds = list(unknown)
    estimate, window = offset.next_window(-0.133, 3e-3, -0.3, 1, False, -0.5e-3, bounds)
    assert estimate + window == pytest.approx(-0.136 + offset.FOLD_WINDOW)
    assert estimate - window == pytest.approx(-0.3 + offset.FOLD_WINDOW)
    assert bounds == [-np.inf, pytest.approx(-0.1355)]
    print("a rising fold read after its window: the next window lies above it")
    bounds = list(unknown)
    estimate, window = offset.next_window(0.133, 3e-3, 0.3, 1, True, 0.5e-3, bounds)
    assert estimate - window == pytest.approx(0.136 - offset.FOLD_WINDOW)
    assert estimate + window == pytest.approx(0.3 - offset.FOLD_WINDOW)
    print("bounds that cross by more than a window cannot hold a static fold")
    bounds = [0.150, np.inf]
    with pytest.raises(MeasureError, match="moves"):
        offset.next_window(0.125, 3e-3, 0.120, -1, True, 0.5e-3, bounds)
    print("read above 130 mV and then before a window from 132 mV: the next window spans the two")
    bounds = [0.130, np.inf]
    estimate, window = offset.next_window(0.135, 3e-3, 0.133, -1, True, 0.5e-3, bounds)
    assert bounds == [0.130, pytest.approx(0.132)]
    assert estimate == pytest.approx(0.131) and window == pytest.approx(4e-3)
    print("a reading inside a fast window: the lag comes off and the window shrinks to it")
    estimate, window = offset.next_window(0.150, 30e-3, 0.160, 0, True, 4e-3, list(unknown))
    assert estimate == pytest.approx(0.156) and window == pytest.approx(4e-3)
    print("a fold on the edge of the last window lies inside the next")
    bounds = list(unknown)
    estimate, window = offset.next_window(0.1347, 6e-3, 0.1288, -1, True, 0.0, bounds)
    assert estimate - window < 0.1287 < estimate + window
    print("the ramp through a wide window is faster, so that it takes no longer")
    assert offset.ramp_rate(30e-3) == pytest.approx(10 * offset.FINE_RATE)
    assert offset.ramp_rate(1e-3) == offset.FINE_RATE
