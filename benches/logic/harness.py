"""Bit-level model and traffic around the logic testbench"""

import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import bitlevel  # noqa: E402

# Keep the strobe at least two UI behind its word launch. The testbench records each bit at its
# launch, so a lane that samples the bit one UI after the strobe's own needs the strobe more than
# one UI late, and apply_lanes stops the case if a lane samples further ahead.
STROBE_DELAY_FLOOR_PS = 250

# Register addresses
CTRL, STATUS, TRIM_FLAGS, DESKEW_FLAGS = 0x00, 0x04, 0x08, 0x0C
HYS, SETTLE, GATE, STROBE, TRAIN_CLOCKS, WAKE_CLOCKS, MIN_RUN = 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28
TRIM, DESKEW, ERRORS = 0x40, 0x80, 0xC0

# Sequencer states as the status register reports them
ACTIVE, IDLE, HALT = 7, 9, 11

# Memory-side states
MEM_PREAMBLE = 2


def log(message):
    print(f"[logic {get_sim_time(unit='ns'):10.1f} ns] {message}", flush=True)


def prbs7_words(seed, count):
    """PRBS7 words per lane for the payload, bit 0 sent first."""
    state = seed & 0x7F or 1
    words = []
    for _ in range(count):
        word = 0
        for k in range(16):
            bit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | bit) & 0x7F
            word |= bit << k
        words.append(word)
    return words


class Checks:
    """Named pass or fail results of one case."""

    def __init__(self, name):
        self.name = name
        self.results = []

    def check(self, label, passed, detail=""):
        self.results.append((label, bool(passed), detail))
        log(f"{self.name}: {label}: {'pass' if passed else 'FAIL'} {detail}".rstrip())
        return passed

    @property
    def failed(self):
        return [(label, detail) for label, passed, detail in self.results if not passed]

    def finish(self):
        out = os.environ.get("GURD_LOGIC_RESULTS")
        if out:
            record = {"case": self.name, "checks": len(self.results),
                      "failed": [f"{label} {detail}".strip() for label, detail in self.failed]}
            Path(out, f"{self.name}.json").write_text(json.dumps(record, indent=1))
        assert not self.failed, f"{len(self.failed)} failed checks in {self.name}"


