"""Noise twins of the poly resistors."""

from pathlib import Path

import numpy as np
import pytest

from olepad import twins
from olepad.enc import BOLTZMANN
from olepad.twins import TwinError

CASES = Path(__file__).parent / "cases"


def netlist():
    return (CASES / "twins_netlist.spice").read_text()


def test_finds_every_poly_resistor():
    print("finding the kit poly resistors of a netlist")
    found = twins.poly_instances(netlist())
    assert [(cell, name) for cell, name, *_ in found] == [("filter", "XRIB"), ("filter", "XRH"), (None, "X21")]
    assert found[0][2:5] == ("ibf", "ib", "sky130_fd_pr__res_xhigh_po_0p35")
    assert found[0][5] == "l=300 mult=1 m=1"
    assert len(twins.specs(found)) == 3


def test_twins_follow_their_resistors():
    print("placing a twin after each silent resistor")
    pairs = twins.specs(twins.poly_instances(netlist()))
    values = {pairs[0]: 1.9e6, pairs[1]: None, pairs[2]: 1.0e6}
    text, added = twins.twinned_netlist(netlist(), values)
    assert added == 2
    lines = text.splitlines()
    first = lines.index("+ m=1")
    assert lines[first + 1:first + 4] == ["rtwin_xrib twin_xrib 0 1.9e+06", "vtwin_xrib twin_xrib 0 0",
                                          "ftwin_xrib ibf ib vtwin_xrib 1"]
    assert lines.index("ftwin_xrib ibf ib vtwin_xrib 1") < lines.index(".ends")
    assert "ftwin_x21 n1 n2 vtwin_x21 1" in lines
    assert not any("twin_xrh" in line for line in lines)


def test_missing_value_fails():
    print("checking that a resistor without a value fails")
    with pytest.raises(KeyError):
        twins.twinned_netlist(netlist(), {})


def test_coefficients_from_the_model_files():
    print("reading the body's temperature coefficients")
    texts = twins.model_files(CASES / "twins_header.spice")
    tc = twins.coefficients(texts, "sky130_fd_pr__res_xhigh_po_0p35")
    assert tc == {"tc1": "-1.47e-3-5e-7*sw_rs", "tc2": "2.7e-6", "tnom": 25.0}
    assert twins.coefficients(texts, "sky130_fd_pr__res_high_po_0p69") is None
    with pytest.raises(TwinError):
        twins.coefficients(texts, "sky130_fd_pr__res_xhigh_po_1p41")
    with pytest.raises(TwinError):
        twins.coefficients(texts, "sky130_fd_pr__res_xhigh_po_5p73")


def test_kit_value_applies_both_coefficients():
    print("applying tc1 and tc2 by hand")
    tc = {"tc1": -2.47e-3, "tc2": 2.7e-6, "tnom": 25.0}
    assert twins.kit_value(2.0e6, tc, 85) == pytest.approx(2.0e6 * (1 - 2.47e-3 * 60 + 2.7e-6 * 3600))
    assert twins.kit_value(2.0e6, tc, 25) == pytest.approx(2.0e6)
    assert twins.kit_value(2.0e6, None, 85) == 2.0e6


def test_current_ratio_of_a_thermal_resistor():
    print("checking 4kT/R from a resistor's voltage density")
    resistance, temperature = 2.0e6, 85.0
    density = np.full(11, np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance))
    assert twins.current_ratio(density, resistance, resistance, temperature) == pytest.approx(1.0)
    assert twins.current_ratio(density * np.sqrt(2), resistance, resistance, temperature) == pytest.approx(2.0)
    assert twins.current_ratio(density, resistance, 0.5 * resistance, temperature) == pytest.approx(0.5)


def test_garbled_density_fails():
    print("checking that an empty or garbled density fails")
    with pytest.raises(TwinError):
        twins.current_ratio([], 1e6, 1e6, 27)
    with pytest.raises(TwinError):
        twins.current_ratio([1e-7, np.nan], 1e6, 1e6, 27)
    with pytest.raises(TwinError):
        twins.current_ratio([1e-7, 1e-7], 0, 1e6, 27)


def test_worst_ratio_in_both_orders():
    print("picking the ratio farthest from 1")
    assert twins.worst_ratio([0.95, 1.2]) == 1.2
    assert twins.worst_ratio([1.2, 0.95]) == 1.2
    assert twins.worst_ratio([0.8, 1.1]) == 0.8
    assert twins.worst_ratio([1.1, 0.8]) == 0.8
    with pytest.raises(TwinError):
        twins.worst_ratio([])
