"""The store of ngspice runs: keys, read-back, failed runs, concurrent benches."""

import json
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deckcache  # noqa: E402

CELL = """* cell file of bench {bench}
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin={fins}
.ends inv
"""


def folder(tmp_path, name, fins=2, bench="lane", osdi=b"model code"):
    """A bench folder with a cells file, a header that includes it and a .spiceinit."""
    work = tmp_path / name
    work.mkdir()
    (work / "cells.spice").write_text(CELL.format(bench=bench, fins=fins))
    (work / "header.spice").write_text(f"* {name}\n.temp 25\n.include {work / 'cells.spice'}\n")
    (work / "model.osdi").write_bytes(osdi)
    (work / ".spiceinit").write_text(f"osdi {work / 'model.osdi'}\n")
    return work


def deck(work, output, value="1"):
    return (f"* deck written for {output}\n.include {work / 'header.spice'}\nX1 in out vdd 0 inv\n"
            f"V1 in 0 {value}\n.control\nrun\nwrdata {output} v(out)\n.endc\n.end\n")


def make(work, name, output, calls, cpu=12.5, fail=False, wait=0.0):
    """An execute() that writes a log and an output as ngspice would, counting its calls."""
    def execute():
        calls.append(name)
        time.sleep(wait)
        (work / f"{name}.log").write_text(f"log of {name}\n")
        if fail:
            raise RuntimeError("the run failed")
        (work / output).write_text(f"table of {name}\n")
        return cpu
    return execute


def test_same_run_in_two_folders_has_one_key(tmp_path):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    lane, model = folder(tmp_path, "lane"), folder(tmp_path, "model", bench="model")
    assert store.key(deck(lane, "corner_ac.txt"), lane, ["corner_ac.txt"]) == \
        store.key(deck(model, "hot_ac.txt"), model, ["hot_ac.txt"])


@pytest.mark.parametrize("change", ["fins", "value", "osdi", "version", "output count"])
def test_what_the_run_reads_changes_the_key(tmp_path, change):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    first = folder(tmp_path, "first")
    second = folder(tmp_path, "second", fins=3 if change == "fins" else 2,
                    osdi=b"other model code" if change == "osdi" else b"model code")
    other = deckcache.DeckCache(tmp_path / "store", version="ngspice-other") if change == "version" else store
    outputs = ["a.txt", "b.txt"] if change == "output count" else ["a.txt"]
    assert store.key(deck(first, "a.txt"), first, ["a.txt"]) != \
        other.key(deck(second, "a.txt", "2" if change == "value" else "1"), second, outputs)


def test_missing_include_fails(tmp_path):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    work = folder(tmp_path, "lane")
    (work / "cells.spice").unlink()
    with pytest.raises(deckcache.CacheError, match="missing"):
        store.key(deck(work, "a.txt"), work, ["a.txt"])


def test_second_bench_reads_the_first_run(tmp_path):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    lane, model = folder(tmp_path, "lane"), folder(tmp_path, "model")
    calls = []
    got = store.run(deck(lane, "corner_ac.txt"), "corner_ac", lane, ["corner_ac.txt"],
                    make(lane, "corner_ac", "corner_ac.txt", calls))
    assert got == (12.5, None)
    got = store.run(deck(model, "cold_ac.txt"), "cold_ac", model, ["cold_ac.txt"],
                    make(model, "cold_ac", "cold_ac.txt", calls))
    assert got == (0.0, 12.5)
    assert calls == ["corner_ac"]
    assert (model / "cold_ac.txt").read_text() == "table of corner_ac\n"
    assert (model / "cold_ac.log").read_text() == "log of corner_ac\n"
    assert "cold_ac.txt" in (model / "cold_ac.sp").read_text()


def test_other_deck_runs_again(tmp_path):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    lane, model = folder(tmp_path, "lane"), folder(tmp_path, "model", fins=4)
    calls = []
    store.run(deck(lane, "a.txt"), "a", lane, ["a.txt"], make(lane, "a", "a.txt", calls))
    got = store.run(deck(model, "a.txt"), "a", model, ["a.txt"], make(model, "a", "a.txt", calls, cpu=7.0))
    assert got == (7.0, None)
    assert calls == ["a", "a"]


def test_failed_run_is_not_stored(tmp_path):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    lane, model = folder(tmp_path, "lane"), folder(tmp_path, "model")
    calls = []
    with pytest.raises(RuntimeError):
        store.run(deck(lane, "a.txt"), "a", lane, ["a.txt"], make(lane, "a", "a.txt", calls, fail=True))
    got = store.run(deck(model, "a.txt"), "a", model, ["a.txt"], make(model, "a", "a.txt", calls, cpu=3.0))
    assert got == (3.0, None)
    assert calls == ["a", "a"]


@pytest.mark.parametrize("damage", ["meta", "output", "garbled meta"])
def test_damaged_entry_runs_again(tmp_path, damage):
    store = deckcache.DeckCache(tmp_path / "store", version="ngspice-test")
    lane, model = folder(tmp_path, "lane"), folder(tmp_path, "model")
    calls = []
    store.run(deck(lane, "a.txt"), "a", lane, ["a.txt"], make(lane, "a", "a.txt", calls))
    entry = tmp_path / "store" / store.key(deck(lane, "a.txt"), lane, ["a.txt"])
    if damage == "meta":
        (entry / "meta.json").unlink()
    elif damage == "output":
        (entry / "output0").unlink()
    else:
        (entry / "meta.json").write_text(json.dumps({"cpu": "many", "outputs": 1})[:-3])
    got = store.run(deck(model, "a.txt"), "a", model, ["a.txt"], make(model, "a", "a.txt", calls, cpu=2.0))
    assert got == (2.0, None)
    assert calls == ["a", "a"]


def test_benches_at_once_run_the_deck_once(tmp_path):
    stores = [deckcache.DeckCache(tmp_path / "store", version="ngspice-test") for _ in range(3)]
    works = [folder(tmp_path, f"bench{n}") for n in range(3)]
    calls, results = [], [None] * 3

    def bench(n):
        results[n] = stores[n].run(deck(works[n], f"r{n}.txt"), f"r{n}", works[n], [f"r{n}.txt"],
                                   make(works[n], f"r{n}", f"r{n}.txt", calls, wait=0.3))
    threads = [threading.Thread(target=bench, args=(n,)) for n in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(r[1] is None for r in results) == [False, False, True]
    for n in range(3):
        assert (works[n] / f"r{n}.txt").read_text() == f"table of {calls[0]}\n"