class Bench:
    """The testbench's model of receivers, strobe and channel, driven by the RTL's pins."""

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.random = random.Random(seed)
        self.offsets = list(params["offset_mv"])
        self.skew_ps = [0.0] * bitlevel.DATA_LANES
        self.strobe_extra_ps = 0.0
        self.comparators = [bitlevel.Comparator(0) for _ in range(bitlevel.RECEIVERS)]
        self.live = False
        self.codes = {"deskew": [64] * 8, "strobe": 31, "trim": [64] * 9, "hys": 1}
        self.payload_words = [prbs7_words(11 * seed + 3 * lane + 1, 127) for lane in range(8)]
        self.payload_index = 0
        self.burst = []
        self.burst_serial = 0
        self.read_index = 0
        self.read_errors = []
        self.stale_words = 0
        self.first_word_cycle = None
        self.cycle = 0
        dut.seed.value = seed

    # Start-up

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.strobe_present.value = 1
        dut.sideband_late.value = 0
        dut.rx_live.value = 0
        dut.cmp.value = 0
        self.apply_strobe()
        for coroutine in (self.watch_bias(), self.watch_codes(), self.source(), self.monitor()):
            cocotb.start_soon(coroutine)

    async def reset(self, clocks=8):
        self.dut.rst_n.value = 0
        for _ in range(clocks):
            await RisingEdge(self.dut.hclk)
        self.dut.rst_n.value = 1

    # Register port

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, address, data
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.penable.value = 1
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, address
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.penable.value = 1
        await Timer(500, unit="ps")
        value = dut.prdata.value.to_unsigned()
        await RisingEdge(dut.hclk)
        await Timer(100, unit="ps")
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def pulse(self, signal):
        await RisingEdge(self.dut.hclk)
        await Timer(100, unit="ps")
        signal.value = 1
        await RisingEdge(self.dut.hclk)
        await Timer(100, unit="ps")
        signal.value = 0

    async def status(self):
        value = await self.read(STATUS)
        return {"state": value & 0xF, "trained": value >> 4 & 1, "active": value >> 5 & 1,
                "strobe_timeout": value >> 6 & 1, "wake_retry": value >> 7 & 1, "wake_failed": value >> 8 & 1,
                "idle_timeout": value >> 9 & 1, "training_timeout": value >> 10 & 1,
                "align_error": value >> 11 & 1}

    async def registers(self):
        codes = {"trim": [await self.read(TRIM + 4 * k) for k in range(9)],
                 "deskew": [await self.read(DESKEW + 4 * k) for k in range(8)],
                 "strobe": await self.read(STROBE), "hys": await self.read(HYS),
                 "gate": await self.read(GATE), "trim_flags": await self.read(TRIM_FLAGS),
                 "deskew_flags": await self.read(DESKEW_FLAGS),
                 "train_clocks": await self.read(TRAIN_CLOCKS), "wake_clocks": await self.read(WAKE_CLOCKS)}
        return codes

    # Model of the receivers

    def strobe_delay(self):
        """Word launch to the strobe comparator's output in whole ps: the serializer, then coil to comparator."""
        delay = self.params["serializer_latency_ps"] + self.params["strobe_latency_ps"] + self.strobe_extra_ps
        return max(int(round(delay)), STROBE_DELAY_FLOOR_PS)

    def apply_strobe(self):
        self.dut.strobe_delay.value = self.strobe_delay()

    def lane_phase(self, lane):
        return bitlevel.sampling_phase(self.params, self.codes["deskew"][lane], self.codes["strobe"],
                                       self.skew_ps[lane])

    def apply_lanes(self):
        shifts = 0
        rates = 0
        strobe = self.strobe_delay()
        for lane in range(bitlevel.DATA_LANES):
            phase, shift = self.lane_phase(lane)
            if shift * self.params["ui_ps"] >= strobe:
                raise RuntimeError(f"lane {lane} samples {shift} UI ahead of a strobe {strobe} ps "
                                   "after its launch, before that bit is recorded")
            rate = bitlevel.error_rate(self.params, phase)
            shifts |= (shift & 0xFF) << (8 * lane)
            rates |= bitlevel.rate_threshold(rate) << (32 * lane)
        self.dut.lane_shift.value = shifts
        self.dut.lane_rate.value = rates

    def apply_comparators(self):
        taps = 0
        trip, fall = bitlevel.trips(self.params, self.codes["hys"])
        for receiver, comparator in enumerate(self.comparators):
            if self.live:
                value = self.offsets[receiver] + self.params["trim_sign"] * (
                    self.codes["trim"][receiver] - 64) * self.params["trim_step_mv"]
                taps |= comparator.update(value, trip, fall) << receiver
            else:
                comparator.state = 0
        self.dut.cmp.value = taps

    def read_pins(self):
        dut = self.dut
        th = dut.deskew_th.value.to_unsigned()
        binary = dut.deskew_bin.value.to_unsigned()
        deskew = [bitlevel.deskew_code_from_pins(th >> (7 * k) & 0x7F, binary >> (4 * k) & 0xF) for k in range(8)]
        strobe = bitlevel.deskew_code_from_pins(dut.strobe_th.value.to_unsigned(), dut.strobe_bin.value.to_unsigned())
        negative = dut.trim_enn.value.to_unsigned()
        positive = dut.trim_enp.value.to_unsigned()
        extra = dut.trim_enx.value.to_unsigned()
        trim = [bitlevel.trim_code_from_pins(negative >> (6 * k) & 0x3F, positive >> (6 * k) & 0x3F, extra >> k & 1)
                for k in range(9)]
        return {"deskew": deskew, "strobe": strobe, "trim": trim, "hys": dut.hys.value.to_unsigned()}

    async def watch_codes(self):
        dut = self.dut
        signals = [dut.deskew_th, dut.deskew_bin, dut.strobe_th, dut.strobe_bin, dut.trim_enn, dut.trim_enp,
                   dut.trim_enx, dut.hys]
        while True:
            await First(*[signal.value_change for signal in signals])
            await Timer(1, unit="ps")
            if not all(signal.value.is_resolvable for signal in signals):
                continue
            self.codes = self.read_pins()
            self.apply_lanes()
            self.apply_comparators()

    async def watch_bias(self):
        dut = self.dut
        while True:
            await dut.rx_en.value_change
            if dut.rx_en.value.is_resolvable and dut.rx_en.value == 1:
                await Timer(int(round(bitlevel.settle_ps(self.params))), unit="ps")
                if dut.rx_en.value == 1:
                    self.live = True
                    dut.rx_live.value = 1
                    self.apply_comparators()
            else:
                self.live = False
                dut.rx_live.value = 0
                self.apply_comparators()

    # Traffic

    def next_word(self):
        """Next payload word: a PRBS7 sequence of 127 words on each bit, each bit at its own start."""
        self.payload_index += 1
        lanes = [words[self.payload_index % len(words)] for words in self.payload_words]
        return sum(word << (16 * lane) for lane, word in enumerate(lanes))

    async def source(self):
        dut = self.dut
        dut.tx_data.value = self.next_word()
        taking = False
        last_state = 0
        while True:
            await RisingEdge(dut.mclk)
            await Timer(100, unit="ps")
            if taking:
                self.burst.append(dut.tx_data.value.to_unsigned())
                dut.tx_data.value = self.next_word()
            state = dut.u_mem.state.value.to_unsigned() if dut.u_mem.state.value.is_resolvable else 0
            if state == MEM_PREAMBLE and last_state != MEM_PREAMBLE and dut.u_mem.from_host.value == 1:
                self.start_burst()
            last_state = state
            taking = dut.tx_take.value.is_resolvable and dut.tx_take.value == 1

    def start_burst(self):
        self.finish_burst()
        self.burst = []
        self.burst_serial += 1
        self.read_index = 0
        self.first_word_cycle = None

    def finish_burst(self):
        """Every word sent in the burst must have come out once."""
        if self.burst_serial and self.read_index != len(self.burst):
            self.read_errors.append(f"burst {self.burst_serial}: {self.read_index} of {len(self.burst)} words read")

    async def monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.hclk)
            await Timer(100, unit="ps")
            self.cycle += 1
            if not (dut.rd_valid.value.is_resolvable and dut.rd_valid.value == 1):
                continue
            word = dut.rd_data.value.to_unsigned() if dut.rd_data.value.is_resolvable else None
            if self.read_index >= len(self.burst):
                self.stale_words += 1
                self.read_errors.append(f"burst {self.burst_serial}: word {self.read_index} read but not sent")
            elif word != self.burst[self.read_index]:
                self.read_errors.append(f"burst {self.burst_serial}: word {self.read_index} wrong")
            elif self.first_word_cycle is None:
                self.first_word_cycle = self.cycle
            self.read_index += 1

    # Sequences

    async def wait_state(self, states, limit_ns):
        """Poll the status register until the sequencer reaches one of the states."""
        start = get_sim_time(unit="ns")
        while get_sim_time(unit="ns") - start < limit_ns:
            await Timer(200, unit="ns")
            status = await self.status()
            if status["state"] in states:
                return status
        return await self.status()

    async def train(self, program=(), limit_us=25.0):
        """Train from reset, or program registers and retrain; returns the status and the time in us."""
        await self.reset()
        for address, data in program:
            await self.write(address, data)
        if program:
            await self.write(CTRL, 1 | (self.params["trim_sign"] < 0) << 3)
        start = get_sim_time(unit="ns")
        sequencer = self.dut.u_host.u_seq
        while get_sim_time(unit="ns") - start < limit_us * 1e3:
            await First(RisingEdge(self.dut.trained), Timer(500, unit="ns"))
            if self.dut.trained.value == 1 or sequencer.state.value.to_unsigned() == HALT:
                break
        elapsed = (get_sim_time(unit="ns") - start) / 1e3
        status = await self.wait_state((ACTIVE, HALT), 1000)
        if status["state"] == HALT:
            elapsed = 2 * (await self.read(TRAIN_CLOCKS)) / 1e3
        return status, elapsed

    async def idle(self, limit_ns=400):
        await self.pulse(self.dut.idle_req)
        status = await self.wait_state((IDLE, HALT), limit_ns)
        self.finish_burst()
        self.burst_serial = 0
        return status

    async def wake(self, limit_ns=600):
        """Wake and return the status and the word clocks to the first correct word."""
        self.cycle = 0
        self.first_word_cycle = None
        await self.pulse(self.dut.wake_req)
        wake_cycle = self.cycle
        start = get_sim_time(unit="ns")
        while self.first_word_cycle is None and get_sim_time(unit="ns") - start < limit_ns:
            await RisingEdge(self.dut.hclk)
        status = await self.status()
        clocks = None if self.first_word_cycle is None else self.first_word_cycle - wake_cycle
        return status, clocks

    async def traffic(self, words):
        for _ in range(words):
            await RisingEdge(self.dut.hclk)

    def take_errors(self):
        errors, self.read_errors = self.read_errors, []
        return errors
