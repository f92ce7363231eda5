# Gurd read path

Gurd is read-path IP for a DRAM die stacked face-up on a processor die. Eight data bits and a
forwarded half-rate strobe cross the 15 um gap between the dies through on-chip coils at 8 Gb/s per
bit, with no bumps or through-silicon vias in the signal path. It is designed on the ASAP7 predictive
FinFET kit at 0.7 V. Circuits are hand-written ngspice subcircuits, and the channel is computed from
drawn coil geometry.

Each transmitter reverses a regulated 5.8 mA through its coil with an H-bridge at every data edge, so
the receive coil sees a short pulse of M dI/dt whose sign is the new bit. A preamp and a comparator
with hysteresis restore NRZ from the pulses. The strobe is a ninth lane carrying 1010 through the same
serializer, driver, coil and receiver. On the host it is gated, delayed by about half a UI and fans out
to two half-rate samplers in every bit.

The receive coil shorts the preamp inputs at DC, so a quiet channel is an exact zero-volt input. The
offset trim uses this: with the transmitters static, the trim code is swept up to the comparator's
rising trip and down to its falling trip, and the midpoint is kept. No input switch loads the preamp.

The host logic trains the lane itself. After reset it trims the nine receivers through their quiet
coils, finds the strobe gate opening, centres each bit's deskew code and aligns the words of the eight
bits. The transistor lane is simulated with the codes that this logic finds when it runs on a model
built from the blocks at the same corner, so no code in the lane comes from the bench.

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
| tx_hbridge | `cells/tx_hbridge.sp` | H-bridge with a 5.8 mA tail source and an RC from each coil pin that damps the transmit tank |
| channel | `channel/` | drawn coils, extracted R, C and inductance matrix, RLGC subcircuit per corner |
| rx_preamp | `cells/rx_preamp.sp` | NMOS pair with resistive load, gain about 3 |
| rx_trimdac | `cells/rx_trimdac.sp` | signed current DAC of one array for both signs, 2.3 mV input-referred step at tt, driven by decoded register bits |
| rx_hyst | `cells/rx_hyst.sp` | CML comparator with hysteresis (code 3 near 45 mV input-referred), CMOS outputs |
| rx_deskew | `cells/rx_deskew.sp` | switched-load delay line, thermometer and binary register bits |
| rx_gate | `cells/rx_gate.sp` | strobe gate retimed on the falling strobe edge |
| rx_clkbuf | `cells/rx_clkbuf.sp` | strobe buffer with a matched complement for the eight bits |
| rx_sampler | `cells/rx_sampler.sp` | rising and falling samplers, both launching on the falling edge |
| rx_div2 | `cells/rx_div2.sp` | delayed strobe to 2 GHz for the demux |
| rx_demux2 | `cells/rx_demux2.sp` | 1:2 retiming demux, 4 Gb/s to 2 Gb/s |

The plan gives rx_clkbuf the ports `in out`. This design adds `outb`, driven from a phase splitter
inside the buffer, because the samplers' `ckb` pins need a complement matched to `out`.

The codes of rx_deskew and rx_trimdac are decoded in the logic, so the two cells take register bits
instead of `code[6:0]` and hold no static decode gates. rx_deskew takes the thermometer bits
`th7..th1` (set for `code[6:4] >= k`) and `bin3..bin0` (`code[3:0]`) with their complements from the
registers' inverted outputs. rx_trimdac takes the sign-magnitude enables `enn5..enn0`
(`code[6] & code[k]`), `enp5..enp0` (`~code[6] & ~code[k]`) and `enx` (`~code[6]`), so code 64 carries
no current and the step from 63 to 64 toggles only `enx`. `benches/codes.py` gives these levels for
every deck, and `rtl/code_decode.sv` drives them on the chip.

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, and `rtl/README.md` gives its
ports, sideband commands and registers. `mem_phy` on the memory die serialises 16-bit words 16:4 at
2 GHz into each lane's 4:2 stage, with the PRBS7 generator, the 64 UI preamble and the sync word.
`host_phy` on the host die trains the receivers and rebuilds the words. After reset it waits the bias
settle time, trims the offset of all nine receivers at once through the quiet coils, finds the strobe
gate opening by counting gated strobe edges through rx_div2, centres each bit's deskew with the
self-synchronising PRBS7 checker (the whole passing run whose centre is nearest the strobe delay
code, so that the data and strobe lines drift together), and aligns the eight bits' words on the sync
word, which takes up the whole-UI slips between bits. A receiver whose trip is not found keeps its
end code and sets its flag, and a strobe that never arrives ends the gate search by time-out. Idle is
entered only after the last word has been written and read. The gate then closes at a word boundary
and both FIFO pointers are reset together. A wake sends 64 UI of preamble and the sync word, and the
aligner locks again, with a time-out and one retry.

