"""Bench plumbing."""

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanemeas import WaveformError, read_waveforms  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
DRIVER_FILE = ROOT / "benches" / "blocks" / "bench_driver.inc"
DRIVER = DRIVER_FILE.read_text()
OSDI = Path("asap7") / "models" / "osdi" / "bsimcmg.osdi"

EDGE = 10e-12
WIRE_F = 0.15e-15
END_TOLERANCE = 0.1e-12

NUMBERS = {
    "vdd": "SIGNOFF_VDD",
    "temp": "SIGNOFF_TEMP",
    "rc_scale": "SIGNOFF_RC_SCALE",
    "gap_um": "SIGNOFF_GAP_UM",
    "wire_scale": "SIGNOFF_WIRE_SCALE",
    "front_wire_scale": "SIGNOFF_FRONT_WIRE_SCALE",
}

# Log markers, matched without regard to case
ABORTS = ("simulation(s) aborted", "simulation interrupted", "aborted")
COLLAPSE = "timestep too small"

# A failed meas prints an error line, so it voids the run like any other error
ERRORS = re.compile(r"\berror\b|\bfatal\b|no such command", re.IGNORECASE)

# The kit's model cards print these for every model with this OSDI build. Only a whole line of
# this form is passed over, so a real error beside one still fails the run.
KIT_NOTICE = re.compile(r"\s*unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored\s*",
                        re.IGNORECASE)

_tag = "bench"
_cpu = 0.0
_cpu_lock = threading.Lock()


class BenchError(RuntimeError):
    pass


class StepCollapse(BenchError):
    pass


def log(tag, message):
    print(f"[{tag}] {message}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"environment variable {name} is not set")
    return value


def number(name):
    text = env(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def setup(tag):
    """Read the signoff environment and prepare the run folder."""
    global _tag
    _tag = tag
    settings = {"workdir": Path(env("SIGNOFF_DIR")), "header": env("SIGNOFF_HEADER"),
                "netlist": env("SIGNOFF_NETLIST"), "corner": env("SIGNOFF_CORNER")}
    settings.update({key: number(name) for key, name in NUMBERS.items()})
    for key in ("header", "netlist"):
        if not Path(settings[key]).is_file():
            raise BenchError(f"SIGNOFF_{key.upper()} names no file: {settings[key]}")
    osdi = Path(env("PDK_ROOT")) / OSDI
    if not osdi.is_file():
        raise BenchError(f"no device model library at {osdi}")

    # Load the device models in every run of this folder
    settings["workdir"].mkdir(parents=True, exist_ok=True)
    (settings["workdir"] / ".spiceinit").write_text(f"osdi {osdi}\n")
    log(tag, f"corner {settings['corner']}, vdd {settings['vdd']} V, temp {settings['temp']} C, "
        f"rc_scale {settings['rc_scale']}, gap {settings['gap_um']} um, "
        f"wire_scale {settings['wire_scale']}, front_wire_scale {settings['front_wire_scale']}")
    return settings


# Netlist pieces

def drivers():
    return DRIVER


def pwl_bits(name, node, bits, t0, period, vdd, invert=True, edge=EDGE):
    """PWL source of bits from t0, inverted for the bench driver that follows."""
    if not bits:
        raise BenchError(f"source {name} has no bits")
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            t = t0 + index * period
            points.append((t - edge / 2, level[index - 1]))
            points.append((t + edge / 2, level[index]))
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})\n"


def driven(name, node, bits, t0, period, vdd, supply="vdd_bench"):
    """Bits on node through a bench driver."""
    source = f"{node}_src"
    return (pwl_bits(name, source, bits, t0, period, vdd)
            + f"Xdrv_{name} {source} {node} {supply} 0 drv\n")


def step_input(name, node, t_step, vdd, rise=True, supply="vdd_bench"):
    """Control input that steps once at t_step, through a bench driver."""
    before, after = (vdd, 0.0) if rise else (0.0, vdd)
    source = f"{node}_src"
    return (f"V{name} {source} 0 pwl(0 {before} {t_step - EDGE / 2:.4e} {before} "
            f"{t_step + EDGE / 2:.4e} {after})\n"
            f"Xdrv_{name} {source} {node} {supply} 0 drv\n")


