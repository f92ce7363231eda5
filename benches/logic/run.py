#!/usr/bin/env python3
"""Logic bench: the RTL under cocotb on Icarus around the bit-level model"""

import argparse
import ast
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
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


# Seconds each case took on Icarus at the last count, to balance the groups
CASE_SECONDS = {"wakes": 39, "deskew_two_runs": 15, "word_boundaries": 14, "idle_entry": 14, "training": 13,
                "sideband_late": 11, "offset_out_of_range": 10, "wake_timeout": 10, "strobe_missing": 2,
                "reset": 1}
DEFAULT_SECONDS = 10
GROUPS = 3


def case_names(module=HERE / "cases.py"):
    """Names of the cocotb tests in the cases module, in file order."""
    tree = ast.parse(module.read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test":
                names.append(node.name)
    return names


def split_cases(names, groups=GROUPS):
    """Cases in groups of about equal simulation time, longest first."""
    bins = [[] for _ in range(min(groups, len(names)))]
    load = [0.0] * len(bins)
    for name in sorted(names, key=lambda case: -CASE_SECONDS.get(case, DEFAULT_SECONDS)):
        k = load.index(min(load))
        bins[k].append(name)
        load[k] += CASE_SECONDS.get(name, DEFAULT_SECONDS)
    return bins


def run_group(work, cases, params):
    """One simulation of some cases in its own folder; its output goes to its log."""
    work.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--one-simulation", "--params", str(params),
               "--work", str(work), *cases]
    with open(work / "group.log", "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode


def read_results(work, expected):
    """Failed checks of the cases in one folder's results, a crashed or missing case counting as one."""
    xml = work / "results.xml"
    found = {}
    if xml.exists():
        for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
            found[testcase.get("name")] = testcase
    counted = {}
    for name in expected:
        record = work / "results" / f"{name}.json"
        testcase = found.get(name)
        if testcase is None:
            log(f"case {name}: not in the results of {work.name}")
            counted[name] = 1
            continue
        crashed = testcase.find("failure") is not None or testcase.find("error") is not None
        if not record.exists():
            log(f"case {name}: ended without a result (crash or time-out)")
            counted[name] = 1
            continue
        result = json.loads(record.read_text())
        missed = len(result["failed"])
        log(f"case {name}: {result['checks']} checks, {missed} failed")
        for line in result["failed"]:
            log(f"  failed: {line}")
        if crashed and missed == 0:
            missed = 1
            log("  failed: the case ended with an error after its checks")
        counted[name] = missed
    return counted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names, every case if none")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model/params_nominal.json"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    parser.add_argument("--one-simulation", action="store_true", help="run the cases in this process's simulation")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    if (work / "results").exists():
        shutil.rmtree(work / "results")
    work.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()

    # Check the parameters before building anything
    sys.path.insert(0, str(ROOT))
    from model import bitlevel
    try:
        bitlevel.load_params(params)
    except bitlevel.ParamsError as error:
        log(f"the bench could not run: {error}")
        return 2

    # Run one group in this process
    if args.one_simulation:
        try:
            build_and_run(work, args.cases, params)
        except Exception as error:
            log(f"the simulation could not run: {error}")
            return 2
        return 0

    # Run the groups side by side, each in its own simulator
    names = args.cases or case_names()
    if not names:
        log("no case to run")
        return 2
    unknown = sorted(set(names) - set(case_names()))
    if unknown:
        log(f"no such case: {', '.join(unknown)}")
        return 2
    groups = split_cases(names)
    start = time.time()
    log(f"running {len(names)} cases on {params} in {len(groups)} simulations side by side")
    folders = [work / f"group{k}" for k in range(len(groups))]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        codes = list(pool.map(lambda job: run_group(job[0], job[1], params), zip(folders, groups)))
    log(f"simulations took {time.time() - start:.0f} s")
    for folder, code in zip(folders, codes):
        if code != 0:
            log(f"the simulation in {folder.name} exited with {code}, see {folder / 'group.log'}")

    # Count failed checks over every group
    failures = 0
    for folder, cases in zip(folders, groups):
        failures += sum(read_results(folder, cases).values())
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_s = {time.time() - start:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
