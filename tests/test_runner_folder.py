"""Runs of the model bench stay in the bench's own folder."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402

DIVIDER = """* Gurd runner test deck
V1 in 0 pulse(0 1 0.1n 10p 10p 0.4n 1n)
R1 in mid 1k
R2 mid 0 1k
"""

TRANSIENT = DIVIDER + bench.benchlib.transient(1e-9, "5p", ["v(mid)"], "divider.txt", "divider")

SWEEP = DIVIDER + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc V1 0 1 0.5
wrdata sweep.txt v(mid)
echo "sweep analysis complete"
.endc
.end
"""

# Files opened by this process while a run is recorded. The hook cannot be removed, so it
# records only inside run_both.
OPENED = []
RECORDING = [False]


def record(event, args):
    if RECORDING[0] and event == "open" and isinstance(args[0], (str, bytes, os.PathLike)):
        OPENED.append(Path(os.fsdecode(args[0])).absolute())


sys.addaudithook(record)


# CI runs the tests beside the sign-off, whose benches write into build/signoff, and the two
# logs of .ci/run grow meanwhile
BUSY = {ROOT / "build" / "tests.log", ROOT / "build" / "signoff.log"}


def snapshot():
    """Size and time of every file in the repository except .git and what CI writes beside the tests."""
    files = {}
    for folder, subfolders, names in os.walk(ROOT):
        here = Path(folder)
        subfolders[:] = [name for name in subfolders if here / name not in (ROOT / ".git", ROOT / "build" / "signoff")]
        for name in names:
            if here / name in BUSY:
                continue
            state = (here / name).lstat()
            files[str((here / name).relative_to(ROOT))] = (state.st_size, state.st_mtime_ns)
    return files


def run_both(workdir):
    """A transient and a control run through one Runner, side by side."""
    runner = bench.Runner(workdir, workers=2)
    OPENED.clear()
    RECORDING[0] = True
    try:
        transient = runner.transient("divider", TRANSIENT, 1e-9, "divider.txt")
        sweep = runner.control("sweep", SWEEP, ["sweep.txt"])
        table = transient.result()
        _, (swept,) = sweep.result()
    finally:
        RECORDING[0] = False
        runner.pool.shutdown()
    return runner, table, swept


def test_runner_writes_only_in_its_folder(tmp_path):
    print("runs a transient and a control deck, then compares the repository before and after")
    before = snapshot()
    runner, table, swept = run_both(tmp_path)
    after = snapshot()
    changed = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    print(f"written in the run folder: {sorted(path.name for path in tmp_path.iterdir())}")
    assert changed == []
    assert {"divider.sp", "divider.log", "divider.txt", "sweep.sp", "sweep.log", "sweep.txt"} <= \
        {path.name for path in tmp_path.iterdir()}
    assert abs(table["v(mid)"].max() - 0.5) < 1e-3
    assert list(swept["v(mid)"]) == pytest.approx([0.0, 0.25, 0.5], abs=1e-6)
    assert runner.spent() > 0


def test_runner_opens_nothing_in_the_repository(tmp_path):
    print("records every file the runner opens; none may lie in the repository, build/ and its stores included")
    run_both(tmp_path)
    inside = [path for path in OPENED if path.is_relative_to(ROOT)]
    print(f"{len(OPENED)} files opened, {len(inside)} in the repository")
    assert tmp_path / "divider.log" in OPENED and tmp_path / "sweep.txt" in OPENED
    assert inside == []
