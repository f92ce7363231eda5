"""Deskew and strobe delay line bench."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import delaymeas
from delaymeas import CODES, DelayTableError

PS = 1e-12
HALF_PERIOD = 125 * PS
EDGE = 10 * PS
FIRST_EDGE = 30 * PS
MEASURED_FALL = FIRST_EDGE + 3 * HALF_PERIOD
IDLE = 500 * PS
LONE_HIGH_AT = MEASURED_FALL + IDLE
LONE_LOW_AT = LONE_HIGH_AT + HALF_PERIOD + 2 * IDLE
FIRST_STOP = 1200 * PS
STOP_MARGIN = 80 * PS
MIN_PULSE = 0.5 * HALF_PERIOD
MAX_PULSE = 1.5 * HALF_PERIOD

# Next-stage loads, to be replaced by the cells
LOADS = {
    "deskew": "Cload out 0 0.5f $ rx_sampler d pin estimate",
    "strobe": "Cload out 0 1f $ rx_clkbuf input estimate",
}


def say(text):
    print(f"delay: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(f"error: {text}")
    sys.exit(1)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)}")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            fail(f"{name} names no file: {os.environ[name]}")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    try:
        float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    return os.environ


def source_points(vdd):
    """PWL of the source behind the input driver, which inverts it.

    Two clock periods come first. Then one 125 ps high pulse and, from the
    other level, one 125 ps low pulse follow, each 4 UI after the edge before.
    """
    times, levels = [0.0], [vdd]
    level = vdd

    def toggle(at):
        nonlocal level
        times.extend([at - EDGE / 2, at + EDGE / 2])
        levels.extend([level, vdd - level])
        level = vdd - level

    for index in range(4):
        toggle(FIRST_EDGE + index * HALF_PERIOD)
    toggle(LONE_HIGH_AT)
    toggle(LONE_HIGH_AT + HALF_PERIOD)
    toggle(LONE_LOW_AT - IDLE)
    toggle(LONE_LOW_AT)
    toggle(LONE_LOW_AT + HALF_PERIOD)
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in zip(times, levels))


def code_levels(code, vdd):
    """Source levels for code6..code0; the drivers invert them."""
    return [0.0 if (code >> bit) & 1 else vdd for bit in range(6, -1, -1)]


def pulse_measures(half):
    """Widths of the lone high and low pulses at the input and the output."""
    lines = []
    for signal in ("in", "out"):
        for kind, first, second in (("high", "rise=3", "fall=3"), ("low", "fall=4", "rise=5")):
            result = f"{kind}{signal}"
            lines.append(f"let {result} = -1")
            lines.append(f"meas tran {result} trig v({signal}) val={half:.4f} {first} "
                         f"targ v({signal}) val={half:.4f} {second}")
    lines.append("echo \"pulserow $&highin $&lowin $&highout $&lowout\"")
    return lines


def deck(env, line, codes, lone_pulses, stops=None):
    """ngspice deck of one line over codes, in ascending order.

    Each run stops at stops[code] when given, else a margin after the slower
    edge of the code before.
    """
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    bits = [f"code{bit}" for bit in range(6, -1, -1)]
    lines = [
        f"* rx_deskew {line} line by code",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "* input driver",
        ".subckt drv a y vdd vss",
        "Nmp y a vdd vdd pmos_lvt l=20n nfin=4",
        "Nmn y a vss vss nmos_lvt l=20n nfin=4",
        ".ends drv",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vsrc src 0 pwl({source_points(vdd)})",
        "Xdrv_in src in vdd vss drv",
        "",
        "* code bits",
    ]
    for bit, level in zip(bits, code_levels(0, vdd)):
        lines.append(f"Vs{bit} s{bit} 0 dc {level:.4f}")
        lines.append(f"Xdrv_{bit} s{bit} {bit} vdd vss drv")
    lines += [
        "",
        f"* {line} line and its load",
        f"Xline in {' '.join(bits)} out vdd vss rx_deskew",
        "Cw_out out 0 {0.15f*wire_scale}",
        LOADS[line],
        "",
        "* the operating point of a long inverter chain converges by source stepping",
        ".option noopiter gminsteps=0",
        "",
        ".control",
        "set num_threads=1",
        "save v(in) v(out)",
        f"set stop = {FIRST_STOP:.4e}",
    ]

    # Measure each code on the second clock period
    # The first period sets the idle plates of the switched loads as a running
    # clock keeps them.
    for code in codes:
        last = lone_pulses and code == codes[-1]
        lines.append(f"echo \"delaycode {code}\"")
        for bit, level in zip(bits, code_levels(code, vdd)):
            lines.append(f"alter vs{bit} dc = {level:.4f}")
        lines.append(f"tran 0.5p {stops[code]:.4e}" if stops else "tran 0.5p $stop")
        for vector, cross in (("rise", "rise"), ("fall", "fall")):
            lines.append(f"let {vector} = -1")
            lines.append(f"meas tran {vector} trig v(in) val={half:.4f} {cross}=2 "
                         f"targ v(out) val={half:.4f} {cross}=2")
        lines.append(f"echo \"{delaymeas.ROW_TAG} {code} $&rise $&fall\"")
        if last:
            lines += pulse_measures(half)
            break
        lines += ["let worst = rise", "if fall > worst", "  let worst = fall", "end"]
        end = LONE_LOW_AT + HALF_PERIOD if lone_pulses and code == codes[-2] else MEASURED_FALL
        lines.append(f"let next = {end + STOP_MARGIN:.4e} + 1.1 * worst")
        lines += ["if worst < 0", f"  let next = {FIRST_STOP:.4e}", "end"]
        lines.append("set stop = \"$&next\"")
        lines.append("destroy all")
    lines.append("echo \"delay sweep complete\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(env, line, codes, lone_pulses, stops=None):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{line}.sp").write_text(deck(env, line, codes, lone_pulses, stops))
    log_path = folder / f"{line}.log"
    say(f"corner {env['SIGNOFF_CORNER']}: {line} line over {len(codes)} codes")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{line}.sp"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for text in process.stdout:
            log.write(text)
            if text.startswith("delaycode "):
                say(f"{line} code {text.split()[1]}")
        process.wait()
    text = log_path.read_text()
    if process.returncode != 0:
        fail(f"ngspice exited with {process.returncode}, see {log_path}")
    for marker in ("simulation(s) aborted", "Timestep too small"):
        if marker in text:
            fail(f"ngspice reports '{marker}', see {log_path}")
    if "delay sweep complete" not in text:
        fail(f"ngspice stopped before the end of the sweep, see {log_path}")
    return text, log_path


def pulses(text, log_path):
    """Widths of the lone pulses at the last code, in ps."""
    rows = [line.split() for line in text.splitlines() if line.startswith("pulserow")]
    if len(rows) != 1 or len(rows[0]) != 5:
        fail(f"no lone-pulse result in {log_path}")
    try:
        widths = [float(value) / PS for value in rows[0][1:]]
    except ValueError:
        fail(f"lone-pulse result garbled in {log_path}: {' '.join(rows[0])}")
    names = ["in high", "in low", "out high", "out low"]
    for name, width in zip(names, widths):
        if width <= 0:
            fail(f"lone 125 ps pulse lost at code {CODES - 1} ({name} not measured)")
    return dict(zip(names, widths))


def main():
    every_code = "--every-code" in sys.argv[1:]
    deskew_codes = list(range(CODES)) if every_code else list(delaymeas.SWEEP_CODES)
    strobe_codes = list(range(CODES)) if every_code else list(delaymeas.STROBE_CODES)
    env = environment()
    osdi = Path(env["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (Path(env["SIGNOFF_DIR"]) / ".spiceinit").write_text(f"osdi {osdi}\n")

    # Simulate the deskew line and build every code
    text, log_path = run(env, "deskew", deskew_codes, lone_pulses=True)
    try:
        deskew, mismatch = delaymeas.build_line(delaymeas.parse_log(text, deskew_codes, str(log_path)))
    except DelayTableError as error:
        fail(str(error))
    say(f"deskew: {len(deskew_codes)} codes simulated, the fit through the low codes is within {mismatch:.2f} ps")
    if not every_code and mismatch > delaymeas.BUILD_TOLERANCE_PS:
        fail(f"the fit through the low codes is off by {mismatch:.2f} ps, more than "
             f"{delaymeas.BUILD_TOLERANCE_PS} ps; run with --every-code")

    # Check the lone pulses at the last code
    widths = pulses(text, log_path)
    high, low = widths["out high"], widths["out low"]
    say(f"deskew lone pulse at code {CODES - 1}: {high:.1f} ps high, {low:.1f} ps low "
        f"(input {widths['in high']:.1f}, {widths['in low']:.1f})")
    if min(high, low) < MIN_PULSE / PS or max(high, low) > MAX_PULSE / PS:
        fail(f"deskew lone pulse lost or merged at code {CODES - 1}")

    # Simulate the strobe line, which follows the deskew line
    stops = {code: MEASURED_FALL + STOP_MARGIN + 1.1 * PS * max(deskew["rise"][code], deskew["fall"][code])
             for code in strobe_codes}
    text, log_path = run(env, "strobe", strobe_codes, lone_pulses=False, stops=stops)
    try:
        strobe, mismatch = delaymeas.follow_line(deskew, delaymeas.parse_log(text, strobe_codes, str(log_path)))
    except DelayTableError as error:
        fail(str(error))
    say(f"strobe: {len(strobe_codes)} codes simulated, the deskew line plus an offset agrees within {mismatch:.2f} ps")
    if not every_code and mismatch > delaymeas.BUILD_TOLERANCE_PS:
        fail(f"strobe line is off the deskew line plus an offset by {mismatch:.2f} ps, more than "
             f"{delaymeas.BUILD_TOLERANCE_PS} ps; run with --every-code")

    # Write the table and read it back
    table = delaymeas.join({"deskew": deskew, "strobe": strobe})
    table_path = Path(env["SIGNOFF_DIR"]) / "delay_table.csv"
    delaymeas.write_table(table_path, table)
    try:
        delaymeas.read_table(table_path)
    except DelayTableError as error:
        fail(f"table check: {error}")
    say(f"table of {CODES} codes in {table_path}")

    # Report monotonicity and the code 0 delay
    for line in delaymeas.LINES:
        for edge in delaymeas.EDGES:
            delays = table[f"{line}_{edge}_ps"]
            down = delaymeas.decreasing_codes(delays)
            state = "monotonic" if not down else f"decreasing at codes {down}"
            say(f"{line} {edge}: {delays[0]:.1f} ps at code 0, {delays[-1]:.1f} ps at code {CODES - 1}, {state}")

    for name, value in delaymeas.figures(table).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