The logic bench (`make logic`) runs the RTL under cocotb on Icarus against the bit-level model
(`model/bitlevel.py`) with hand-written nominal parameters (`tests/cases/model/params_nominal.json`),
whose serializer latency alone is the model bench's tt figure.
Its ten cases are training from reset, 100 wakes at random strobe phase, PRBS7 words compared across
idle entry, bits one UI apart at all 16 word boundaries, a receiver offset beyond the DAC's range,
two whole deskew runs on slow delay lines, a missing strobe, a late sideband, a wake time-out with
retry, and the reset test, which fails on any unknown output.

### Through the OpenROAD flow

Both sides go through the stock OpenROAD flow for ASAP7 with one command, `make flow`
(`benches/flow.py` with the settings in `flow/`). Synthesis reads the RTL with `read_slang`, and
the flow repairs and reports the kit's slow (WC) and fast (BC) libraries with a 5% derate on every
delay. The SDC is in ps. The memory side has `clk` at 500 MHz and `ck2` at 2 GHz from one divider.
The host side has `hclk` at 500 MHz and the divided strobe `ck2` at 2 GHz, which has no fixed phase
to `hclk`, so its crossings are bounded at the synchronisers' first stages (the FIFO's Gray
pointers, the gated edge count, the lock and align bits) and hold is not checked across them. The
bench prints the worst setup and hold slack over both sides and corners and the detailed router's
violations.

The figures below come from `signoff sim signoff/gurd.toml flow` on the code of commit f8fecaa, and
the clean-clone CI run of commit 016cea6 gave the same (routed layout, OpenSTA after extraction, 5%
derate). Cell counts exclude fill cells.

| side | cells | area (um2) | utilisation | clock | setup slow / fast (ps) | hold slow / fast (ps) |
|---|---|---|---|---|---|---|
| mem_phy | 1,928 | 265 | 49.9% | clk | 1304 / 1442 | 40 / 23 |
| | | | | ck2 | 147 / 296 | 32 / 21 |
| host_phy | 26,832 | 3,370 | 48.7% | hclk | 136 / 192 | 40 / 20 |
| | | | | ck2 | **-10** / 140 | 35 / 20 |

Detailed routing ends with no violation on either side. The host side misses setup on `ck2` at the
slow corner by 10 ps in the word aligner, which is listed in `signoff/pending` with its repair. The
flow took 5,528 CPU s and 34 minutes of wall time with three threads for the host side and two for
the memory side, two thirds of it in the host's detailed routing. The bench now gives the host side
four threads, and in the CI run it took 6,317 CPU s and 33 minutes beside the other benches.

## Model

