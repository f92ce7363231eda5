"""Delay line measurement tests."""

import pytest

import delaymeas
from delaymeas import CODES, COLUMNS, STROBE_CODES, SWEEP_CODES, DelayTableError

PS = 1e-12


def ramp(start, slope, jump_at=None, jump=0.0):
    """Delay in ps for every code, with an extra jump from one code on."""
    return [start + slope * code + (jump if jump_at is not None and code >= jump_at else 0.0)
            for code in range(CODES)]


def log_text(rise, fall, codes=range(CODES), skip=None):
    """ngspice log as the bench writes it, delays in seconds."""
    lines = ["Circuit: * rx_deskew deskew line by code", ""]
    for code in codes:
        if code == skip:
            continue
        lines.append(f"delaycode {code}")
        lines.append("rise                =  1.234000e-10 targ=  2.000000e-10 trig=  7.660000e-11")
        lines.append(f"delayrow {code} {rise[code] * PS:.6E} {fall[code] * PS:.6E}")
    lines.append("delay sweep complete")
    return "\n".join(lines) + "\n"


def rows_of(rise, fall, codes):
    return {code: (rise[code], fall[code]) for code in codes}


def taps(unit_extra=0.0, bit1=4.0):
    """Additive line: each bit adds its own delay, 32 ps a thermometer unit,
    unit 3 longer by unit_extra."""
    bits = [2.0, bit1, 8.0, 16.0]
    delays = []
    for code in range(CODES):
        level, low = code >> 4, code & 15
        delay = 200.0 + 32.0 * level + sum(bits[i] for i in range(4) if low >> i & 1)
        delays.append(delay + (unit_extra if level >= 3 else 0.0))
    return delays


def full_table():
    lines = {
        "deskew": {"rise": taps(unit_extra=5.0), "fall": taps(), "simulated": [1] * CODES},
        "strobe": {"rise": taps(), "fall": taps(bit1=3.0), "simulated": [1] * CODES},
    }
    return delaymeas.join(lines)


def test_parse_gives_ps():
    rise, fall = ramp(100.0, 2.0), ramp(101.0, 1.5)
    print("parsing a known log")
    rows = delaymeas.parse_log(log_text(rise, fall))
    assert rows[0] == pytest.approx((100.0, 101.0), abs=1e-3)
    assert rows[127] == pytest.approx((354.0, 291.5), abs=1e-3)


def test_every_code_gives_known_step_and_range():
    rise = ramp(100.0, 2.0, jump_at=70, jump=3.0)
    fall = ramp(101.0, 2.0)
    line, mismatch = delaymeas.build_line(delaymeas.parse_log(log_text(rise, fall)))
    print("5 ps planted at code 70 of the rising edge")
    assert delaymeas.largest_step(line["rise"], line["fall"]) == pytest.approx(5.0, abs=1e-3)
    assert delaymeas.delay_range(line["rise"], line["fall"]) == pytest.approx(254.0, abs=1e-3)
    assert line["simulated"] == [1] * CODES


