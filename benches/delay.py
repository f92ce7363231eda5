"""Deskew and strobe delay line bench."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchlib  # noqa: E402
import delaymeas  # noqa: E402
from benchlib import BenchError, log  # noqa: E402
from codes import deskew_pins  # noqa: E402
from delaymeas import CODES, DelayTableError  # noqa: E402

TAG = "delay"
PS = 1e-12
HALF_PERIOD = 125 * PS
FIRST_EDGE = 30 * PS
MEASURED_FALL = FIRST_EDGE + 3 * HALF_PERIOD
IDLE = 500 * PS
LONE_HIGH_AT = MEASURED_FALL + IDLE
LONE_LOW_AT = LONE_HIGH_AT + HALF_PERIOD + 2 * IDLE
FIRST_STOP = 1200 * PS
STOP_MARGIN = 80 * PS

# Stop the last deskew run at a fixed time so that the run check knows its end. It allows the
# longest delay that the first stop allows code 0.
LONGEST_DELAY = FIRST_STOP - MEASURED_FALL - STOP_MARGIN
LAST_STOP = LONE_LOW_AT + HALF_PERIOD + STOP_MARGIN + LONGEST_DELAY

MIN_PULSE = 0.5 * HALF_PERIOD
MAX_PULSE = 1.5 * HALF_PERIOD
ARRAY_CLOCK_F = 48e-15
DEMUX_PIN_F = 0.5e-15
END_TAG = "delayend"

# Deskew codes run in three decks side by side, which cuts the bench's wall time to about a third
DESKEW_DECKS = 3


def next_stage(line, vdd):
    """The cell that follows each line in the lane."""
    if line == "deskew":
        return (f"Vsck sck 0 dc {vdd:.4f}\n"
                "Xdrv_ck sck ck vdd 0 drv\n"
                "Vsckb sckb 0 dc 0\n"
                "Xdrv_ckb sckb ckb vdd 0 drv\n"
                "* Hold the strobe low, so the rise master is open as one master always is\n"
                "Xload out ck ckb qr qf vdd 0 rx_sampler\n"
                f"Cqr qr 0 {DEMUX_PIN_F:.2e} $ rx_demux2 d pin\n"
                f"Cqf qf 0 {DEMUX_PIN_F:.2e} $ rx_demux2 d pin\n")
    return ("Xload out ck ckb vdd 0 rx_clkbuf\n"
            f"Cck ck 0 {ARRAY_CLOCK_F:.2e} $ array wire and clock pins\n"
            f"Cckb ckb 0 {ARRAY_CLOCK_F:.2e} $ array wire and clock pins\n")


def input_bits():
    """Bits behind the input driver on a 62.5 ps grid from FIRST_EDGE.

    Two clock periods come first. Then one 125 ps high pulse and, from the
    other level, one 125 ps low pulse follow, each 4 UI after the edge before.
    """
    grid = HALF_PERIOD / 2
    toggles = [FIRST_EDGE + index * HALF_PERIOD for index in range(4)]
    toggles += [LONE_HIGH_AT, LONE_HIGH_AT + HALF_PERIOD, LONE_LOW_AT - IDLE, LONE_LOW_AT,
                LONE_LOW_AT + HALF_PERIOD]
    slots = [round((at - FIRST_EDGE) / grid) for at in toggles]
    bits, level = [], 0
    for slot in range(slots[-1] + 2):
        if slot in slots:
            level = 1 - level
        bits.append(level)
    return [0] + bits, grid


def code_sources(code, vdd):
    """Source levels behind the drivers of the code pins; the drivers invert them."""
    return [0.0 if pin else vdd for pin in deskew_pins(code)]


def code_ports(netlist):
    """Code pins of rx_deskew, between its input and its output, as the netlist declares them."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "rx_deskew":
            ports = fields[2:]
            pins = ports[1:-3]
            if ports[0] != "in" or ports[-3:] != ["out", "vdd", "vss"] or len(pins) != len(deskew_pins(0)):
                raise BenchError(f"{netlist}: rx_deskew ports '{' '.join(ports)}' do not take "
                                 f"{len(deskew_pins(0))} code pins between in and out vdd vss")
            return pins
    raise BenchError(f"{netlist}: no rx_deskew subcircuit")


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


