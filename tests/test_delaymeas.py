"""Delay line measurement tests."""

import pytest

import delaymeas
from delaymeas import CODES, COLUMNS, SWEEP_CODES, DelayTableError

PS = 1e-12


def ramp(start, slope, jump_at=None, jump=0.0):
    """Delay in ps for every code, with an extra jump from one code on."""
    return [start + slope * code + (jump if jump_at is not None and code >= jump_at else 0.0)
            for code in range(CODES)]


def log_text(columns, codes=range(CODES), skip=None):
    """ngspice log as the bench writes it, delays in seconds."""
    lines = ["Circuit: * rx_deskew delay over every code", ""]
    for code in codes:
        if code == skip:
            continue
        lines.append(f"delaycode {code}")
        lines.append("dr                  =  1.234000e-10 targ=  2.000000e-10 trig=  7.660000e-11")
        values = " ".join(f"{columns[name][code] * PS:.6E}" for name in COLUMNS)
        lines.append(f"delayrow {code} {values}")
    lines.append("delay sweep complete")
    return "\n".join(lines) + "\n"


def rows_of(columns, codes):
    return {code: [columns[name][code] for name in COLUMNS] for code in codes}


@pytest.fixture
def known():
    """Ramps with planted steps: deskew rise 5 ps (69 to 70), strobe rise 2.5 ps
    (89 to 90) and strobe fall 0.5 ps down (39 to 40)."""
    return {
        "deskew_rise_ps": ramp(100.0, 2.0, jump_at=70, jump=3.0),
        "deskew_fall_ps": ramp(101.0, 2.0),
        "strobe_rise_ps": ramp(110.0, 1.5, jump_at=90, jump=1.0),
        "strobe_fall_ps": ramp(112.0, 1.5, jump_at=40, jump=-2.0),
    }


@pytest.fixture
def taps():
    """Additive line: each bit adds its own delay, unit 3 of the thermometer
    is 5 ps long on the deskew rise and code1 is 1 ps short on the strobe fall."""
    bits = [2.0, 4.0, 8.0, 16.0]
    columns = {}
    for name in COLUMNS:
        delays = []
        for code in range(CODES):
            level, low = code >> 4, code & 15
            delay = 200.0 + 32.0 * level + sum(bits[i] for i in range(4) if low >> i & 1)
            if name == "deskew_rise_ps" and level >= 3:
                delay += 5.0
            if name == "strobe_fall_ps" and low & 2:
                delay -= 1.0
            delays.append(delay)
        columns[name] = delays
    return columns


def test_parse_gives_ps(known):
    print("parsing a known log")
    rows = delaymeas.parse_log(log_text(known))
    assert rows[0][0] == pytest.approx(100.0, abs=1e-3)
    assert rows[127][1] == pytest.approx(101.0 + 254.0, abs=1e-3)
    assert rows[1][2] == pytest.approx(111.5, abs=1e-3)


