# Gurd logic

The logic has two sides. `mem_phy` sits on the memory die and turns 16-bit words into the four
2 Gb/s streams of each lane's transmit 4:2 stage. `host_phy` sits on the host die. It trains the
receivers, rebuilds the words from the demultiplexers, aligns them across the eight bits and hands
them to the host clock. The sides talk only through the coils and a sideband of fixed latency,
which carries the commands below from the host to the memory side.

Every word is sent bit 0 first. The preamble is `16'h5555` (1010 on the coil) and the sync word is
`16'hf0b4`, which appears at no offset of a stream made of zeros and preamble. The strobe lane
carries the preamble whenever the data lanes carry a burst.

## Memory side

| Signal | Direction | Domain | Description |
|---|---|---|---|
| `clk` | in | 500 MHz | word clock, rising with every fourth rising edge of `ck2` |
| `ck2` | in | 2 GHz | from tx_div2 |
| `rst_n` | in | async | reset, active low |
| `sb_cmd[2:0]` | in | `clk` | sideband command, held for one clock |
| `tx_data[127:0]` | in | `clk` | payload word, bits `16i` to `16i+15` for bit `i` |
| `tx_take` | out | `clk` | `tx_data` is taken at the next rising edge of `clk` |
| `tx_en` | out | `clk` | driver current enable (`en` of tx_hbridge) |
| `tx_q[35:0]` | out | `ck2` | four bits a cycle for each of nine lanes, lane 8 the strobe, bit `4i` first |

| Command | Code | Memory side |
|---|---|---|
| ON | 1 | drivers on, every lane static |
| BURST | 2 | preamble for 64 UI, sync word, two PRBS7 words, then static (gate search) |
| PRBS | 3 | preamble, sync word, then PRBS7 until the next command (deskew centring) |
| DATA | 4 | preamble, sync word, then `tx_data` until the next command (link up and wake) |
| IDLE | 5 | stops after the current word, runs the strobe for 32 more words, then drivers off |

## Host side

| Signal | Direction | Domain | Description |
|---|---|---|---|
| `hclk` | in | 500 MHz | host clock, same frequency as the memory word clock at any phase |
| `rst_n` | in | async | reset, active low; training starts when it is released |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | `hclk` | APB, no wait states |
| `prdata[31:0]`, `pready`, `pslverr` | out | `hclk` | APB |
| `idle_req`, `wake_req` | in | `hclk` | one-clock requests, the same as the CTRL bits |
| `trained` | out | `hclk` | training or the last wake completed |
| `rd_valid`, `rd_data[127:0]` | out | `hclk` | one received word a clock, in the order sent |
| `sb_cmd[2:0]` | out | `hclk` | sideband to the memory side |
| `rx_en` | out | `hclk` | bias enable of every receiver |
| `hys[1:0]` | out | `hclk` | hysteresis code of rx_hyst |
| `trim_enn[53:0]`, `trim_enp[53:0]`, `trim_enx[8:0]` | out | `hclk` | rx_trimdac pins, six bits a receiver, receiver 8 the strobe |
| `cmp[8:0]` | in | async | comparator outputs, read through a synchronizer during trim |
| `deskew_th[55:0]`, `deskew_bin[31:0]` | out | `hclk` | rx_deskew pins of the eight bits, seven and four a bit |
| `strobe_th[6:0]`, `strobe_bin[3:0]` | out | `hclk` | rx_deskew pins of the strobe delay |
| `gate_rstb`, `gate_en` | out | `hclk` | rx_gate reset and enable |
| `div_rstb` | out | `hclk` | rx_div2 reset |
| `ck2` | in | gated | divided strobe from rx_div2 |
| `r0[7:0]`, `f0[7:0]` | in | `ck2` | q0 of both demuxes, captured on the falling edge |
| `r1[7:0]`, `f1[7:0]` | in | `ck2` | q1 of both demuxes, captured on the rising edge |

The code pins are register outputs decoded from the codes, so the cells hold no decode gates.
The deskew thermometer bit `th[k]` is set for `code[6:4] >= k` and `bin[3:0]` is `code[3:0]`.
The trim enables are `enn[k] = code[6] & code[k]`, `enp[k] = ~code[6] & ~code[k]` and
`enx = ~code[6]`, so code 64 carries no current.

`div_rstb` rises with `gate_en`, ahead of the first gated edge, and falls one clock after it,
once the gate has closed. The divider therefore never sees a runt.

## Registers

