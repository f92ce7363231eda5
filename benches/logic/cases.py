"""Cases of the logic bench"""

import os
import random
import re

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

import harness
from harness import ACTIVE, HALT, IDLE, Bench, Checks, log
from model import bitlevel
from codes import deskew_pins, trim_pins

PARAMS = os.environ.get("GURD_PARAMS", str(harness.ROOT / "tests/cases/model/params_nominal.json"))
TRAINING_LIMIT_US = 20.0
WAKE_LIMIT_CLOCKS = 64

# An eight-word window of 128 bits passes more often than not below this error rate
WINDOW_RATE = 1 - 0.5 ** (1 / 128)
CENTRE_TOLERANCE = 3

# Slow both delay lines by 30%, so that 128 codes span 2.6 UI and hold two whole passing runs, and
# skew the bits so that on six of them the run nearest the strobe code is not the one nearest mid-range
SLOW_LINE = 1.3
SLOW_LINE_SKEW_PS = (0.0, -40.0, -56.0, 0.0, -48.0, -64.0, -32.0, -56.0)


async def trained_bench(dut, seed=1, offsets=None, strobe=True):
    """Train from reset on the nominal parameters."""
    params = bitlevel.load_params(PARAMS)
    bench = Bench(dut, params, seed)
    if offsets:
        for receiver, value in offsets.items():
            bench.offsets[receiver] = value
    await bench.start()
    dut.strobe_present.value = int(strobe)
    status, elapsed = await bench.train()
    return bench, status, elapsed


def passing_runs(params, strobe, skew_ps=0.0, min_length=8):
    """Runs of deskew codes whose window passes on the model, as (start, last, whole)."""
    passes = [bitlevel.error_rate(params, bitlevel.sampling_phase(params, code, strobe, skew_ps)[0]) < WINDOW_RATE
              for code in range(bitlevel.CODES)]
    runs = []
    start = None
    for code, passed in enumerate(passes + [False]):
        if passed and start is None:
            start = code
        elif not passed and start is not None:
            if code - start >= min_length:
                runs.append((start, code - 1, start > 0 and code < bitlevel.CODES))
            start = None
    return runs


def centring_code(runs, strobe):
    """Centre of the whole run nearest the strobe code, the earlier on a tie, or of a cut-off run if none is whole."""
    candidates = [run for run in runs if run[2]] or runs
    if not candidates:
        return None
    start, last, _ = min(candidates, key=lambda run: abs(run[0] + run[1] - 2 * strobe))
    return (start + last) // 2


def mid_range_code(runs):
    """Centre of the run nearest mid-range, the rule that the strobe code replaced."""
    if not runs:
        return None
    start, last, _ = min(runs, key=lambda run: abs(run[0] + run[1] - 127))
    return (start + last) // 2


def expected_trim(bench, receiver):
    params = bench.params
    rise, fall = bitlevel.trips(params, params["hys_code"])
    return bitlevel.trip_codes(bench.offsets[receiver], params["trim_step_mv"], params["trim_sign"], rise,
                               fall_mv=fall)


async def check_training(bench, checks, status, elapsed, skip_trim=()):
    registers = await bench.registers()
    checks.check("trained", status["trained"] == 1 and status["state"] == ACTIVE, f"status {status}")
    checks.check("training time", elapsed <= TRAINING_LIMIT_US, f"{elapsed:.2f} us")
    for receiver in range(9):
        if receiver in skip_trim:
            continue
        rising, falling, code, flagged = expected_trim(bench, receiver)
        checks.check(f"trim {receiver}", registers["trim"][receiver] == code and not flagged
                     and not registers["trim_flags"] >> receiver & 1,
                     f"code {registers['trim'][receiver]}, model trips {rising} and {falling}, midpoint {code}")
    min_run = await bench.read(harness.MIN_RUN)
    for lane in range(8):
        code = registers["deskew"][lane]
        phase, _ = bitlevel.sampling_phase(bench.params, code, registers["strobe"], bench.skew_ps[lane])
        rate = bitlevel.error_rate(bench.params, phase)
        checks.check(f"deskew {lane}", rate <= 1e-12 and not registers["deskew_flags"] >> lane & 1,
                     f"code {code}, phase {phase:.1f} ps, model rate {rate:.1e}")

        # Check the run kept against the model's runs
        runs = passing_runs(bench.params, registers["strobe"], bench.skew_ps[lane], min_run)
        expected = centring_code(runs, registers["strobe"])
        checks.check(f"deskew run {lane}", expected is not None and abs(code - expected) <= CENTRE_TOLERANCE,
                     f"code {code}, model centre {expected} for strobe code {registers['strobe']}, runs {runs}")
    return registers


