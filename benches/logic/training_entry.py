"""Training entry: train, idle and wake the RTL on one corner's model"""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

import harness
from harness import ACTIVE, Bench, log
from model import bitlevel


async def first_rise(signal, times, key):
    await RisingEdge(signal)
    times[key] = get_sim_time(unit="ps")


async def wake_and_time(bench):
    """Wake once; return the status, word clocks and the gate and divider times in UI."""
    dut = bench.dut
    times = {}
    for signal, key in ((dut.stb, "strobe"), (dut.gate_en, "gate"), (dut.div_rstb, "divider")):
        cocotb.start_soon(first_rise(signal, times, key))
    status, clocks = await bench.wake()
    ui = bench.params["ui_ps"]
    gate = divider = None
    if {"strobe", "gate", "divider"} <= times.keys():
        gate = (times["gate"] - times["strobe"]) / ui
        divider = (times["divider"] - times["gate"]) / ui
    return status, clocks, gate, divider


def wrapped(shift, ui):
    return (shift + ui / 2) % ui - ui / 2


@cocotb.test()
async def train_and_wake(dut):
    params = bitlevel.load_params(os.environ["GURD_PARAMS"])
    hot_path = os.environ.get("GURD_HOT")
    bench = Bench(dut, params, seed=1)
    await bench.start()

    # Train with this corner's hysteresis code, settle time and trim polarity
    settle = max(1, -int(-params["settle_ns"] // 2))
    log(f"training on {os.environ['GURD_PARAMS']}")
    status, elapsed = await bench.train(program=[(harness.HYS, params["hys_code"]), (harness.SETTLE, settle)])
    registers = await bench.registers()
    log(f"training ended in {elapsed:.2f} us with status {status}")
    assert status["state"] == ACTIVE and status["trained"], f"training did not complete: {status}"
    await bench.traffic(32)
    errors = bench.take_errors()
    assert not errors, f"words lost after training: {errors[:3]}"

    # Idle, then one wake
    log("idle")
    status = await bench.idle()
    assert status["state"] == harness.IDLE, f"idle not reached: {status}"
    log("wake")
    status, clocks, gate, divider = await wake_and_time(bench)
    await bench.traffic(32)
    errors = bench.take_errors()
    assert status["state"] == ACTIVE and clocks is not None and not errors, \
        f"wake failed: {status}, {clocks} clocks, {errors[:3]}"
    log(f"wake took {clocks} word clocks, gate open {gate:.1f} UI after the first strobe edge")

    codes = {
        "trim": registers["trim"],
        "trim_flags": [bool(registers["trim_flags"] >> k & 1) for k in range(9)],
        "hys": registers["hys"],
        "deskew": registers["deskew"],
        "strobe_delay": registers["strobe"],
        "gate_open_ui": round(gate, 2),
        "divider_release_ui": round(divider, 2),
        "training_us": round(elapsed, 3),
        "wake_clocks": clocks,
        "wake_clocks_hot": None,
        "sampling_shift_ui": None,
    }

    # Wake hot with the codes trained cold
    if hot_path:
        hot = bitlevel.load_params(hot_path)
        ui = params["ui_ps"]
        shifts = [wrapped(bitlevel.sampling_offset_ps(hot, registers["deskew"][lane], registers["strobe"])
                          - bitlevel.sampling_offset_ps(params, registers["deskew"][lane], registers["strobe"]), ui)
                  for lane in range(8)]
        worst = max(shifts, key=abs)
        log("idle, then wake on the hot parameters")
        status = await bench.idle()
        assert status["state"] == harness.IDLE, f"idle not reached: {status}"
        bench.params = hot
        bench.apply_strobe()
        bench.apply_lanes()
        status, clocks, _, _ = await wake_and_time(bench)
        await bench.traffic(32)
        errors = bench.take_errors()
        assert status["state"] == ACTIVE and clocks is not None and not errors, \
            f"hot wake failed: {status}, {clocks} clocks, {errors[:3]}"
        log(f"hot wake took {clocks} word clocks, sampling point moved {worst / ui:+.3f} UI")
        codes["wake_clocks_hot"] = clocks
        codes["sampling_shift_ui"] = round(worst / ui, 4)

    # Write one field a line
    lines = [f' "{key}": {json.dumps(value)}' for key, value in codes.items()]
    with open(os.environ["GURD_CODES_OUT"], "w") as out:
        out.write("{\n" + ",\n".join(lines) + "\n}\n")
