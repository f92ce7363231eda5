"""Logic bench grouping and result counting tests."""

import importlib.util
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic/run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def write_results(folder, cases, failed=None, crashed=(), missing=()):
    """A results XML and one JSON record per case, as the cocotb cases write them."""
    failed = failed or {}
    (folder / "results").mkdir(parents=True)
    rows = []
    for name in cases:
        inner = "<failure/>" if name in crashed else ""
        rows.append(f'<testcase name="{name}">{inner}</testcase>')
        if name not in missing:
            record = {"checks": 5, "failed": failed.get(name, [])}
            (folder / "results" / f"{name}.json").write_text(json.dumps(record))
    (folder / "results.xml").write_text(f"<testsuites><testsuite>{''.join(rows)}</testsuite></testsuites>")


def test_every_case_in_exactly_one_group():
    names = run.case_names()
    assert "wakes" in names and "reset" in names
    groups = run.split_cases(names)
    assert len(groups) == run.GROUPS
    flat = [name for group in groups for name in group]
    assert sorted(flat) == sorted(names)


def test_groups_balanced_both_orders():
    for names in (["a", "b", "wakes", "c"], ["c", "wakes", "b", "a"]):
        groups = run.split_cases(names)
        assert ["wakes"] in groups
        assert sorted(len(group) for group in groups) == [1, 1, 2]


def test_fewer_cases_than_groups():
    assert run.split_cases(["reset"]) == [["reset"]]


def test_failed_checks_counted(tmp_path):
    write_results(tmp_path, ["a", "b"], failed={"b": ["x", "y"]})
    assert run.read_results(tmp_path, ["a", "b"]) == {"a": 0, "b": 2}


def test_crash_after_checks_counts_one(tmp_path):
    write_results(tmp_path, ["a", "b"], crashed=["a"])
    assert run.read_results(tmp_path, ["a", "b"]) == {"a": 1, "b": 0}


def test_missing_record_or_case_counts_one(tmp_path):
    write_results(tmp_path, ["a", "b"], missing=["b"])
    assert run.read_results(tmp_path, ["a", "b", "c"]) == {"a": 0, "b": 1, "c": 1}


def test_no_results_file_counts_every_case(tmp_path):
    assert run.read_results(tmp_path, ["a", "b"]) == {"a": 1, "b": 1}
