# Gurd read path

Gurd is read-path IP for a DRAM die stacked face-up on a processor die. Eight data bits and a
forwarded half-rate strobe cross the 15 um gap between the dies through on-chip coils at 8 Gb/s per
bit, with no bumps or through-silicon vias in the signal path. It is designed on the ASAP7 predictive
FinFET kit at 0.7 V. Circuits are hand-written ngspice subcircuits, and the channel is computed from
drawn coil geometry.

Each transmitter reverses a regulated 5 mA through its coil with an H-bridge at every data edge, so
the receive coil sees a short pulse of M dI/dt whose sign is the new bit. A preamp and a comparator
with hysteresis restore NRZ from the pulses. The strobe is a ninth lane carrying 1010 through the same
serializer, driver, coil and receiver. On the host it is gated, delayed by about half a UI and fans out
to two half-rate samplers in every bit.

The receive coil shorts the preamp inputs at DC, so a quiet channel is an exact zero-volt input. The
offset trim uses this: with the transmitters static, the trim code is swept up to the comparator's
rising trip and down to its falling trip, and the midpoint is kept. No input switch loads the preamp.

```
memory die                                              host die
 4 x 2 Gb/s -> tx_mux2 4:2 -> tx_mux2 2:1 -> tx_predrv    rx coil -> rx_preamp (+ rx_trimdac) -> rx_hyst
               (ck2 from tx_div2)  (4 GHz ck)     |          -> rx_gate, rx_clkbuf (replica) -> rx_deskew -> rx_sampler -> 2 x rx_demux2
                                           tx_hbridge       strobe: rx_hyst -> rx_gate -> rx_deskew -> rx_clkbuf -> samplers, rx_div2 -> demux
                                   250 um feed -> tx coil ~~ 15 um gap ~~ rx coil
```

## Blocks

| block | file | function |
|---|---|---|
| tx_div2 | `cells/tx_div2.sp` | 4 GHz to 2 GHz for the 4:2 stage, shared by nine lanes |
| tx_mux2 | `cells/tx_mux2.sp` | retiming 2:1 mux, used as 4:2 at 2 GHz and 2:1 at 4 GHz |
| tx_predrv | `cells/tx_predrv.sp` | complementary H-bridge gate drives |
| tx_hbridge | `cells/tx_hbridge.sp` | H-bridge with a 5 mA tail source |
| channel | `channel/` | drawn coils, extracted R, C and inductance matrix, RLGC subcircuit per corner |
| rx_preamp | `cells/rx_preamp.sp` | NMOS pair with resistive load, gain about 3 |
| rx_trimdac | `cells/rx_trimdac.sp` | 7-bit signed current DAC, 2 mV input-referred step |
| rx_hyst | `cells/rx_hyst.sp` | CML comparator with hysteresis, CMOS outputs |
| rx_deskew | `cells/rx_deskew.sp` | switched-load delay line, top three bits thermometer-coded |
| rx_gate | `cells/rx_gate.sp` | strobe gate retimed on the falling strobe edge |
| rx_clkbuf | `cells/rx_clkbuf.sp` | strobe buffer with a matched complement for the eight bits |
| rx_sampler | `cells/rx_sampler.sp` | rising and falling samplers, both launching on the falling edge |
| rx_div2 | `cells/rx_div2.sp` | delayed strobe to 2 GHz for the demux |
| rx_demux2 | `cells/rx_demux2.sp` | 1:2 retiming demux, 4 Gb/s to 2 Gb/s |

The plan gives rx_clkbuf the ports `in out`. This design adds `outb`, driven from a phase splitter
inside the buffer, because the samplers' `ckb` pins need a complement matched to `out`.

## Results

All figures below come from schematic simulation (transistors with estimated wire loads, no
extracted layout) in ngspice at the corners of `signoff/gurd.limits.toml`. The `lane` bench compares
every bit at the demux outputs after a 64 UI preamble, and the first row gives how many bits were
compared. A short run like this proves no low error rate, and no model figure exists yet, so no rate
at 1e-12 is claimed.

