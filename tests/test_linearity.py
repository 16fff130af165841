"""Tests of the linearity extractor and the model's output reader."""

from pathlib import Path

import numpy as np
import pytest

from olepad import linearity, model
from olepad.linearity import LinearityError, histogram, read_codes

CASES = Path(__file__).parent / "cases"
STEPS = 16


def ideal_ramp(widths=None, steps=STEPS, bits=8):
    """Inputs and codes of a ramp with the given code widths in steps (default all equal)."""
    top = 2 ** bits - 1
    widths = dict(widths or {})
    codes = [0] * (2 * steps)
    for code in range(1, top):
        codes += [code] * widths.get(code, steps)
    codes += [top] * (2 * steps)
    inputs = 0.1 + 1e-4 * np.arange(len(codes))
    return inputs, np.array(codes)


def test_ideal_ramp_is_linear():
    print("ideal ramp of 16 steps a code")
    result = histogram(*ideal_ramp())
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["missing"] == []
    assert result["steps_per_code"] == STEPS


def test_known_missing_code():
    print("code 100 missing, its steps given to code 101")
    result = histogram(*ideal_ramp({100: 0, 101: 2 * STEPS}))
    assert result["missing"] == [100]
    assert result["dnl"][100 - 1] == pytest.approx(-1)
    assert result["dnl"][101 - 1] == pytest.approx(1)
    assert result["dnl_lsb"] == pytest.approx(1)
    # the transition into code 101 lies one LSB early
    assert result["inl"][101 - 1] == pytest.approx(-1)
    assert result["inl_lsb"] == pytest.approx(1)


def test_known_dnl_and_inl_sign():
    print("code 50 one and a half LSB wide, code 51 half an LSB")
    result = histogram(*ideal_ramp({50: 24, 51: 8}))
    assert result["dnl"][50 - 1] == pytest.approx(0.5)
    assert result["dnl"][51 - 1] == pytest.approx(-0.5)
    assert result["inl"][51 - 1] == pytest.approx(0.5)
    assert result["inl"][52 - 1] == pytest.approx(0)
    assert result["missing"] == []


@pytest.mark.parametrize("first, second", [(28, 12), (12, 28)])
def test_worst_dnl_in_both_orders(first, second):
    print(f"code 60 {first} steps wide and code 200 {second}, the rest made up at code 201")
    widths = {60: first, 200: second, 201: STEPS + (2 * STEPS - first - second)}
    result = histogram(*ideal_ramp(widths))
    assert result["dnl_lsb"] == pytest.approx(0.75)
    assert result["missing"] == []


@pytest.mark.parametrize("code", [30, 220])
def test_worst_inl_in_both_orders(code):
    print(f"transitions of code {code} shifted, then the other way at code {250 - code}")
    other = 250 - code
    widths = {code: STEPS + 8, code + 1: STEPS - 8, other: STEPS - 4, other + 1: STEPS + 4}
    result = histogram(*ideal_ramp(widths))
    assert result["inl_lsb"] == pytest.approx(0.5)


def test_ramp_short_of_the_range_fails():
    print("ramp that stops at code 200")
    inputs, codes = ideal_ramp()
    keep = codes <= 200
    with pytest.raises(LinearityError):
        histogram(inputs[keep], codes[keep])


def test_garbled_ramps_fail():
    print("falling inputs, uneven steps, codes out of range, mismatched lengths")
    inputs, codes = ideal_ramp()
    with pytest.raises(LinearityError):
        histogram(inputs[::-1], codes)
    uneven = inputs.copy()
    uneven[100] += 0.5e-4
    with pytest.raises(LinearityError):
        histogram(uneven, codes)
    wrong = codes.copy()
    wrong[-1] = 256
    with pytest.raises(LinearityError):
        histogram(inputs, wrong)
    with pytest.raises(LinearityError):
        histogram(inputs[:-1], codes)


def test_model_output_is_read_and_checked():
    print("model output: a truncated run reads short, a garbled line fails")
    lines = (CASES / "linearity_truncated.txt").read_text().splitlines()
    assert list(read_codes(lines)) == [0, 0, 1, 1]
    with pytest.raises(LinearityError):
        histogram(np.arange(4.0), read_codes(lines))
    with pytest.raises(LinearityError):
        read_codes((CASES / "linearity_garbled.txt").read_text().splitlines())
    with pytest.raises(LinearityError):
        read_codes(["code 0 0", "code 2 1"])


def test_ramp_covers_the_range():
    print("ramp of 16 steps a code from two codes under vped")
    start, step, count = linearity.ramp(0.41)
    assert step == pytest.approx(2e-3 / STEPS)
    assert start == pytest.approx(0.41 - 4e-3 + step / 2)
    assert start + step * (count - 1) > 0.41 + 0.512


def test_model_events_are_parsed():
    print("model events, and a garbled one")
    found = model.events(["release 700.500", "arm 4700.500", "valid 11300.500 19", "end 12000.000"])
    assert found["release"] == [pytest.approx(700.5e-9)]
    assert found["valid"] == [(pytest.approx(11300.5e-9), 19)]
    with pytest.raises(model.ModelError):
        model.events(["valid 11300.500"])
    with pytest.raises(model.ModelError):
        model.events(["sample 1.0"])
    assert model.plusargs({"count": 3, "vped_v": 0.41}) == ["+count=3", "+vped_v=0.41"]
