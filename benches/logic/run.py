#!/usr/bin/env python3
"""Logic bench: the RTL under cocotb on Icarus around the bit-level model"""

import argparse
import json
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def log(message):
    print(f"[logic] {message}", flush=True)


def build_and_run(work, cases, params, extra_env=None, test_module="cases"):
    """Run the cocotb cases; return the results XML path."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[*RTL, HERE / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=work / "sim",
                 build_args=["-g2012"], always=True, timescale=("1ps", "1ps"))
    env = {"GURD_PARAMS": str(params), "GURD_LOGIC_RESULTS": str(work / "results")}

    # The runner hands this process's path to the simulator's Python
    for folder in (ROOT / "benches", ROOT, HERE):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    env.update(extra_env or {})
    (work / "results").mkdir(parents=True, exist_ok=True)
    return runner.test(test_module=test_module, hdl_toplevel="tb_top", build_dir=work / "sim",
                       test_dir=work, testcase=cases or None, extra_env=env, seed=1,
                       results_xml=str(work / "results.xml"), log_file=work / "sim.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names, every case if none")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model/params_nominal.json"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    args = parser.parse_args()
    work = Path(args.work).resolve()
    if (work / "results").exists():
        shutil.rmtree(work / "results")
    work.mkdir(parents=True, exist_ok=True)

    # Check the parameters before building anything
    sys.path.insert(0, str(ROOT))
    from model import bitlevel
    try:
        bitlevel.load_params(args.params)
    except bitlevel.ParamsError as error:
        log(f"the bench could not run: {error}")
        return 2

    # Run every case in one simulation
    start = time.time()
    log(f"running {'every case' if not args.cases else ', '.join(args.cases)} on {args.params}")
    try:
        xml = build_and_run(work, args.cases, Path(args.params).resolve())
    except Exception as error:
        log(f"the bench could not run: {error}")
        return 2
    log(f"simulation took {time.time() - start:.0f} s")

    # Count failed checks, a crashed case counting as one
    if not Path(xml).exists():
        log(f"no results file at {xml}")
        return 2
    cases = 0
    failures = 0
    for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
        name = testcase.get("name")
        cases += 1
        record = work / "results" / f"{name}.json"
        crashed = testcase.find("failure") is not None or testcase.find("error") is not None
        if record.exists():
            result = json.loads(record.read_text())
            missed = len(result["failed"])
            log(f"case {name}: {result['checks']} checks, {missed} failed")
            for line in result["failed"]:
                log(f"  failed: {line}")
            if crashed and missed == 0:
                missed = 1
                log(f"  failed: the case ended with an error after its checks")
        else:
            missed = 1
            log(f"case {name}: ended without a result (crash or time-out)")
        failures += missed
    if cases == 0:
        log("no case ran")
        return 2
    print(f"run_s = {time.time() - start:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