The model in `model/` takes its parameters from short transistor decks at the corner: the bridge
current and both reversal edges, the channel network, the preamp's gain and bandwidth (the ac gain
checked against a dc run of the same deck), the comparator's rising and falling trips at all four
hysteresis codes, its dynamic trips and its delay against overdrive, the deskew and strobe line
steps, the sampler's aperture, the settle time after `en`, the data and strobe path delays
through both receive chains, and the transmit latency from a word launch to the serializer output
and to the coil current's zero. It builds pulse responses of both signs for the victim and its two
neighbours, and a statistical eye with 1.5 ps rms random jitter, 2 mV rms noise at the preamp input
and a residual offset of 8 mV in both signs. The error rate at each sampling phase adds the timing
term and the two amplitude terms of a hysteresis receiver, and the eye width at 1e-12 is zero if the
amplitude terms alone exceed 1e-12. A false flip is sought over every instant from a pulse's peak to
the next edge's pulse, so the ring's first opposite lobes count. A missed pulse is judged against the
dynamic trip: the corner's own received pulse, scaled in steps, is replayed into a receiver at each
hysteresis code right after a full-size pulse of the opposite sign has flipped it, with no offset and
with 8 mV against the pulse, and the trip is the smallest scale that flips it back. A code that does
not flip on 1.2 times the pulse is not usable. The code in use has the best worse-of-two margin at
the 8 mV bound, or, where no code has a positive one, the best for a die without offset, which is the
die that the logic trains and the lane simulates. The front-end deck and the delay fit run at the
code in use.

The logic testbench delays each strobe edge from its word launch by the model's serializer latency
and strobe latency (from the serial edge to the strobe comparator's output), and the transistor lane
places its gate opening and the model's bit sequence with the same two figures. The tx_mux2 stages
retime the words on the transmit clocks, so the serializer latency is set by the clock edges and the
stages' clock-to-output delays, and it moves little with the corner. From the schematic (model
bench, `signoff sim signoff/gurd.toml model --corner tt` and `--corner ss_cold` on the code of commit 38ce243)
it is 417.3 ps at tt and 426.0 ps at ss_cold (430.5 ps in the 105 C condition), and the latency to
the coil current's zero is 460.5 and 474.0 ps. Rising and falling edges agree within 0.6 ps at both
corners. The bridge's delay from the serializer's own edges is within 0.5 ps of its delay from the
front-end deck's bench-driven edges (43.2 and 43.5 ps at tt), so the serializer latency and the
strobe latency, which starts at a bench-driven edge, add up.

`benches/readpath.py` serves two benches. As `model` it characterises the blocks, builds the model,
trains the RTL on it (`python3 -m model.train`) and wakes it, and at ss_cold and ff_cold it also wakes
with the cold-trained codes on blocks characterised at 105 C (and at ff_cold also at 0.70 V). As
`lane` it characterises the corner's own condition only, trains the RTL, and goes on to the
transistor lane with every code from the logic: trim of both receivers,
hysteresis, data deskew, strobe delay, gate opening and divider release. The lane then compares the
model's eye height and width on its own bit sequence with the transistors, and prints the setup and
hold margins of both at the logic's codes. The lane's decks run on the channel that its model stage
extracted.

Every bench simulates all that it prints in its own run folder (`$SIGNOFF_DIR`), so the lane and
the model bench at one corner run the same characterisation decks, each for itself. No bench reads a
run made by another bench or by an earlier sign-off.

## Results

Every figure in the table below comes from the `.ci/run` of commit 0b6a6d5 on a clean clone, at the
five corners of `signoff/gurd.limits.toml`. Schematic figures come from transistors with estimated
wire loads in ngspice (no extracted layout). Model figures come from the model built from block
simulations at the same corner. The lane runs two decks side by side, each with a 64 UI preamble and
128 PRBS7 bits after it, and compares all 256 bits at the demux outputs with those sent. Every lane
code comes from the logic trained on the model at that corner. A run this short proves no low error
rate. The model's eye width at 1e-12 is an estimate that assumes 1.5 ps rms random jitter, 2 mV rms
noise at the preamp input and a residual offset of 8 mV in both signs. A figure marked unmet misses
its row and stands in `signoff/pending`.