def check_pins(bench, checks, registers):
    """The decoded register pins must match the cells' pin tables."""
    dut = bench.dut
    th = dut.deskew_th.value.to_unsigned()
    binary = dut.deskew_bin.value.to_unsigned()
    for lane in range(8):
        pins = [th >> (7 * lane + k) & 1 for k in range(6, -1, -1)]
        pins += [binary >> (4 * lane + k) & 1 for k in range(3, -1, -1)]
        checks.check(f"deskew pins {lane}", pins == deskew_pins(registers["deskew"][lane])[:11])
    pins = [dut.strobe_th.value.to_unsigned() >> k & 1 for k in range(6, -1, -1)]
    pins += [dut.strobe_bin.value.to_unsigned() >> k & 1 for k in range(3, -1, -1)]
    checks.check("strobe pins", pins == deskew_pins(registers["strobe"])[:11])
    negative = dut.trim_enn.value.to_unsigned()
    positive = dut.trim_enp.value.to_unsigned()
    extra = dut.trim_enx.value.to_unsigned()
    for receiver in range(9):
        pins = [negative >> (6 * receiver + k) & 1 for k in range(5, -1, -1)]
        pins += [positive >> (6 * receiver + k) & 1 for k in range(5, -1, -1)]
        pins += [extra >> receiver & 1]
        checks.check(f"trim pins {receiver}", pins == trim_pins(registers["trim"][receiver]))


async def check_traffic(bench, checks, label, words=48):
    await bench.traffic(words)
    errors = bench.take_errors()
    checks.check(f"{label} traffic", not errors and bench.read_index >= words // 2,
                 f"{bench.read_index} words read, {len(errors)} errors {errors[:3]}")


OUTPUTS = ("tx_take", "tx_en", "tx_q", "prdata", "pready", "pslverr", "trained", "rd_valid", "rd_data", "sb_host",
           "rx_en", "hys", "trim_enn", "trim_enp", "trim_enx", "deskew_th", "deskew_bin", "strobe_th", "strobe_bin",
           "gate_rstb", "gate_en", "div_rstb")


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset(dut):
    """Every output of both sides is known once reset has been applied."""
    checks = Checks("reset")
    params = bitlevel.load_params(PARAMS)
    bench = Bench(dut, params)
    await bench.start()
    dut.rst_n.value = 0
    for clocks, label in ((2, "in reset"), (1, "at release"), (10, "after release"), (200, "during training")):
        for _ in range(clocks):
            await RisingEdge(dut.hclk)
        if label == "at release":
            dut.rst_n.value = 1
        await Timer(1, unit="ns")
        unknown = unknown_outputs(dut)
        checks.check(f"outputs known {label}", not unknown, ", ".join(unknown))
    checks.finish()


@cocotb.test()
async def training(dut):
    """Training from reset."""
    checks = Checks("training")
    bench, status, elapsed = await trained_bench(dut)
    registers = await check_training(bench, checks, status, elapsed)
    check_pins(bench, checks, registers)
    await check_traffic(bench, checks, "first burst")
    log(f"training: {elapsed:.2f} us, gate {registers['gate']}, deskew {registers['deskew']}, "
        f"trim {registers['trim']}")

    # Count PRBS7 errors on the payload, first clean, then with errors on bit 5 only
    await bench.write(harness.CTRL, 1 << 4)
    await bench.traffic(32)
    clean = [await bench.read(harness.ERRORS + 4 * lane) for lane in range(8)]
    checks.check("error counters clean", clean == [0] * 8, f"counts {clean}")
    rates = dut.lane_rate.value.to_unsigned()
    dut.lane_rate.value = rates | bitlevel.rate_threshold(0.01) << (32 * 5)
    await bench.traffic(64)
    bench.apply_lanes()
    counts = [await bench.read(harness.ERRORS + 4 * lane) for lane in range(8)]
    checks.check("error counters", counts[5] > 0 and counts[:5] + counts[6:] == [0] * 7, f"counts {counts}")
    await bench.write(harness.ERRORS + 4 * 5, 0)
    cleared = await bench.read(harness.ERRORS + 4 * 5)
    checks.check("error counter cleared", cleared == 0, f"count {cleared}")
    bench.take_errors()
    checks.finish()


