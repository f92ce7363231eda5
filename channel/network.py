"""Coil channel netlist and network"""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from channel.extract import ORDER

PORTS = ("tx0p", "tx0n", "rx0p", "rx0n", "tx1p", "tx1n", "rx1p", "rx1n", "tx2p", "tx2n", "rx2p", "rx2n")
TOUCHSTONE_PORTS = PORTS[0::2] + PORTS[1::2]
FEED_SECTIONS = 5
PORT_LEAK_OHM = 1e9
Z0 = 50.0


class NetworkError(RuntimeError):
    pass


@dataclass
class Circuit:
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    inductors: list = field(default_factory=list)
    inductance: np.ndarray = None
    title: str = ""


def build_circuit(extraction):
    circuit = Circuit(inductance=extraction.inductance)
    sections = extraction.sections
    to_ground, across = {}, {}

    def add_c(table, key, value):
        table[key] = table.get(key, 0.0) + value

    def node(coil, k):
        if coil.startswith("rx") and k in (0, sections):
            return f"{coil}{'p' if k == 0 else 'n'}"
        return f"{coil}_{k}"

    # Coils: R and L in every section, plate C split over its ends
    for coil in ORDER:
        for k in range(sections):
            a, b = node(coil, k), node(coil, k + 1)
            circuit.inductors.append((f"{coil}_{k}", a, b, extraction.section_r[coil][k]))
            for end in (a, b):
                add_c(to_ground, end, extraction.substrate_c[coil] / sections / 2)
                if coil.startswith("tx"):
                    rx = "rx" + coil[2:]
                    add_c(across, (end, node(rx, k if end == a else k + 1)),
                          extraction.die_c[int(coil[2:])] / sections / 2)

    # Feed lines as RC ladders from the H-bridge pins to the coil ends
    for coil in (c for c in ORDER if c.startswith("tx")):
        resistance, capacitance = extraction.feed_r[coil], extraction.feed_c[coil]
        for trace, r_total, c_total, first, last in (
                ("g", resistance[0], capacitance[0], f"{coil}p", node(coil, 0)),
                ("r", resistance[1], capacitance[1], node(coil, sections), f"{coil}n")):
            chain = [first] + [f"{coil}_{trace}{k}" for k in range(1, FEED_SECTIONS)] + [last]
            for k, (a, b) in enumerate(zip(chain, chain[1:])):
                circuit.resistors.append((f"{coil}_{trace}{k}", a, b, r_total / FEED_SECTIONS))
                for end in (a, b):
                    add_c(to_ground, end, c_total / FEED_SECTIONS / 2)

    circuit.capacitors = [(f"{n}", n, "0", c) for n, c in to_ground.items()] + \
                         [(f"{a}_{b}", a, b, c) for (a, b), c in across.items()]
    corner = extraction.corner
    circuit.title = (f"rc_scale {corner['rc_scale']:g}, gap {corner['gap_um']:g} um, "
                     f"{corner['temp_c']:g} C, {sections} coil sections")
    return circuit


def write_spice(circuit, path):
    diagonal = np.diag(circuit.inductance)
    coupling = circuit.inductance / np.sqrt(np.outer(diagonal, diagonal))
    lines = ["* Gurd coil channel", f"* {circuit.title}", "",
             f".subckt coil_channel {' '.join(PORTS)}", "", "* Feed lines"]
    lines += [f"R{name} {a} {b} {value:.6g}" for name, a, b, value in circuit.resistors]
    lines += ["", "* Coil sections"]
    for (name, a, b, resistance), inductance in zip(circuit.inductors, diagonal):
        lines += [f"R{name} {a} {name}_m {resistance:.6g}", f"L{name} {name}_m {b} {inductance:.6g}"]
    lines += ["", "* Plate capacitance to the substrate and across the gap"]
    lines += [f"C{name} {a} {b} {value:.6g}" for name, a, b, value in circuit.capacitors]
    lines += ["", "* Coupling between every pair of sections"]
    count = 0
    for i in range(len(diagonal)):
        for j in range(i + 1, len(diagonal)):
            count += 1
            lines.append(f"K{count} L{circuit.inductors[i][0]} L{circuit.inductors[j][0]} {coupling[i, j]:.8f}")
    lines += ["", ".ends coil_channel", ""]
    Path(path).write_text("\n".join(lines))
    return path


def port_admittance(circuit, freqs, ports=TOUCHSTONE_PORTS):
    """Y matrix (F, P, P) at the ports by nodal analysis with the inner nodes reduced."""
    branches = [(a, b) for _, a, b, _ in circuit.resistors + circuit.capacitors] + \
        [(a, b) for _, a, b, _ in circuit.inductors]
    names = sorted({n for pair in branches for n in pair} - {"0"})
    missing = set(ports) - set(names)
    if missing:
        raise NetworkError(f"ports {sorted(missing)} are not in the circuit")
    inner = [n for n in names if n not in ports]
    order = list(ports) + inner
    index = {n: i for i, n in enumerate(order)}
    size = len(order)

    def stamp(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x != "0" and y != "0":
                matrix[index[x], index[y]] += sign * value

    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for _, a, b, value in circuit.resistors:
        stamp(conductance, a, b, 1 / value)
    for _, a, b, value in circuit.capacitors:
        stamp(capacitance, a, b, value)
    incidence = np.zeros((size, len(circuit.inductors)))
    for k, (_, a, b, _) in enumerate(circuit.inductors):
        for n, sign in ((a, 1), (b, -1)):
            if n != "0":
                incidence[index[n], k] = sign
    series = np.diag([r for _, _, _, r in circuit.inductors])

    # Coil sections are branches of R in series with the coupled L
    count = len(ports)
    result = np.empty((len(freqs), count, count), complex)
    for low in range(0, len(freqs), 256):
        omega = 2j * np.pi * np.asarray(freqs[low:low + 256])[:, None, None]
        branch = np.linalg.inv(series + omega * circuit.inductance)
        y = conductance + omega * capacitance + incidence @ branch @ incidence.T
        outer, link, core = y[:, :count, :count], y[:, :count, count:], y[:, count:, count:]
        result[low:low + 256] = outer - link @ np.linalg.solve(core, np.swapaxes(link, 1, 2))
    return result


def network(circuit, freqs):
    freqs = np.asarray(freqs, float)
    y = port_admittance(circuit, freqs)
    net = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"),
                       s=skrf.network.y2s(y, z0=Z0), z0=Z0, name="coil_channel")
    net.port_names = list(TOUCHSTONE_PORTS)
    return net