| figure | source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors | schematic, 256 bits | 0 | not run, unmet | 0 | 0 | 0 |
| bits compared | schematic, 256 bits | 256 | not run, unmet | 256 | 256 | 256 |
| smallest pulse at the preamp input (mV) | schematic, 256 bits | 171 | not run, unmet | 136 | 196 | 211 |
| eye width at the sampler input (UI) | schematic, 256 bits | 0.969 | not run, unmet | 0.977 | 0.952 | 0.928 |
| eye height at the preamp output (mV) | schematic, 256 bits | 284 | not run | 245 | 316 | 310 |
| strobe edge from the eye centre (UI) | schematic, 256 bits | 0.057 | not run, unmet | 0.081 | 0.052 | 0.045 |
| setup / hold at the sampler (ps) | schematic, 256 bits | 68 / 53 | not run | 71 / 51 | 66 / 53 | 63 / 52 |
| model setup / hold at the same codes (ps) | model and schematic | 70 / 54 | not run | 73 / 49 | 69 / 53 | 68 / 54 |
| transition spread, lane / model (ps) | schematic and model | 3.8 / 0.9 | not run | 2.9 / 2.8 | 6.0 / 2.4 | 9.0 / 3.4 |
| model against transistors, height (%) | model and schematic | 2.9 | not run, unmet | 6.9 | 0.1 | 1.7 |
| model against transistors, width (%) | model and schematic | 2.4 | not run, unmet | 0.1 | 3.0 | 4.8 |
| energy (pJ/bit) | schematic, 256 bits | 0.788 | not run | 0.706 | 0.879 | 0.895 |
| CPU s per simulated UI | lane decks | 2.46 | not run | 2.62 | 2.33 | 2.17 |
| model eye width at 1e-12 (UI) | model | 0.704 | 0, unmet | 0, unmet | 0.704 | 0.656 |
| hysteresis code in use | model | 3 | 2 | 2 | 3 | 3 |
| false-flip / missed-pulse margin (mV) | model | 19.2 / 21.6 | 4.2 / 5.8 | 12.0 / 16.1 | 19.0 / 38.3 | 16.7 / 28.8 |
| the same without the offset (mV) | model | 27.2 / 34.1 | not printed | 20.0 / 29.4 | 27.0 / 45.8 | 24.7 / 43.3 |
| model eye width at 1e-12 without the offset (UI) | model | 0.704 | not printed | 0.592 | 0.704 | 0.656 |
| dc rising trips, codes 0 to 3 (mV) | model | 16.5 / 20.5 / 30.5 / 34.4 | 7.5 / 10.5 / 18.5 / 21.5 | 15.5 / 19.5 / 27.5 / 30.5 | 19.5 / 23.5 / 33.4 / 37.4 | 12.5 / 16.5 / 26.5 / 31.5 |
| dynamic rising trips against 8 mV, codes 0 to 3 (mV) | model | 47.9 / 53.0 / 65.6 / 73.1 | 57.5 / 64.4 / 78.2 / 85.1 | 48.8 / 53.2 / 66.5 / 71.0 | 35.0 / 37.5 / 50.0 / 55.0 | 49.3 / 55.1 / 72.5 / 81.2 |
| ring after a pulse at the preamp input (share) | model | 0.020 | 0.022 | 0.035 | 0.025 | 0.004 |
| ring at the comparator input (share) | model | 0.009 | 0.000 | 0.015 | 0.038 | 0.001 |
| rising against falling pulse (%) | model | 1.30 | 1.64 | 0.91 | 0.88 | 1.99 |
| neighbour's pulse at a quiet receiver (%) | model | 2.38 | 3.05 | 2.87 | 2.27 | 2.12 |
| bridge current, overshoot after a reversal | model | 5.77 mA, 1.8% | not printed | 5.60 mA, 1.3% | 6.03 mA, 14.6% | 5.94 mA, 0.5% |
| preamp gain, ac / dc | model | 2.88 / 2.88 | not run | 2.77 / 2.77 | 3.41 / 3.41 | 2.74 / 2.74 |
| preamp gain at 110 mV against small signal | model | 0.824, unmet | 0.880, unmet | 0.830, unmet | 0.771, unmet | 0.846, unmet |
| preamp bandwidth (GHz) | model | 45.6 | not run | 47.7 | 44.3 | 44.5 |
| wake (word clocks) | model | 17 | not trained, unmet | 17 | 16 | 17 |
| training (us) | model | 5.97 | not trained, unmet | 5.93 | 6.07 | 5.90 |
| wake hot with cold codes (word clocks) | model | not applicable | not applicable | fails | 16 | not applicable |
| hot error rate at the cold codes (log10) | model | not applicable | not applicable | not printed, unmet | -11.88, unmet | not applicable |
| serializer latency / to the coil current's zero (ps) | schematic | 428 / 485 | 446 / 515 | 441 / 505 | 417 / 467 | 420 / 474 |
| deskew step (ps) | schematic, 22 codes | not held | 2.35 | 2.15 | 1.45 | 1.71 |
| deskew range (ps) | schematic, 22 codes | not held | 258 | 233 | 167 | 187 |
| worst residual offset, 50 seeds (mV) | schematic | 2.71 | 2.74 | 2.34 | 2.50 | 2.99 |
| seeds measured | schematic | 50 | 50 | 50 | 50 | 50 |
| least preamp tail headroom over the seeds (mV) | schematic | 83.0 | 60.6 | 77.2 | 98.2 | 81.3 |

