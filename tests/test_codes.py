"""Code pins of the delay lines and trim DACs"""

import pytest

import codes

WEIGHTS = [32, 16, 8, 4, 2, 1]


@pytest.mark.parametrize("code", range(128))
def test_deskew_pins(code):
    levels = codes.deskew_pins(code)
    assert len(levels) == 22
    thermometer, binary = levels[:7], levels[7:11]
    assert thermometer == [int((code >> 4) >= k) for k in range(7, 0, -1)]
    assert binary == [(code >> k) & 1 for k in range(3, -1, -1)]
    assert levels[11:] == [1 - level for level in levels[:11]]


def test_deskew_pins_known():
    # Code 0x35: level 3 on the thermometer, 5 on the binary bits
    assert codes.deskew_pins(0x35)[:11] == [0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("code", range(128))
def test_trim_pins_units(code):
    levels = codes.trim_pins(code)
    assert len(levels) == 13
    negative, positive, extra = levels[:6], levels[6:12], levels[12]
    units_n = sum(w * level for w, level in zip(WEIGHTS, negative))
    units_p = sum(w * level for w, level in zip(WEIGHTS, positive)) + extra
    # Only one side ever carries current, and the signed units follow the code
    assert units_n == 0 or units_p == 0
    assert units_n - units_p == code - 64


def test_trim_pins_ends():
    assert codes.trim_pins(64) == [0] * 13
    assert codes.trim_pins(0) == [0] * 6 + [1] * 7
    assert codes.trim_pins(127) == [1] * 6 + [0] * 7
    assert codes.trim_pins(65) == [0, 0, 0, 0, 0, 1] + [0] * 7
    assert codes.trim_pins(63) == [0] * 6 + [0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 128, 64.0, "64", None])
def test_codes_refuse(code):
    with pytest.raises(ValueError):
        codes.deskew_pins(code)
    with pytest.raises(ValueError):
        codes.trim_pins(code)