def test_every_code_gives_known_step_and_range(known):
    table, mismatch = delaymeas.build_table(delaymeas.parse_log(log_text(known)))
    figures = delaymeas.figures(table)
    print("figures", figures)
    assert figures["deskew_step_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["deskew_range_ps"] == pytest.approx(254.0, abs=1e-3)
    assert figures["strobe_step_ps"] == pytest.approx(2.5, abs=1e-3)
    assert figures["strobe_range_ps"] == pytest.approx(188.5, abs=1e-3)
    assert table["simulated"] == [1] * CODES


def test_sweep_codes_rebuild_an_additive_line(taps):
    rows = rows_of(taps, SWEEP_CODES)
    table, mismatch = delaymeas.build_table(rows)
    print(f"built from {len(rows)} codes, mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(0.0, abs=1e-9)
    for name in COLUMNS:
        assert table[name] == pytest.approx(taps[name], abs=1e-9)
    assert sum(table["simulated"]) == len(SWEEP_CODES)


def test_sweep_codes_give_known_figures(taps):
    figures = delaymeas.figures(delaymeas.build_table(rows_of(taps, SWEEP_CODES))[0])
    print("figures", figures)
    # Unit 3 adds 37 ps after 30 ps of low bits: 7 ps at 47 to 48
    assert figures["deskew_step_ps"] == pytest.approx(7.0, abs=1e-9)
    assert figures["deskew_range_ps"] == pytest.approx(254.0, abs=1e-9)
    # Code1 adds 3 ps on the strobe fall: the carry 1 to 2 is 1 ps, 7 to 8 is 3 ps
    assert figures["strobe_step_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["strobe_range_ps"] == pytest.approx(253.0, abs=1e-9)


def test_mismatch_sees_a_line_that_is_not_additive(taps):
    taps["strobe_rise_ps"][127] += 1.5
    _, mismatch = delaymeas.build_table(rows_of(taps, SWEEP_CODES))
    print(f"code 127 off by 1.5 ps: mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(1.5, abs=1e-9)


def test_mismatch_sees_low_bits_that_are_not_additive(taps):
    taps["deskew_fall_ps"][15] -= 0.8
    _, mismatch = delaymeas.build_table(rows_of(taps, SWEEP_CODES))
    print(f"code 15 off by 0.8 ps: mismatch {mismatch:.3f} ps")
    assert mismatch == pytest.approx(0.8, abs=1e-9)


def test_missing_sweep_code_fails(taps):
    rows = rows_of(taps, SWEEP_CODES)
    del rows[48]
    with pytest.raises(DelayTableError, match="missing.*48"):
        delaymeas.build_table(rows)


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


def test_monotonic_ramp_has_no_decreasing_code(known):
    assert delaymeas.decreasing_codes(known["deskew_rise_ps"]) == []
    assert delaymeas.decreasing_codes(known["strobe_fall_ps"]) == [40]


def test_missing_code_fails(known):
    print("code 77 left out")
    with pytest.raises(DelayTableError, match="missing.*77"):
        delaymeas.parse_log(log_text(known, skip=77))


def test_missing_code_of_a_sparse_sweep_fails(known):
    print("code 112 left out of the sweep codes")
    with pytest.raises(DelayTableError, match="missing.*112"):
        delaymeas.parse_log(log_text(known, SWEEP_CODES, skip=112), SWEEP_CODES)


def test_failed_measure_fails(known):
    known["deskew_fall_ps"][12] = -1 / PS
    print("code 12 with a measure left at its preset of -1")
    with pytest.raises(DelayTableError, match="deskew_fall_ps of code 12 was not measured"):
        delaymeas.parse_log(log_text(known))


def test_garbled_line_fails(known):
    text = log_text(known).replace("delayrow 5 ", "delayrow 5 1.0E-10x ", 1)
    print("a garbled row")
    with pytest.raises(DelayTableError):
        delaymeas.parse_log(text)


def test_short_line_fails(known):
    lines = log_text(known).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("delayrow 9 "))
    lines[index] = " ".join(lines[index].split()[:4])
    print("a row with two delays")
    with pytest.raises(DelayTableError, match="expected a code and 4 delays"):
        delaymeas.parse_log("\n".join(lines))


def test_repeated_code_fails(known):
    text = log_text(known)
    row = next(line for line in text.splitlines() if line.startswith("delayrow 3 "))
    print("code 3 given twice")
    with pytest.raises(DelayTableError, match="given twice"):
        delaymeas.parse_log(text + row + "\n")


def test_empty_log_fails():
    with pytest.raises(DelayTableError, match="128 codes missing"):
        delaymeas.parse_log("ngspice stopped\n")


def test_table_round_trip(taps, tmp_path):
    table, _ = delaymeas.build_table(rows_of(taps, SWEEP_CODES))
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, table)
    back = delaymeas.read_table(path)
    print("table written and read back")
    for name in COLUMNS:
        assert back[name] == pytest.approx(taps[name], abs=1e-3)
    assert back["simulated"] == table["simulated"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(DelayTableError, match="no delay table"):
        delaymeas.read_table(tmp_path / "delay_table.csv")


def test_incomplete_table_fails(taps, tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, delaymeas.build_table(rows_of(taps, SWEEP_CODES))[0])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    print("table without code 127")
    with pytest.raises(DelayTableError, match="missing.*127"):
        delaymeas.read_table(path)


def test_garbled_table_fails(taps, tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, delaymeas.build_table(rows_of(taps, SWEEP_CODES))[0])
    path.write_text(path.read_text().replace("\n20,", "\n20,abc,", 1))
    with pytest.raises(DelayTableError, match="line 22"):
        delaymeas.read_table(path)


def test_table_with_wrong_header_fails(taps, tmp_path):
    path = tmp_path / "delay_table.csv"
    delaymeas.write_table(path, delaymeas.build_table(rows_of(taps, SWEEP_CODES))[0])
    path.write_text(path.read_text().replace("deskew_rise_ps", "rise", 1))
    with pytest.raises(DelayTableError, match="header"):
        delaymeas.read_table(path)
