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
FIRST_EDGE = 30 * PS
FIRST_STOP = 1200 * PS
STOP_MARGIN = 80 * PS
PULSE_HIGH_AT = 1600 * PS
PULSE_LOW_AT = 3400 * PS
PULSE_STOP = 4400 * PS
EDGE = 10 * PS
MIN_PULSE = 0.5 * HALF_PERIOD
MAX_PULSE = 1.5 * HALF_PERIOD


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
    return os.environ


def source_points(vdd):
    """PWL of the source behind the input driver, which inverts it.

    Three clock periods come first. Then one 125 ps high pulse and, from the
    other level, one 125 ps low pulse follow, each after the line has settled.
    """
    times, levels = [0.0], [vdd]
    level = vdd

    def toggle(at):
        nonlocal level
        times.extend([at - EDGE / 2, at + EDGE / 2])
        levels.extend([level, vdd - level])
        level = vdd - level

    for index in range(6):
        toggle(FIRST_EDGE + index * HALF_PERIOD)
    toggle(PULSE_HIGH_AT)
    toggle(PULSE_HIGH_AT + HALF_PERIOD)
    toggle(PULSE_LOW_AT - 900 * PS)
    toggle(PULSE_LOW_AT)
    toggle(PULSE_LOW_AT + HALF_PERIOD)
    times.append(PULSE_STOP)
    levels.append(level)
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in zip(times, levels))


def code_levels(code, vdd):
    """Source levels for code6..code0; the drivers invert them."""
    return [0.0 if (code >> bit) & 1 else vdd for bit in range(6, -1, -1)]


def pulse_measures(half):
    """Widths of the lone high and low pulses at both ends of both lines."""
    lines = []
    for name in ("d", "s"):
        for signal in ("in", "out"):
            node = f"v({name}{signal})"
            for vector, first, second in (("h", "rise=4", "fall=4"), ("l", "fall=5", "rise=6")):
                result = f"{vector}{name}{signal}"
                lines.append(f"let {result} = -1")
                lines.append(f"meas tran {result} trig {node} val={half:.4f} {first} "
                             f"targ {node} val={half:.4f} {second}")
    lines.append("echo \"pulserow $&hdin $&ldin $&hdout $&ldout $&hsin $&lsin $&hsout $&lsout\"")
    return lines