def deck(settings, line, codes, lone_pulses, stops=None, wave=None):
    """ngspice deck of one line over codes, in ascending order.

    Each run stops at stops[code] when given, else a margin after the slower
    edge of the code before. The last run stops at LAST_STOP with lone pulses,
    else at FIRST_STOP, and writes the waveform that the run check reads.
    """
    wave = wave or f"{line}.txt"
    vdd = settings["vdd"]
    half = vdd / 2
    pins = code_ports(settings["netlist"])
    bits, grid = input_bits()
    lines = [
        f"* rx_deskew {line} line by code",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        benchlib.drivers(),
        benchlib.supply("dd", "vdd", ramp=None),
        benchlib.driven("in", "in", bits, FIRST_EDGE - grid, grid, vdd, supply="vdd"),
        benchlib.wire("in", "wire_scale"),
        "* Code pins",
    ]
    for pin, level in zip(pins, code_sources(0, vdd)):
        lines.append(f"Vs{pin} s{pin} 0 dc {level:.4f}")
        lines.append(f"Xdrv_{pin} s{pin} {pin} vdd 0 drv")
    lines += [
        "",
        f"* {line} line and its next stage",
        f"Xline in {' '.join(pins)} out vdd 0 rx_deskew",
        benchlib.wire("out", "wire_scale"),
        next_stage(line, vdd),
        "* The operating point of a long inverter chain converges by source stepping",
        ".option noopiter gminsteps=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set stop = {FIRST_STOP:.4e}",
    ]

    # Measure each code on the second clock period
    # The first period sets the idle plates of the switched loads as a running
    # clock keeps them.
    for code in codes:
        last = code == codes[-1]
        lines.append(f"echo \"delaycode {code}\"")
        for pin, level in zip(pins, code_sources(code, vdd)):
            lines.append(f"alter vs{pin} dc = {level:.4f}")
        if stops:
            lines.append(f"set stop = {stops[code]:.4e}")
        elif last:
            lines.append(f"set stop = {last_stop(lone_pulses):.4e}")
        lines.append("tran 0.5p $stop")
        lines.append("let tlast = time[length(time) - 1]")
        lines.append(f"echo \"{END_TAG} {code} $&tlast $stop\"")
        for vector, cross in (("rise", "rise"), ("fall", "fall")):
            lines.append(f"let {vector} = -1")
            lines.append(f"meas tran {vector} trig v(in) val={half:.4f} {cross}=2 "
                         f"targ v(out) val={half:.4f} {cross}=2")
        lines.append(f"echo \"{delaymeas.ROW_TAG} {code} $&rise $&fall\"")
        if last:
            if lone_pulses:
                lines += pulse_measures(half)
            lines.append(f"wrdata {wave} v(in) v(out)")
            break
        lines += ["let worst = rise", "if fall > worst", "  let worst = fall", "end"]
        lines.append(f"let next = {MEASURED_FALL + STOP_MARGIN:.4e} + 1.1 * worst")
        lines += ["if worst < 0", f"  let next = {FIRST_STOP:.4e}", "end"]
        lines.append("set stop = \"$&next\"")
        lines.append("destroy all")
    lines.append("echo \"delay sweep complete\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_ends(text, codes, source):
    """Every code's transient must reach its own stop time."""
    ends = {}
    for row in text.splitlines():
        fields = row.split()
        if fields and fields[0] == END_TAG:
            try:
                ends[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except (IndexError, ValueError):
                raise BenchError(f"{source}: garbled line '{row.strip()}'") from None
    for code in codes:
        if code not in ends:
            raise BenchError(f"{source}: no end time for code {code}")
        reached, stop = ends[code]
        if reached < stop - benchlib.END_TOLERANCE:
            raise BenchError(f"{source}: code {code} stopped at {reached / PS:.1f} ps, before {stop / PS:.1f} ps")


def last_stop(lone_pulses):
    """End of a deck's last code, fixed so that the run check knows it."""
    return LAST_STOP if lone_pulses else FIRST_STOP


def split_codes(codes, groups):
    """Codes in ascending runs of about equal length, one run a deck."""
    codes = sorted(codes)
    groups = min(groups, len(codes))
    bounds = [len(codes) * k // groups for k in range(groups + 1)]
    return [codes[start:end] for start, end in zip(bounds, bounds[1:])]


def run_part(settings, name, line, codes, lone_pulses, stops):
    folder = settings["workdir"]
    t_end = stops[codes[-1]] if stops else last_stop(lone_pulses)
    text = deck(settings, line, codes, lone_pulses, stops, wave=f"{name}.txt")
    cpu = benchlib.run_ngspice(text, name, folder, t_end, f"{name}.txt", progress="delaycode ")
    log_path = folder / f"{name}.log"
    text = log_path.read_text()
    check_ends(text, codes, str(log_path))
    if "delay sweep complete" not in text:
        raise BenchError(f"ngspice stopped before the end of the sweep, see {log_path}")
    return text, cpu


def run(settings, line, codes, lone_pulses, stops=None, groups=1):
    """Simulate a line over codes in groups of decks side by side; the lone pulses go with the last code."""
    log(TAG, f"corner {settings['corner']}: {line} line over {len(codes)} codes in {groups} decks")
    parts = split_codes(codes, groups)
    names = [line] if len(parts) == 1 else [f"{line}{k}" for k in range(len(parts))]
    jobs = [(name, part, lone_pulses and part is parts[-1]) for name, part in zip(names, parts)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run_part(settings, job[0], line, job[1], job[2], stops), jobs))
    text = "\n".join(result[0] for result in results)
    log_path = settings["workdir"] / f"{names[-1]}.log"
    return text, log_path, sum(result[1] for result in results)


def pulses(text, log_path):
    """Widths of the lone pulses at the last code, in ps."""
    rows = [line.split() for line in text.splitlines() if line.startswith("pulserow")]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise BenchError(f"no lone-pulse result in {log_path}")
    try:
        widths = [float(value) / PS for value in rows[0][1:]]
    except ValueError:
        raise BenchError(f"lone-pulse result garbled in {log_path}: {' '.join(rows[0])}") from None
    names = ["in high", "in low", "out high", "out low"]
    for name, width in zip(names, widths):
        if width <= 0:
            raise BenchError(f"lone 125 ps pulse lost at code {CODES - 1} ({name} not measured)")
    return dict(zip(names, widths))


def main():
    every_code = "--every-code" in sys.argv[1:]
    deskew_codes = list(range(CODES)) if every_code else list(delaymeas.SWEEP_CODES)
    strobe_codes = list(range(CODES)) if every_code else list(delaymeas.STROBE_CODES)
    settings = benchlib.setup(TAG)

    # Simulate the deskew line and build every code
    text, log_path, cpu_deskew = run(settings, "deskew", deskew_codes, lone_pulses=True, groups=DESKEW_DECKS)
    deskew, mismatch = delaymeas.build_line(delaymeas.parse_log(text, deskew_codes, str(log_path)))
    log(TAG, f"deskew: {len(deskew_codes)} codes simulated in {cpu_deskew:.1f} CPU s, "
        f"the fit through the low codes is within {mismatch:.2f} ps")
    if not every_code and mismatch > delaymeas.BUILD_TOLERANCE_PS:
        raise BenchError(f"the fit through the low codes is off by {mismatch:.2f} ps, more than "
                         f"{delaymeas.BUILD_TOLERANCE_PS} ps; run with --every-code")

    # Check the lone pulses at the last code
    widths = pulses(text, log_path)
    high, low = widths["out high"], widths["out low"]
    log(TAG, f"deskew lone pulse at code {CODES - 1}: {high:.1f} ps high, {low:.1f} ps low "
        f"(input {widths['in high']:.1f}, {widths['in low']:.1f})")
    if min(high, low) < MIN_PULSE / PS or max(high, low) > MAX_PULSE / PS:
        raise BenchError(f"deskew lone pulse lost or merged at code {CODES - 1}")

    # Simulate the strobe line, which follows the deskew line
    stops = {code: MEASURED_FALL + STOP_MARGIN + 1.1 * PS * max(deskew["rise"][code], deskew["fall"][code])
             for code in strobe_codes}
    text, log_path, cpu_strobe = run(settings, "strobe", strobe_codes, lone_pulses=False, stops=stops)
    strobe, mismatch = delaymeas.follow_line(deskew, delaymeas.parse_log(text, strobe_codes, str(log_path)))
    log(TAG, f"strobe: {len(strobe_codes)} codes simulated in {cpu_strobe:.1f} CPU s, "
        f"the deskew line plus an offset agrees within {mismatch:.2f} ps")
    if not every_code and mismatch > delaymeas.BUILD_TOLERANCE_PS:
        raise BenchError(f"strobe line is off the deskew line plus an offset by {mismatch:.2f} ps, more than "
                         f"{delaymeas.BUILD_TOLERANCE_PS} ps; run with --every-code")

    # Write the table and read it back
    table = delaymeas.join({"deskew": deskew, "strobe": strobe})
    table_path = settings["workdir"] / "delay_table.csv"
    delaymeas.write_table(table_path, table)
    delaymeas.read_table(table_path)
    log(TAG, f"table of {CODES} codes in {table_path}")

    # Report monotonicity and the code 0 delay
    for line in delaymeas.LINES:
        for edge in delaymeas.EDGES:
            delays = table[f"{line}_{edge}_ps"]
            down = delaymeas.decreasing_codes(delays)
            state = "monotonic" if not down else f"decreasing at codes {down}"
            log(TAG, f"{line} {edge}: {delays[0]:.1f} ps at code 0, {delays[-1]:.1f} ps at code {CODES - 1}, {state}")

    figures = delaymeas.figures(table)
    figures["cpu_s"] = benchlib.cpu_total()
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DelayTableError) as error:
        log(TAG, f"error: {error}")
        sys.exit(1)