@cocotb.test()
async def wakes(dut):
    """One hundred idle and wake cycles at random strobe phase."""
    checks = Checks("wakes")
    bench, status, elapsed = await trained_bench(dut, seed=2)
    checks.check("trained", status["state"] == ACTIVE, f"status {status}")
    chooser = random.Random(100)
    worst = 0
    failed = []
    for wake in range(100):
        await bench.traffic(chooser.randrange(4, 40))
        status = await bench.idle()
        bench.strobe_extra_ps = chooser.uniform(-250.0, 250.0)
        bench.apply_strobe()
        status, clocks = await bench.wake()
        await bench.traffic(8)
        errors = bench.take_errors()
        if status["state"] != ACTIVE or clocks is None or clocks > WAKE_LIMIT_CLOCKS or errors:
            failed.append(f"wake {wake}: status {status}, {clocks} clocks, {errors[:2]}")
        else:
            worst = max(worst, clocks)
    retries = (await bench.status())["wake_retry"]
    checks.check("100 wakes", not failed, "; ".join(failed[:4]))
    checks.check("wake time", worst <= WAKE_LIMIT_CLOCKS, f"worst {worst} word clocks, retry flag {retries}")
    checks.finish()


@cocotb.test()
async def idle_entry(dut):
    """PRBS7 traffic compared word by word across idle entry."""
    checks = Checks("idle_entry")
    bench, status, elapsed = await trained_bench(dut, seed=3)
    checks.check("trained", status["state"] == ACTIVE, f"status {status}")
    chooser = random.Random(7)
    fifo = dut.u_host.u_fifo
    for entry in range(6):
        await bench.traffic(chooser.randrange(1, 60))
        sent = len(bench.burst)
        status = await bench.idle()
        errors = bench.take_errors()
        await Timer(10, unit="ns")
        pointers = (fifo.write_ptr.value.to_unsigned(), fifo.read_ptr.value.to_unsigned())
        checks.check(f"idle {entry} words", status["state"] == IDLE and not errors and not status["idle_timeout"],
                     f"{bench.read_index} read of {len(bench.burst)} sent ({sent} before idle), {errors[:2]}")
        checks.check(f"idle {entry} pointers", pointers == (0, 0), f"write and read pointers {pointers}")
        await bench.traffic(20)
        checks.check(f"idle {entry} silent", not bench.take_errors() and bench.stale_words == 0,
                     f"{bench.stale_words} words read while idle")
        status, clocks = await bench.wake()
        checks.check(f"wake {entry}", status["state"] == ACTIVE and clocks is not None
                     and clocks <= WAKE_LIMIT_CLOCKS, f"{clocks} word clocks")
    await check_traffic(bench, checks, "last burst")
    checks.finish()


@cocotb.test()
async def word_boundaries(dut):
    """Bits one UI apart, moved across all 16 bit positions of a word, compared across bits."""
    checks = Checks("word_boundaries")
    bench, status, elapsed = await trained_bench(dut, seed=4)
    checks.check("trained", status["state"] == ACTIVE, f"status {status}")
    ui = bench.params["ui_ps"]
    capture = dut.u_host.u_capture
    held_back = 0
    for base in range(16):
        await bench.idle()
        bench.skew_ps = [(base + lane % 2) * ui for lane in range(8)]
        bench.apply_lanes()
        status, clocks = await bench.wake()
        await bench.traffic(24)
        errors = bench.take_errors()
        lags = [(capture.last_word.value.to_unsigned() - capture.lock_word[lane].value.to_unsigned()) & 0xFF
                for lane in range(8)]
        held_back += any(lags)
        checks.check(f"position {base}", status["state"] == ACTIVE and clocks is not None and not errors,
                     f"{clocks} word clocks, lags {lags}, {errors[:2]}")
    checks.check("early bits held back", held_back > 0, f"{held_back} of 16 positions needed a word of delay")
    checks.finish()


@cocotb.test()
async def offset_out_of_range(dut):
    """Receivers whose offset lies beyond the trim DAC's range, one of each sign."""
    checks = Checks("offset_out_of_range")
    offsets = {3: 150.0, 6: -150.0}
    bench, status, elapsed = await trained_bench(dut, seed=5, offsets=offsets)
    registers = await check_training(bench, checks, status, elapsed, skip_trim=offsets)
    for receiver in offsets:
        rising, falling, code, flagged = expected_trim(bench, receiver)
        checks.check(f"receiver {receiver} flagged", flagged and registers["trim_flags"] >> receiver & 1
                     and registers["trim"][receiver] == code,
                     f"code {registers['trim'][receiver]}, end code {code}, flags {registers['trim_flags']:09b}")
    await check_traffic(bench, checks, "other bits")
    checks.finish()