def deck(env, codes=range(CODES)):
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    bits = [f"code{bit}" for bit in range(6, -1, -1)]
    lines = [
        "* rx_deskew delay by code",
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
        "Xdrv_deskew src din vdd vss drv",
        "Xdrv_strobe src sin vdd vss drv",
        "",
        "* code bits",
    ]
    for bit, level in zip(bits, code_levels(0, vdd)):
        lines.append(f"Vs{bit} s{bit} 0 dc {level:.4f}")
        lines.append(f"Xdrv_{bit} s{bit} {bit} vdd vss drv")
    lines += [
        "",
        "* deskew line into the sampler",
        f"Xdeskew din {' '.join(bits)} dout vdd vss rx_deskew",
        "Cw_dout dout 0 {0.15f*wire_scale}",
        "Cload_deskew dout 0 0.5f $ sampler d pin estimate",
        "",
        "* strobe line into the clock buffer",
        f"Xstrobe sin {' '.join(bits)} sout vdd vss rx_deskew",
        "Cw_sout sout 0 {0.15f*wire_scale}",
        "Cload_strobe sout 0 1f $ rx_clkbuf input estimate",
        "",
        "* the operating point of a long inverter chain converges by source stepping",
        ".option noopiter gminsteps=0",
        "",
        ".control",
        "set num_threads=1",
        "save v(din) v(dout) v(sin) v(sout)",
        f"set stop = {FIRST_STOP:.4e}",
    ]

    # Measure each code on the second clock period
    # The first period sets the idle plates of the switched loads as a running
    # clock keeps them. Each run stops a margin after the slowest edge of the
    # code before, and the last runs on through the lone pulses.
    falling = FIRST_EDGE + 3 * HALF_PERIOD
    for code in codes:
        last = code == codes[-1]
        lines.append(f"echo \"delaycode {code}\"")
        for bit, level in zip(bits, code_levels(code, vdd)):
            lines.append(f"alter vs{bit} dc = {level:.4f}")
        lines.append(f"tran 0.5p {PULSE_STOP:.4e}" if last else "tran 0.5p $stop")
        for name in ("d", "s"):
            for edge, cross in (("r", "rise"), ("f", "fall")):
                vector = f"{name}{edge}"
                lines.append(f"let {vector} = -1")
                lines.append(f"meas tran {vector} trig v({name}in) val={half:.4f} {cross}=2 "
                             f"targ v({name}out) val={half:.4f} {cross}=2")
        lines.append(f"echo \"{delaymeas.ROW_TAG} {code} $&dr $&df $&sr $&sf\"")
        if last:
            lines += pulse_measures(half)
            break
        lines.append("let worst = dr")
        for vector in ("df", "sr", "sf"):
            lines += [f"if {vector} > worst", f"  let worst = {vector}", "end"]
        lines.append(f"let next = {falling + STOP_MARGIN:.4e} + 1.1 * worst")
        lines += ["if worst < 0", f"  let next = {FIRST_STOP:.4e}", "end"]
        lines.append("set stop = \"$&next\"")
        lines.append("destroy all")

    lines.append("echo \"delay sweep complete\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(env, codes):
    folder = Path(env["SIGNOFF_DIR"])
    osdi = Path(env["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    (folder / "delay.sp").write_text(deck(env, codes))
    log_path = folder / "delay.log"
    say(f"corner {env['SIGNOFF_CORNER']}: ngspice over {len(codes)} codes, both lines")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "delay.sp"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("delaycode "):
                say(f"code {line.split()[1]}")
        process.wait()
    text = log_path.read_text()
    if process.returncode != 0:
        fail(f"ngspice exited with {process.returncode}, see {log_path}")
    for marker in ("simulation(s) aborted", "Timestep too small"):
        if marker in text:
            fail(f"ngspice reports '{marker}', see {log_path}")
    if "delay sweep complete" not in text:
        fail(f"ngspice stopped before the end of the sweep, see {log_path}")
    return text


def pulses(text, log_path):
    """Widths of the lone pulses at the longest code, in ps."""
    rows = [line.split() for line in text.splitlines() if line.startswith("pulserow")]
    if len(rows) != 1 or len(rows[0]) != 9:
        fail(f"no lone-pulse result in {log_path}")
    try:
        widths = [float(value) / PS for value in rows[0][1:]]
    except ValueError:
        fail(f"lone-pulse result garbled in {log_path}: {' '.join(rows[0])}")
    names = ["deskew in high", "deskew in low", "deskew out high", "deskew out low",
             "strobe in high", "strobe in low", "strobe out high", "strobe out low"]
    for name, width in zip(names, widths):
        if width <= 0:
            fail(f"lone 125 ps pulse lost at code {CODES - 1} ({name} not measured)")
    return dict(zip(names, widths))


def main():
    every_code = "--every-code" in sys.argv[1:]
    codes = list(range(CODES)) if every_code else list(delaymeas.SWEEP_CODES)
    env = environment()
    text = run(env, codes)
    log_path = Path(env["SIGNOFF_DIR"]) / "delay.log"
    try:
        rows = delaymeas.parse_log(text, codes, str(log_path))
        table, mismatch = delaymeas.build_table(rows)
    except DelayTableError as error:
        fail(str(error))

    # Check the codes built from others
    say(f"simulated {len(codes)} codes; built codes agree with simulated ones within {mismatch:.2f} ps")
    if not every_code and mismatch > delaymeas.SUPERPOSITION_TOLERANCE_PS:
        fail(f"codes built from others are off by {mismatch:.2f} ps, more than "
             f"{delaymeas.SUPERPOSITION_TOLERANCE_PS} ps; run with --every-code")

    table_path = Path(env["SIGNOFF_DIR"]) / "delay_table.csv"
    delaymeas.write_table(table_path, table)
    try:
        delaymeas.read_table(table_path)
    except DelayTableError as error:
        fail(f"table check: {error}")
    say(f"table of {CODES} codes in {table_path}")

    # Check the lone pulses
    widths = pulses(text, log_path)
    for line in ("deskew", "strobe"):
        high, low = widths[f"{line} out high"], widths[f"{line} out low"]
        say(f"{line} lone pulse at code {CODES - 1}: {high:.1f} ps high, {low:.1f} ps low "
            f"(input {widths[f'{line} in high']:.1f}, {widths[f'{line} in low']:.1f})")
        if min(high, low) < MIN_PULSE / PS or max(high, low) > MAX_PULSE / PS:
            fail(f"{line} lone pulse lost or merged at code {CODES - 1}")

    # Report monotonicity and the code 0 delay
    for line in ("deskew", "strobe"):
        for edge in ("rise", "fall"):
            delays = table[f"{line}_{edge}_ps"]
            down = delaymeas.decreasing_codes(delays)
            state = "monotonic" if not down else f"decreasing at codes {down}"
            say(f"{line} {edge}: {delays[0]:.1f} ps at code 0, {delays[-1]:.1f} ps at code {CODES - 1}, {state}")

    for name, value in delaymeas.figures(table).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