def test_sweep_codes_rebuild_an_additive_line():
    rise, fall = taps(unit_extra=5.0), taps()
    line, mismatch = delaymeas.build_line(rows_of(rise, fall, SWEEP_CODES))
    print(f"built from {len(SWEEP_CODES)} codes, mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(0.0, abs=1e-9)
    assert line["rise"] == pytest.approx(rise, abs=1e-9)
    assert line["fall"] == pytest.approx(fall, abs=1e-9)
    assert sum(line["simulated"]) == len(SWEEP_CODES)


def test_sweep_codes_give_known_step_and_range():
    rise, fall = taps(unit_extra=5.0), taps()
    line, _ = delaymeas.build_line(rows_of(rise, fall, SWEEP_CODES))
    # Unit 3 adds 37 ps after 30 ps of low bits, so 47 to 48 is 7 ps
    print("unit 3 long on the rising edge")
    assert delaymeas.largest_step(line["rise"], line["fall"]) == pytest.approx(7.0, abs=1e-9)
    assert delaymeas.delay_range(line["rise"], line["fall"]) == pytest.approx(254.0, abs=1e-9)


def test_mismatch_sees_a_bit_of_the_wrong_weight():
    rise, fall = taps(), taps(bit1=3.0)
    _, mismatch = delaymeas.build_line(rows_of(rise, fall, SWEEP_CODES))
    print(f"code1 adds 3 ps, not 4: fit residual {mismatch:.3f} ps")
    assert mismatch > delaymeas.BUILD_TOLERANCE_PS


def test_low_bits_scale_with_the_level():
    rise, fall = taps(), taps()
    for code in range(CODES):
        rise[code] += 0.1 * (code >> 4) * (code & 15)
    line, mismatch = delaymeas.build_line(rows_of(rise, fall, SWEEP_CODES))
    print("low bits add 0.1 ps a code more at each level")
    assert mismatch == pytest.approx(0.0, abs=1e-9)
    assert line["rise"] == pytest.approx(rise, abs=1e-9)
    assert line["rise"][120] == pytest.approx(200.0 + 7 * 32.0 + 16.0 + 5.6, abs=1e-9)


def test_low_bits_follow_a_curve():
    rise = [delay + 0.02 * (code & 15) ** 2 for code, delay in zip(range(CODES), taps())]
    line, mismatch = delaymeas.build_line(rows_of(rise, taps(), SWEEP_CODES))
    print(f"low bits bend by 0.02 ps a code squared, mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(0.0, abs=1e-9)
    assert line["rise"] == pytest.approx(rise, abs=1e-9)


def test_mismatch_sees_low_codes_off_a_smooth_curve():
    rise, fall = taps(), taps()
    fall[4] += 1.0
    _, mismatch = delaymeas.build_line(rows_of(rise, fall, SWEEP_CODES))
    print(f"code 4 off by 1 ps: fit residual {mismatch:.3f} ps")
    assert 0.5 < mismatch < 1.0


def test_missing_sweep_code_fails():
    rows = rows_of(taps(), taps(), SWEEP_CODES)
    del rows[48]
    with pytest.raises(DelayTableError, match="missing.*48"):
        delaymeas.build_line(rows)


def test_follow_line_adds_a_straight_offset():
    deskew = {"rise": taps(), "fall": taps(), "simulated": [1] * CODES}
    rise = [delay + 3.0 + 0.01 * code for delay, code in zip(taps(), range(CODES))]
    fall = [delay + 2.0 for delay in taps()]
    strobe, mismatch = delaymeas.follow_line(deskew, rows_of(rise, fall, STROBE_CODES))
    print(f"strobe offset 3 ps rising by 0.01 ps a code, mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(0.0, abs=1e-9)
    assert strobe["rise"] == pytest.approx(rise, abs=1e-9)
    assert strobe["fall"] == pytest.approx(fall, abs=1e-9)
    assert sum(strobe["simulated"]) == len(STROBE_CODES)


def test_follow_line_sees_a_strobe_that_does_not_follow():
    deskew = {"rise": taps(), "fall": taps(), "simulated": [1] * CODES}
    rise, fall = list(taps()), list(taps())
    fall[16] += 2.5
    _, mismatch = delaymeas.follow_line(deskew, rows_of(rise, fall, STROBE_CODES))
    print(f"strobe code 16 off by 2.5 ps: mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(2.5, abs=1e-9)


def test_follow_line_needs_both_ends():
    deskew = {"rise": taps(), "fall": taps(), "simulated": [1] * CODES}
    with pytest.raises(DelayTableError, match="missing.*127"):
        delaymeas.follow_line(deskew, rows_of(taps(), taps(), (0, 15, 16)))


def test_figures_by_line():
    figures = delaymeas.figures(full_table())
    print("figures", figures)
    assert figures["deskew_step_ps"] == pytest.approx(7.0, abs=1e-9)
    assert figures["deskew_range_ps"] == pytest.approx(254.0, abs=1e-9)
    assert figures["strobe_step_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["strobe_range_ps"] == pytest.approx(253.0, abs=1e-9)


@pytest.mark.parametrize("big", ["rise", "fall"])
def test_step_takes_worst_edge_in_either_order(big):
    large = ramp(100.0, 2.0, jump_at=30, jump=4.0)
    small = ramp(100.0, 2.0)
    rise, fall = (large, small) if big == "rise" else (small, large)
    print(f"larger step on the {big} edge")
    assert delaymeas.largest_step(rise, fall) == pytest.approx(6.0)


@pytest.mark.parametrize("short", ["rise", "fall"])
def test_range_takes_smaller_edge_in_either_order(short):
    long_line = ramp(100.0, 2.0)
    short_line = ramp(90.0, 1.0)
    rise, fall = (short_line, long_line) if short == "rise" else (long_line, short_line)
    print(f"shorter range on the {short} edge")
    assert delaymeas.delay_range(rise, fall) == pytest.approx(127.0)


def test_step_sees_a_fall_in_delay():
    delays = ramp(100.0, 2.0)
    delays[50] -= 7.0
    print("one code 7 ps early")
    assert delaymeas.largest_step(delays, ramp(100.0, 2.0)) == pytest.approx(9.0)
    assert delaymeas.decreasing_codes(delays) == [50]


def test_range_keeps_its_sign():
    falling = ramp(300.0, -1.0)
    print("a line whose delay drops with code")
    assert delaymeas.delay_range(falling, falling) == pytest.approx(-127.0)


def test_monotonic_ramp_has_no_decreasing_code():
    assert delaymeas.decreasing_codes(ramp(100.0, 2.0)) == []
    assert delaymeas.decreasing_codes(ramp(112.0, 1.5, jump_at=40, jump=-2.0)) == [40]


def test_missing_code_fails():
    print("code 77 left out")
    with pytest.raises(DelayTableError, match="missing.*77"):
        delaymeas.parse_log(log_text(taps(), taps(), skip=77))


def test_missing_code_of_a_sparse_sweep_fails():
    print("code 112 left out of the sweep codes")
    with pytest.raises(DelayTableError, match="missing.*112"):
        delaymeas.parse_log(log_text(taps(), taps(), SWEEP_CODES, skip=112), SWEEP_CODES)


def test_failed_measure_fails():
    fall = taps()
    fall[12] = -1 / PS
    print("code 12 with a measure left at its preset of -1")
    with pytest.raises(DelayTableError, match="fall delay of code 12 was not measured"):
        delaymeas.parse_log(log_text(taps(), fall))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_zero_delay_fails_and_the_smallest_positive_passes(edge):
    rise, fall = taps(), taps()
    (rise if edge == "rise" else fall)[40] = 0.0
    print(f"code 40 with a {edge} delay of exactly zero")
    with pytest.raises(DelayTableError, match=f"{edge} delay of code 40 was not measured"):
        delaymeas.parse_log(log_text(rise, fall))
    (rise if edge == "rise" else fall)[40] = 1e-3
    assert delaymeas.parse_log(log_text(rise, fall))[40] == pytest.approx(
        (1e-3, fall[40]) if edge == "rise" else (rise[40], 1e-3))


def test_garbled_line_fails():
    text = log_text(taps(), taps()).replace("delayrow 5 ", "delayrow 5 1.0E-10x ", 1)
    print("a garbled row")
    with pytest.raises(DelayTableError):
        delaymeas.parse_log(text)


def test_short_line_fails():
    lines = log_text(taps(), taps()).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("delayrow 9 "))
    lines[index] = " ".join(lines[index].split()[:3])
    print("a row with one delay")
    with pytest.raises(DelayTableError, match="expected a code and 2 delays"):
        delaymeas.parse_log("\n".join(lines))


def test_repeated_code_fails():
    text = log_text(taps(), taps())
    row = next(line for line in text.splitlines() if line.startswith("delayrow 3 "))
    print("code 3 given twice")
    with pytest.raises(DelayTableError, match="given twice"):
        delaymeas.parse_log(text + row + "\n")


def test_empty_log_fails():
    with pytest.raises(DelayTableError, match="128 codes missing"):
        delaymeas.parse_log("ngspice stopped\n")


def test_table_round_trip(tmp_path):
    table = full_table()
    table["strobe_simulated"] = [1 if code in STROBE_CODES else 0 for code in range(CODES)]
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, table)
    back = delaymeas.read_table(path)
    print("table written and read back")
    for name in COLUMNS:
        assert back[name] == pytest.approx(table[name], abs=1e-3)
    assert back["strobe_simulated"] == table["strobe_simulated"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(DelayTableError, match="no delay table"):
        delaymeas.read_table(tmp_path / "delay_table.csv")


def test_incomplete_table_fails(tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, full_table())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    print("table without code 127")
    with pytest.raises(DelayTableError, match="missing.*127"):
        delaymeas.read_table(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, full_table())
    path.write_text(path.read_text().replace("\n20,", "\n20,abc,", 1))
    with pytest.raises(DelayTableError, match="line 22"):
        delaymeas.read_table(path)


def test_table_with_wrong_header_fails(tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, full_table())
    path.write_text(path.read_text().replace("deskew_rise_ps", "rise", 1))
    with pytest.raises(DelayTableError, match="header"):
        delaymeas.read_table(path)


# Delay bench run checks

def test_bench_input_edges():
    import delay
    bits, grid = delay.input_bits()
    edges = [delay.FIRST_EDGE - grid + k * grid for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    print(f"input edges at {[round(edge / PS, 1) for edge in edges]} ps")
    assert [edge / PS for edge in edges] == pytest.approx([30, 155, 280, 405, 905, 1030, 1530, 2030, 2155])
    assert bits[0] == 0


def test_bench_end_times():
    import delay
    from benchlib import BenchError
    text = "delayend 0 1.2000e-09 1.2000e-09\ndelayend 1 9.0000e-10 9.0000e-10\n"
    delay.check_ends(text, [0, 1], "log")
    with pytest.raises(BenchError, match="code 1 stopped at 899.0 ps"):
        delay.check_ends(text.replace("1 9.0000e-10 9", "1 8.9900e-10 9"), [0, 1], "log")
    with pytest.raises(BenchError, match="no end time for code 2"):
        delay.check_ends(text, [0, 1, 2], "log")
    with pytest.raises(BenchError, match="garbled"):
        delay.check_ends(text + "delayend 2 early\n", [0, 1, 2], "log")


def test_bench_code_ports(tmp_path):
    import delay
    from benchlib import BenchError
    from codes import deskew_pins
    count = len(deskew_pins(0))
    pins = [f"select{k}" for k in range(count)]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt rx_deskew in {' '.join(pins[:5])}\n+ {' '.join(pins[5:])} out vdd vss\n.ends\n")
    assert delay.code_ports(netlist) == pins
    netlist.write_text(f".subckt rx_deskew in {' '.join(pins[:-1])} out vdd vss\n.ends\n")
    with pytest.raises(BenchError, match=f"do not take {count} code pins"):
        delay.code_ports(netlist)
    netlist.write_text(".subckt rx_sampler d ck ckb qr qf vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="no rx_deskew"):
        delay.code_ports(netlist)


def test_bench_code_groups():
    import delay
    codes = list(delaymeas.SWEEP_CODES)
    parts = delay.split_codes(list(reversed(codes)), 3)
    assert [code for part in parts for code in part] == sorted(codes)
    assert len(parts) == 3 and max(map(len, parts)) - min(map(len, parts)) <= 1
    assert parts[-1][-1] == CODES - 1
    assert delay.split_codes([0, 1], 3) == [[0], [1]]
    assert delay.last_stop(True) > delay.last_stop(False) == delay.FIRST_STOP
