"""Train the RTL on the bit-level model and write the codes it found"""

import argparse
import json
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from model import bitlevel

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
CODE_KEYS = ("trim", "trim_flags", "hys", "deskew", "strobe_delay", "gate_open_ui", "divider_release_ui",
             "training_us", "wake_clocks", "wake_clocks_hot", "sampling_shift_ui")


class TrainingError(RuntimeError):
    """The RTL could not be trained or woken on the model."""


class LinkFailed(TrainingError):
    """The simulation ran, but the logic did not train or wake on these parameters."""


# Checks of the training entry that fail on the link, not on the bench; exit code for them
LINK_OUTCOMES = ("training did not complete", "words lost after training", "idle not reached", "wake failed")
LINK_FAILED = 3


def log(message):
    print(f"[train] {message}", flush=True)


def train(params_path, out_path, hot_path=None, work=None):
    """Run the training entry; return the codes."""
    from cocotb_tools.runner import get_runner

    bitlevel.load_params(params_path)
    if hot_path:
        bitlevel.load_params(hot_path)
    out_path = Path(out_path).resolve()
    work = Path(work or out_path.parent / "train_rtl").resolve()
    work.mkdir(parents=True, exist_ok=True)
    if out_path.exists():
        out_path.unlink()

    # Build the testbench
    start = time.time()
    log(f"building the RTL testbench in {work}")
    runner = get_runner("icarus")
    runner.build(sources=[*sorted((ROOT / "rtl").glob("*.sv")), BENCH / "tb_top.sv"], hdl_toplevel="tb_top",
                 build_dir=work / "sim", build_args=["-g2012"], always=True, timescale=("1ps", "1ps"))

    # Train, idle and wake
    log(f"training on {params_path}" + (f", waking hot on {hot_path}" if hot_path else ""))
    env = {"GURD_PARAMS": str(Path(params_path).resolve()), "GURD_CODES_OUT": str(out_path)}
    # The runner hands this process's path to the simulator's Python
    for folder in (ROOT / "benches", ROOT, BENCH):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    if hot_path:
        env["GURD_HOT"] = str(Path(hot_path).resolve())
    xml = runner.test(test_module="training_entry", hdl_toplevel="tb_top", build_dir=work / "sim",
                      test_dir=work, extra_env=env, seed=1, results_xml=str(work / "results.xml"),
                      log_file=work / "train.log")
    log(f"simulation took {time.time() - start:.1f} s, log in {work / 'train.log'}")

    # Check the outcome
    if not Path(xml).exists():
        raise TrainingError("the simulation left no results")
    for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
        problem = testcase.find("failure")
        if problem is None:
            problem = testcase.find("error")
        if problem is not None:
            message = problem.get("message") or "the training entry failed"
            if any(outcome in message for outcome in LINK_OUTCOMES):
                raise LinkFailed(message)
            raise TrainingError(message)
    if not out_path.exists():
        raise TrainingError("the training entry wrote no codes")
    codes = json.loads(out_path.read_text())
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise TrainingError(f"the codes lack {', '.join(missing)}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="codes file to write")
    parser.add_argument("--hot", help="parameters at 105 C for a wake with the codes trained here")
    parser.add_argument("--work", help="simulation folder, beside the codes file if not given")
    args = parser.parse_args(argv)
    try:
        codes = train(args.params, args.out, args.hot, args.work)
    except LinkFailed as error:
        log(f"the logic did not train or wake: {error}")
        return LINK_FAILED
    except (bitlevel.ParamsError, TrainingError, OSError) as error:
        log(f"failed: {error}")
        return 1
    for key in CODE_KEYS:
        log(f"{key} = {codes[key]}")
    flagged = [k for k, flag in enumerate(codes["trim_flags"]) if flag]
    if flagged:
        log(f"receivers {flagged} kept their end codes: their trip was not found in range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