The figures at tt, ss_cold, ff_cold and ff_hot, and the delay figures, come from `.ci/run` on a
clean clone of commit a1993e8. Its trim failed at ss_hot, because the fine code sweep stopped two
codes past a coarse trip that a code step had set off early. Commit f2a7adf runs the fine sweep a
whole coarse step further, which finds the same trip codes at the corners whose trim had passed, so
their decks are unchanged. The ss_hot column comes from `signoff sim signoff/gurd.toml lane --corner
ss_hot` of commit f2a7adf. A corner marked "not finished" had not completed when these figures were
recorded.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 errors, 254 bits | 0 / 282 | 0 / 284 | 0 / 284 | not finished | not finished |
| smallest pulse at the preamp input (mV) | at least 40 at ss | 144 | 133 | 124 | not finished | not finished |
| eye width at the sampler input (UI) | at least 0.45 at ss | 0.96 | 0.95 | 0.98 | not finished | not finished |
| eye height at the preamp output (mV) |  | 240 | 192 | 193 | not finished | not finished |
| energy, both dies, one eighth of the strobe path (pJ/bit) | at most 1.2 at tt | 0.63 | 0.57 | 0.56 | not finished | not finished |
| data H-bridge current (mA) |  | 5.06 | 4.81 | 4.93 | not finished | not finished |
| trim midpoint, data and strobe |  | 64, 64 | 64, 64 | 64, 64 | not finished | not finished |
| data deskew code (strobe at 31) |  | 67 | 60 | 63 | not finished | not finished |
| strobe edge from the eye centre (ps) |  | -1.9 | -0.4 | -1.9 | not finished | not finished |
| CPU seconds per simulated bit |  | 8.0 | 6.6 | 7.4 | not finished | not finished |
| deskew step (ps) | at most 4 at ss | not run | 2.94 | 2.88 | 2.24 | 2.48 |
| deskew range (ps) | at least 125 at ff | not run | 325 | 295 | 226 | 251 |
| strobe delay step (ps) | at most 4 at ss | not run | 2.94 | 2.88 | 2.24 | 2.48 |
| strobe delay range (ps) | at least 125 at ff | not run | 325 | 295 | 226 | 251 |

The delay figures come from the `delay` bench of the same run, at ss_hot, ss_cold, ff_cold and
ff_hot, where the rows are held. It simulates 22 codes of the deskew line (every carry of the low
bits and both ends of every thermometer level) and 4 of the strobe line, and builds the other codes
from them. The bench fails if a built code is more than 0.5 ps off a simulated one. The strobe line
is built as the deskew line plus an offset, so its step and range equal the deskew line's.
`python3 benches/delay.py --every-code` simulates all 128 codes of both lines, which takes about
45 minutes a corner and has not been run.

The channel is extracted from the drawn coils by `python3 -m channel`. It gives M = 159 pH at the
18 um gap of the slow corners, the worst neighbour couples -2.6% at the 12 um gap of the fast
corners, and the passive loop is 47.8 Ohm at tt.

![Lane eye at tt](doc/img/lane_eye_tt.png)

The eye above is generated by `benches/eyeplot.py` from the tt lane run. The channel's
own and neighbour transfer is in `doc/img/channel_s21.png` and the drawn coils in
`doc/img/coil_layout.png`, both generated by `channel/plots.py`.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs every bench at every corner and holds each figure to
  the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failure is listed in `signoff/pending`.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest,
  klayout), which the make targets install.

Run the transistor lane at the typical corner (channel, coil-referenced trim, PRBS7):

```
make lane CORNER=tt
```

Run the tests (`.ci/run` calls this, then the whole sign-off):

```
make test
```

Other targets are `make delay CORNER=...` for the delay lines, `make channel CORNER=...` for one
corner's channel, `make plots` for the channel plots in `doc/img`, and `make signoff` for the whole
sign-off. Each block has a testbench in `benches/blocks`, which you run with
`signoff sim signoff/gurd.toml tb_<block> --corner tt`.

## Status

`signoff/pending` lists every row, block, bench and fault that is not met or not built, with its
reason. The review of the plan and what covers each finding are in `doc/design_review.rst`, and the
design failures met so far are in `doc/design_notes.rst`.
