"""Tests of the split-supply bench's code comparison."""

import pytest

from olepad.channel import Plan
from olepad.split_supply import SplitError, code_shift, plan_for


def test_code_shift_of_known_codes():
    print("codes 30, 31 and 28 against 30")
    assert code_shift({"nominal": 30, "analog_low": 31, "analog_high": 28}) == 2
    assert code_shift({"nominal": 30, "analog_low": 30, "analog_high": 30}) == 0


def test_code_shift_takes_the_worse_case_in_either_order():
    assert code_shift({"nominal": 30, "analog_low": 33, "analog_high": 29}) == 3
    assert code_shift({"nominal": 30, "analog_low": 29, "analog_high": 33}) == 3
    assert code_shift({"nominal": 30, "analog_low": 27, "analog_high": 31}) == 3


@pytest.mark.parametrize("codes", [
    {"nominal": 30, "analog_low": None, "analog_high": 30},
    {"nominal": None, "analog_low": 30, "analog_high": 30},
    {"analog_low": 30, "analog_high": 30},
    {"nominal": 30},
])
def test_code_shift_fails_on_a_missing_conversion(codes):
    with pytest.raises(SplitError):
        code_shift(codes)


def test_plan_holds_one_pedestal_and_one_hit():
    plan = plan_for(20)
    assert isinstance(plan, Plan)
    assert [window["label"] for window in plan.windows] == ["pedestal", "signal"]
    assert len(plan.charge) == 1 and plan.charge[0][1] == 15000
    assert plan.charge[0][0] > plan.windows[0]["stop"]


def deck_text(monkeypatch, tmp_path, **supplies):
    from olepad import channeldeck
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    refs = {"vthr": 0.47, "vped": 0.41, "vrefh": 0.922, "vcm": 0.8}
    return channeldeck.deck(tmp_path, "split", refs, 1e-6, **supplies).splitlines()


def test_deck_sets_each_supply_and_the_bridge_level(monkeypatch, tmp_path):
    print("vdda 1.62 V, vddd 1.98 V")
    lines = deck_text(monkeypatch, tmp_path, vdda=1.62, vddd=1.98)
    assert "vdda vdda 0 1.62" in lines
    assert "vddd vddd 0 1.98" in lines
    assert ".param vddd=1.98" in lines
    assert any(line.startswith("vclk ") and " 1.98 " in line for line in lines)


def test_deck_keeps_the_corner_supplies_by_default(monkeypatch, tmp_path):
    lines = deck_text(monkeypatch, tmp_path)
    assert "vdda vdda 0 1.8" in lines
    assert "vddd vddd 0 1.8" in lines
    assert not any(line.startswith(".param vddd") for line in lines)