The trim codes from the logic are 64 for both receivers at every corner (no mismatch in these runs).
The comparator's dynamic trip, the smallest scale of the corner's own received pulse that flips it 1
UI after a full opposite pulse, sits 16 to 64 mV above its dc trip, least at ff_cold and most at ss_hot. At ss_hot and
ss_cold no hysteresis code then clears both the false-flip and the missed-pulse term with 7 sigma
of noise, so the model's eye at 1e-12 is closed there. A die without offset still trains at ss_cold,
and the lane at its codes gave no error. At ss_hot the eye stays closed without the offset too, the
logic does not train, and the lane, which takes its codes from the logic, does not run. At ss_cold
and ff_cold the model bench also wakes the logic at 105 C with the codes trained cold (at ff_cold
also at 0.70 V). At ss_cold the 105 C model is closed like ss_hot, so that wake fails, and at
ff_cold the worst bit's rate at the cold codes is 10^-11.88. The preamp's gain at 110 mV is 0.77 to
0.88 of its small-signal gain against 0.9, because its resistive loads at the comparator's common
mode leave about 0.16 V of rise. These rows stand in `signoff/pending` with their attempts. The
delay rows are held at ss (step) and ff (range), so the delay bench does not run at tt. It simulates
22 codes of the deskew line and 4 of the strobe line and builds the rest. The deskew step is the
largest step of the table built from the 22 simulated codes; the steps of the 106 codes not
simulated were not measured. The wake rows were measured with a sideband of one word clock and with
SETTLE written before training to the model's settle time in whole word clocks: 3 at tt, ss_cold
and ff_hot and 2 at ff_cold (settle times of 4.35, 4.64, 4.27 and 3.62 ns from the schematic, in the
model bench's settle deck of the clean-clone CI run of commit d14d767, whose circuits are those of
0b6a6d5). The reset SETTLE of 10 lengthens every wake by 7 word clocks, 8 at ff_cold. The logic
bench (`make logic`) runs ten cases on the bit-level model with hand-written nominal parameters and
gave 0 failures in 10 cases in the same run.

Every device carries junction areas from its fin count, so every cell was sized again in this run.
The transmitter's tank is damped by an RC from each coil pin, and the predriver's skewed crossings
keep the bridge's PMOS legs apart, so the ring after a pulse at the preamp input is at most 0.035 of
the pulse and the neighbour's pulse at a quiet receiver at most 3.05% of the own. The offset bench
(`make offset`) measured all 50 seeds at every corner, with 10 mV sigma on every transistor of the
preamp, trim DAC and comparator, a worst residual of 2.34 to 2.99 mV and the preamp's tail at least
60.6 mV above saturation over the seeds. The timed code steps gave the dc sweep's trip codes at
every corner.