def differential(net):
    """Differential-mode S parameters, ports tx0 rx0 tx1 rx1 tx2 rx2."""
    mixed = net.copy()
    mixed.se2gmm(p=len(net.port_names) // 2)
    return mixed.s[:, :len(net.port_names) // 2, :len(net.port_names) // 2]


# Pulse check: current reversal into a tx pair, a preamp stand-in across an rx pair

@dataclass(frozen=True)
class PulseCase:
    drive: str = "tx0"
    sense: str = "rx0"
    start_a: float = 5e-3
    step_a: float = -10e-3
    edge_s: float = 25e-12
    delay_s: float = 100e-12
    load_ohm: float = 10e3
    load_f: float = 5e-15
    duration_s: float = 2e-9
    step_s: float = 0.5e-12
    tran_step_s: float = 0.2e-12


def fft_grid(case):
    """Times and frequencies of the FFT; the first frequency stands in for DC."""
    count = int(round(case.duration_s / case.step_s))
    freqs = np.fft.rfftfreq(count, case.step_s)
    freqs[0] = 1e6
    return np.arange(count) * case.step_s, freqs


def fft_pulse(net, case):
    times, freqs = fft_grid(case)
    if len(net.f) != len(freqs) or not np.allclose(net.f, freqs):
        raise NetworkError("network is not sampled on the FFT grid of the pulse case")
    ports = list(net.port_names)
    unit = np.eye(len(ports))
    y = np.linalg.solve(unit + net.s, unit - net.s) / Z0
    y[:, range(len(ports)), range(len(ports))] += 1 / PORT_LEAK_OHM

    # Load the sense pair and drive the other pair with a unit current
    sp, sn = ports.index(case.sense + "p"), ports.index(case.sense + "n")
    load = 1 / case.load_ohm + 2j * np.pi * net.f * case.load_f
    for x, yy, sign in ((sp, sp, 1), (sn, sn, 1), (sp, sn, -1), (sn, sp, -1)):
        y[:, x, yy] += sign * load
    z = np.linalg.inv(y)
    dp, dn = ports.index(case.drive + "p"), ports.index(case.drive + "n")
    transfer = z[:, sp, dp] - z[:, sp, dn] - z[:, sn, dp] + z[:, sn, dn]

    # Respond to dI/dt, so the step needs no DC term
    per_slope = transfer / (2j * np.pi * net.f)
    slope = case.step_a * np.sinc(freqs * case.edge_s) * np.exp(-2j * np.pi * freqs * (case.delay_s + case.edge_s / 2))
    slope[0] = case.step_a
    return times, np.fft.irfft(per_slope * slope, n=len(times)) / case.step_s


def transient_pulse(channel_sp, workdir, case):
    """Run the same case on the subcircuit in ngspice; returns times and the sense voltage."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    t0, t1 = case.delay_s, case.delay_s + case.edge_s
    end_a = case.start_a + case.step_a
    deck = [
        "* Coil channel pulse check",
        f".include {Path(channel_sp).resolve()}",
        f"Xchannel {' '.join(PORTS)} coil_channel",
        f"Idrive {case.drive}n {case.drive}p PWL(0 {case.start_a:g} {t0:g} {case.start_a:g} {t1:g} {end_a:g})",
        f"Rload {case.sense}p {case.sense}n {case.load_ohm:g}",
        f"Cload {case.sense}p {case.sense}n {case.load_f:g}",
    ]
    deck += [f"Rleak_{p} {p} 0 {PORT_LEAK_OHM:g}" for p in PORTS]
    deck += [f".tran {case.tran_step_s:g} {case.duration_s:g} 0 {case.tran_step_s:g}",
             ".control", "set num_threads=1", "run",
             f"wrdata pulse.txt v({case.sense}p)-v({case.sense}n)", "echo analysis-finished", ".endc", ".end", ""]
    (workdir / "pulse.cir").write_text("\n".join(deck))
    output = workdir / "pulse.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "pulse.cir"], cwd=workdir, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (workdir / "pulse.log").write_text(log)
    problems = [line for line in log.splitlines()
                if any(word in line.lower() for word in ("error", "abort", "too small", "singular"))]
    if result.returncode != 0 or problems or "analysis-finished" not in log or not output.exists():
        raise NetworkError(f"ngspice pulse run failed (see {workdir / 'pulse.log'}): {problems[:3]}")
    data = np.loadtxt(output)
    if data.ndim != 2 or abs(data[-1, 0] - case.duration_s) > case.tran_step_s:
        raise NetworkError(f"ngspice pulse run stopped early (see {workdir / 'pulse.log'})")
    return data[:, 0], data[:, 1]