| Offset | Name | Access | Reset | Description |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | bit 0 train, bit 1 idle, bit 2 wake (write 1 to request), bit 3 trim polarity, bit 4 error counting |
| 0x04 | STATUS | R | | bits 3:0 state, 4 trained, 5 active, 6 strobe time-out, 7 wake retried, 8 wake failed, 9 idle time-out, 10 training time-out, 11 misaligned |
| 0x08 | TRIM_FLAGS | R | 0 | receivers whose trip was not found in range |
| 0x0C | DESKEW_FLAGS | R | 0 | bits with no passing run |
| 0x10 | HYS | RW | 3 | hysteresis code; the logic keeps what is written. The model and lane benches write their model's code before training: 2 at ss_cold and 3 at tt, ff_cold and ff_hot (at ss_hot the model's code is 2 and nothing trains) |
| 0x14 | SETTLE | RW | 10 | bias settle time in word clocks |
| 0x18 | GATE | RW | 4 | gate opening in word clocks after the command |
| 0x1C | STROBE | RW | 31 | strobe delay code, also the target of deskew centring |
| 0x20 | TRAIN_CLOCKS | R | 0 | word clocks of the last training |
| 0x24 | WAKE_CLOCKS | R | 0 | word clocks from the last wake request to lock |
| 0x28 | MIN_RUN | RW | 8 | shortest passing deskew run kept |
| 0x40 to 0x60 | TRIM0 to TRIM8 | RW | 64 | trim codes, TRIM8 the strobe receiver |
| 0x80 to 0x9C | DESKEW0 to DESKEW7 | RW | 64 | deskew codes |
| 0xC0 to 0xDC | ERRORS0 to ERRORS7 | R, write clears | 0 | PRBS7 errors of each bit while active with counting enabled |

Set the polarity bit if a higher trim code lowers the comparator input. Write HYS, SETTLE and the
polarity, then request training, to train with other values than the reset ones.

## Training

Training starts when reset is released and takes about 6 us on the nominal model. Every phase has
its own time-out, and the whole is bounded at 10,000 word clocks (20 us).

| Phase | Method | Time-out |
|---|---|---|
| Bias settle | `rx_en` on, ON command, wait SETTLE | |
| Offset trim | all nine codes from 0, one step every four clocks, up to the rising trip, then down to the falling trip; the midpoint rounded up is kept | 1,000 clocks |
| Gate search | one BURST per setting 0 to 15; a setting passes with 13 to 21 gated ck2 edges; the centre of the passing run is kept, rounded up | 1,000 clocks |
| Deskew centring | PRBS stream; all eight codes 0 to 127 together, eight words checked per code by the self-synchronising checker; of the runs of at least MIN_RUN codes that fail on both sides, the one whose centre is nearest the STROBE code is kept, the lower one on a tie, with its centre rounded down | 2,500 clocks |
| Word alignment | DATA command, gate at its trained time, each bit locks on the sync word, then early bits wait whole words until all eight sync words leave together | 40 clocks, one retry |

Deskew centring aims at the strobe delay code because the strobe line is the same rx_deskew cell
with a small fixed offset, so a data line near that code drifts with the strobe line over
temperature. The passing runs repeat every UI, and the run nearest mid-range could leave the data
line up to 1.5 UI slower than the strobe line. The word aligner takes up the whole-UI slips between
bits that the nearest run can bring. A run that reaches code 0 or code 127 is cut off by the sweep,
so its centre is not its eye's centre. Such a run is kept only if no run fails on both sides, and a
deskew range of at least 1.7 UI always holds one that does. With the strobe code near half a UI, the
run cut off at code 0 is often the nearest one.

A receiver whose trip is not found keeps its end code and sets its TRIM_FLAGS bit. A strobe that
never passes ends the gate search at its time-out with STATUS bit 6 set, and the sequencer halts.

## Idle and wake

An idle request sends IDLE and computes how many payload words were sent since the DATA command.
The host delivers exactly that many words, then closes the gate at a word boundary, clears the FIFO
read side in the same clock as the write side is reset, and turns the bias off. A wake turns the
bias and drivers on, waits SETTLE, sends DATA and opens the gate at its trained time. If the bits
do not lock within 40 clocks, the gate closes and the wake is tried once more before STATUS bit 8
is set. Because the word count is taken from the two commands, it holds for any sideband latency
that is the same for both.

## Checking the logic

Run the testbench with `python3 benches/logic/run.py`. It runs every case in one Icarus simulation
under cocotb, prints each check, and ends with `failures = N` and `cases = N`. Lint each side with
`verilator --lint-only -Wall -Wno-DECLFILENAME --top-module mem_phy rtl/*.sv` (and `host_phy`), and
synthesise it with `yosys -p "read_slang rtl/*.sv --top mem_phy; synth -top mem_phy; check -assert"`.

| Case | What it checks |
|---|---|
| reset | every output of both sides is 0 or 1 in reset, at release and after it |
| training | codes against the model's trip codes and error rate, each deskew code within 3 codes of the centre of the model's run that the rule keeps, pin decode against the cells' pin tables, traffic, error counters with errors on one bit |
| wakes | 100 idle and wake cycles at random strobe phase, each within 64 word clocks with every word once |
| idle_entry | PRBS7 words compared across six idle entries, both FIFO pointers at zero, nothing read while idle |
| word_boundaries | bits one UI apart moved over all 16 bit positions of a word, words compared across bits |
| offset_out_of_range | offsets of +150 and -150 mV flagged with their end codes, the other bits trained |
| deskew_two_runs | both delay lines 30% slower, so that two whole runs pass, and bits skewed so that on six of them the run nearest mid-range is the other one; deskew codes against the rule, bits one UI apart, words compared across bits before and after a wake |
| strobe_missing | gate search ends at its time-out with its status set, no word delivered |
| sideband_late | training with the sideband one clock late, then wakes two clocks late and on time |
| wake_timeout | a wake retried once after a missed strobe, and a wake that fails |

The model's training entry, `python3 -m model.train PARAMS.json --out CODES.json [--hot HOT.json]`,
uses the same testbench.