The doubled-wire study (`make margins`, table in `doc/margins.rst`) has not been rerun with this
front end, so that table still shows the front end of commit c5d7ebb. With this preamp the model
bench gave 45 to 48 GHz of preamp bandwidth with the load doubled (runs before the comparator's last
two changes). The case stands in `signoff/pending`.

The channel is extracted by `python3 -m channel` with five ladder sections from the drawn coils,
one GDS file a die, after the flow's KLayout DRC deck for ASAP7 has passed both files with 0 items. It
gives M = 159 pH at the 18 um gap of the slow corners. The worst neighbour coupling over the corners is
-3.25% of M at 18 um, and the worst neighbour pulse from the channel network is -3.63% of the own
pulse at ss_cold.

The lane decks cost 2.17 to 2.62 CPU s a simulated UI in this run, with the lanes and the other
benches sharing eight cores of the faster of the two machines the project records, and the whole
`.ci/run` took 48.5 minutes of wall time (spec 2781 s, faults 123 s, 908 tests beside the sign-off
with one listed miss), within the 75-minute budget and over the 30-minute aim. The OpenROAD flow
took 5,611 CPU s. The run's last line was `SIGNOFF OPEN gurd (not signed off): 2 passed; open: spec;
not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and every failure in it is listed
in `signoff/pending`, at the corners its reason names.

![Lane eye at tt](doc/img/lane_eye_tt.png)

The eye above is generated by `benches/eyeplot.py` from the first deck of a tt lane run at the
logic's codes (`signoff sim signoff/gurd.toml lane --corner tt` of commit 337787f's circuits, 128
PRBS7 bits). The channel's own and neighbour transfer is in `doc/img/channel_s21.png` and the drawn
coils in `doc/img/coil_layout.png`, both generated by `channel/plots.py`.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs every bench at every corner and holds each figure to
  the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failure is listed in `signoff/pending`.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the logic bench and the training on the model.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest,
  klayout, cocotb), which the make targets install.
- KLayout (`klayout` on the path) and OpenROAD-flow-scripts under `$FLOW_HOME`, whose KLayout DRC
  deck for ASAP7 checks the coil drawing before every extraction, and whose flow, with OpenROAD and
  Yosys (with `read_slang`) on the path, takes the logic to a routed layout.

Run the model and the transistor lane at the logic's codes at one corner:

```
make model CORNER=tt
make lane CORNER=tt
```

Run the tests (`.ci/run` calls this, then the whole sign-off):

```
make test
```

Other targets are `make logic` for the logic bench, `make flow` for the logic through the OpenROAD flow, `make delay CORNER=...` for the delay lines,
`make offset CORNER=...` for the offset trim with 50 mismatch seeds (about 4 CPU minutes),
`make offset-corners` for the same at every corner, `make margins` for the front end with its wire
load doubled at every corner,
`make channel CORNER=...` for one corner's channel, `make eye CORNER=...` for the lane eye picture,
`make plots` for the channel plots in `doc/img`, and `make signoff` for the whole sign-off. Each block
has a testbench in `benches/blocks`, which you run with `signoff sim signoff/gurd.toml tb_<block>
--corner tt`. The shared bench pieces (supplies, drivers, sources and the run check, which accepts a
run only if its waveform reaches the deck's end time) are in `benches/benchlib.py`, and the block
decks include `benches/blocks/bench_driver.inc`.

## Status

The datasheet, `doc/datasheet.rst`, gives the coil layout and its DRC, the offset trim and how every
margin moves when the front end's wire load doubles.

`signoff/pending` lists every row, block, bench and fault that is not met or not built, with its
reason and, for a missed row, the attempts so far. The review of the plan and what covers each
finding are in `doc/design_review.rst`, and the design failures met so far, with the crossed-corner
runs, are in `doc/design_notes.rst`.
