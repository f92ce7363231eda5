"""Junction areas and perimeters on every device of every cell"""

import re
from pathlib import Path

import pytest

CELLS = sorted((Path(__file__).resolve().parent.parent / "cells").glob("*.sp"))
FIN_PITCH = 27e-9
DIFFUSION = 40e-9
SUFFIX = {"f": 1e-15, "n": 1e-9, "u": 1e-6}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fnu]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def junction_errors(text):
    """Devices whose drain and source areas and perimeters break the fin rule."""
    errors = []
    for line in text.splitlines():
        if not line.startswith("N"):
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
        if "nfin" not in fields:
            errors.append(f"no nfin: {line}")
            continue
        fins = int(fields["nfin"])
        area = fins * FIN_PITCH * DIFFUSION
        perimeter = 2 * (fins * FIN_PITCH + DIFFUSION)
        for key, want in (("asej", area), ("adej", area), ("psej", perimeter), ("pdej", perimeter)):
            if key not in fields:
                errors.append(f"no {key}: {line}")
            elif abs(number(fields[key]) - want) > 1e-3 * want:
                errors.append(f"{key}={fields[key]} against {want:.4g}: {line}")
    return errors


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_every_device_has_junctions(cell):
    text = cell.read_text()
    assert re.search(r"^N", text, re.M), f"{cell.name} has no device"
    assert junction_errors(text) == []


def test_rule_known_answer():
    good = "Na d g s b nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=2 $ pair\n"
    assert junction_errors(good) == []


@pytest.mark.parametrize("bad", [
    "Na d g s b nmos_lvt l=20n nfin=4 asej=4.32f psej=296n pdej=296n\n",
    "Na d g s b nmos_lvt l=20n nfin=4 asej=8.64f adej=8.64f psej=296n pdej=296n\n",
    "Na d g s b nmos_lvt l=20n nfin=4 asej=2.16f adej=2.16f psej=296n pdej=296n\n",
    "Na d g s b nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=188n pdej=296n\n",
    "Na d g s b nmos_lvt l=20n asej=4.32f adej=4.32f psej=296n pdej=296n\n",
])
def test_rule_catches_a_wrong_device(bad):
    assert junction_errors(bad)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        junction_errors("Na d g s b nmos_lvt l=20n nfin=4 asej=4.3x2f adej=4.32f psej=296n pdej=296n\n")