@cocotb.test()
async def deskew_two_runs(dut):
    """Two whole passing runs a bit, the one nearest the strobe code kept, the slips taken up by the aligner."""
    checks = Checks("deskew_two_runs")
    params = bitlevel.load_params(PARAMS)
    for key in ("deskew_ps", "strobe_delay_ps"):
        params[key] = [SLOW_LINE * delay for delay in params[key]]
    bench = Bench(dut, params, seed=9)
    bench.skew_ps = list(SLOW_LINE_SKEW_PS)
    await bench.start()
    status, elapsed = await bench.train()
    registers = await check_training(bench, checks, status, elapsed)
    log(f"deskew_two_runs: deskew {registers['deskew']}, strobe {registers['strobe']}")

    # Confirm that the case tells the two rules apart
    apart = []
    for lane in range(8):
        runs = passing_runs(params, registers["strobe"], bench.skew_ps[lane])
        if sum(whole for _, _, whole in runs) >= 2 and mid_range_code(runs) != centring_code(runs, registers["strobe"]):
            apart.append(lane)
    checks.check("bits with two whole runs", len(apart) >= 4, f"mid-range keeps another run on bits {apart}")

    # Compare words across bits that sample one UI apart
    shifts = [bitlevel.sampling_phase(params, registers["deskew"][lane], registers["strobe"],
                                      bench.skew_ps[lane])[1] for lane in range(8)]
    checks.check("bits a UI apart", len(set(shifts)) > 1, f"sampling shifts {shifts} UI")
    await check_traffic(bench, checks, "first burst")
    status = await bench.idle()
    checks.check("idle", status["state"] == IDLE and not bench.take_errors(), f"status {status}")
    status, clocks = await bench.wake()
    checks.check("wake", status["state"] == ACTIVE and clocks is not None and clocks <= WAKE_LIMIT_CLOCKS,
                 f"{clocks} word clocks, status {status}")
    await check_traffic(bench, checks, "after wake")
    checks.finish()


@cocotb.test()
async def strobe_missing(dut):
    """A strobe that never arrives ends the gate search by its time-out."""
    checks = Checks("strobe_missing")
    bench, status, elapsed = await trained_bench(dut, seed=6, strobe=False)
    checks.check("time-out status", status["state"] == HALT and status["strobe_timeout"] and not status["trained"],
                 f"status {status}")
    checks.check("ended in time", elapsed <= TRAINING_LIMIT_US, f"{elapsed:.2f} us")
    await bench.traffic(50)
    checks.check("no words", bench.read_index == 0 and not bench.take_errors(), f"{bench.read_index} words read")
    checks.finish()


@cocotb.test()
async def sideband_late(dut):
    """The sideband one clock late, in training and then in a wake."""
    checks = Checks("sideband_late")
    params = bitlevel.load_params(PARAMS)
    bench = Bench(dut, params, seed=7)
    await bench.start()
    dut.sideband_late.value = 1
    status, elapsed = await bench.train()
    checks.check("trained late", status["state"] == ACTIVE and elapsed <= TRAINING_LIMIT_US,
                 f"status {status}, {elapsed:.2f} us")
    await check_traffic(bench, checks, "trained late")
    for late in (2, 0):
        status = await bench.idle()
        checks.check(f"idle before {late}", status["state"] == IDLE and not bench.take_errors())
        dut.sideband_late.value = late
        status, clocks = await bench.wake()
        checks.check(f"wake with latency {late}", status["state"] == ACTIVE and clocks is not None
                     and clocks <= WAKE_LIMIT_CLOCKS, f"{clocks} word clocks, status {status}")
        await check_traffic(bench, checks, f"latency {late}")
    checks.finish()


@cocotb.test()
async def wake_timeout(dut):
    """A wake whose first attempt sees no strobe is retried once; a wake that never sees it fails."""
    checks = Checks("wake_timeout")
    bench, status, elapsed = await trained_bench(dut, seed=8)
    checks.check("trained", status["state"] == ACTIVE, f"status {status}")
    await bench.idle()

    # Restore the strobe as the retry starts
    # A fixed restore time passed or failed by half a nanosecond with the bits' whole-UI shifts, so
    # the case waits for the sequencer's retry flag, which rises when the first attempt times out.
    dut.strobe_present.value = 0
    waking = cocotb.start_soon(bench.wake())
    retry = dut.u_host.u_seq.wake_retry
    await First(RisingEdge(retry), Timer(600, unit="ns"))
    checks.check("first attempt timed out", retry.value == 1, "no retry within 600 ns of the wake request")
    dut.strobe_present.value = 1
    status, clocks = await waking
    await bench.traffic(24)

    # The words sent during the abandoned attempt never reach the host
    errors = [error for error in bench.take_errors() if not re.search(r": 0 of \d+ words read$", error)]
    checks.check("retried wake", status["state"] == ACTIVE and status["wake_retry"] and not status["wake_failed"]
                 and clocks is not None and not errors, f"{clocks} word clocks, status {status}, {errors[:2]}")

    # Lose the strobe for good
    await bench.idle()
    dut.strobe_present.value = 0
    status, clocks = await bench.wake()
    status = await bench.wait_state((HALT,), 400)
    checks.check("failed wake", status["state"] == HALT and status["wake_failed"] and clocks is None,
                 f"status {status}")
    checks.finish()