def supply(name, node, ramp=300e-12):
    """Supply ramped from zero, so the operating point is the trivial all-zero one.

    With ramp None the supply is steady at vdd.
    """
    if ramp is None:
        return f"V{name} {node} 0 {{vdd}}\n"
    return f"V{name} {node} 0 pwl(0 0 {ramp:.3e} {{vdd}})\n"


def iref(name, node, supply, ramp=300e-12):
    """20 uA reference into node, ramped with the supplies, or steady from the start if ramp is None."""
    source = "dc 20u" if ramp is None else f"pwl(0 0 {ramp:.3e} 20u)"
    return (f"Iref_{name} {supply} {node} {source}\n"
            f"Rref_{name} {supply} {node} 100k\n")


def tied(bits, supply):
    return " ".join(supply if bit else "0" for bit in bits)


def wire(node, scale):
    """Wire load of one net, named after the net.

    scale is a number or a deck parameter such as wire_scale.
    """
    label = re.sub(r"[^A-Za-z0-9_]", "_", node)
    if isinstance(scale, str):
        value = f"{{0.15f*{scale}}}"
    else:
        value = f"{WIRE_F * float(scale):.4e}"
    return f"Cwire_{label} {node} 0 {value}\n"


def _time(value):
    return value if isinstance(value, str) else f"{value:.4e}"


def transient(t_end, tmax, probes, out_file, label, method="gear", reltol=1e-3, tstep="1p", options=""):
    """Transient to t_end with the step capped at tmax, the probes written on a uniform grid."""
    names = " ".join(probes)
    extra = f" {options}" if options else ""
    return f"""
.options method={method} reltol={reltol:g}{extra}
.control
set num_threads=1
tran {_time(tstep)} {t_end:.4e} 0 {_time(tmax)}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata {out_file} {names}
echo "{label} analysis complete"
.endc
.end
"""


# Runs

def cpu_total():
    """CPU seconds of every ngspice run so far, failed ones included."""
    return _cpu


def check_log(text, where):
    """Raise if an ngspice log shows an abort or an error line."""
    lowered = text.lower()
    if COLLAPSE in lowered:
        raise StepCollapse(f"{where}: the time step collapsed (timestep too small)")
    for marker in ABORTS:
        if marker in lowered:
            raise BenchError(f"{where}: ngspice reports '{marker}'")
    for line in text.splitlines():
        if KIT_NOTICE.fullmatch(line):
            continue
        if ERRORS.search(line):
            raise BenchError(f"{where}: ngspice reports '{line.strip()}'")


def check_wave(wave, t_end, where):
    """Raise unless the waveform parses and reaches t_end."""
    try:
        time, _ = read_waveforms(wave, [])
    except WaveformError as error:
        raise BenchError(f"{where}: {error}") from None
    if time[-1] < t_end - END_TOLERANCE:
        raise BenchError(f"{where}: the waveform ends at {time[-1] * 1e12:.1f} ps, "
                         f"before the deck's end at {t_end * 1e12:.1f} ps")


def run_ngspice(deck_text, name, workdir, t_end, wave, progress=None):
    """Run a deck in batch mode and return its CPU seconds.

    The run counts only if ngspice exits cleanly, its log shows no abort or
    error, and the waveform reaches t_end. Log lines that start with progress
    are shown as they come.
    """
    global _cpu
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    logfile = workdir / f"{name}.log"
    wave = workdir / wave

    # Remove the waveform of an earlier attempt so that it can never pass for this one
    wave.unlink(missing_ok=True)
    log(_tag, f"{name}: ngspice to {t_end * 1e9:.3f} ns")
    with open(logfile, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            handle.write(line)
            if progress and line.startswith(progress):
                log(_tag, f"{name}: {line.strip()}")
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with _cpu_lock:
        _cpu += cpu

    # Check the exit code, the log and the waveform
    where = f"ngspice run {name} (see {logfile})"
    if process.returncode != 0:
        text = logfile.read_text(errors="replace")
        tail = "\n".join(text.splitlines()[-15:])
        error = StepCollapse if COLLAPSE in text.lower() else BenchError
        raise error(f"{where}: exit code {process.returncode}\n{tail}")
    check_log(logfile.read_text(errors="replace"), where)
    check_wave(wave, t_end, where)
    log(_tag, f"{name}: done in {cpu:.1f} CPU s")
    return cpu


def print_figures(figures):
    """Print figures as 'name = number' for signoff."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
