"""Tests of the sweeps' record."""

from olepad import sweeps

STARTUP = """running baseline
hold baseline 0.4421 V
startup_runs = 32
false_triggers = 0
"""


def test_figures_are_read_in_order():
    assert sweeps.figures(STARTUP) == {"startup_runs": "32", "false_triggers": "0"}
    assert sweeps.figures("no figures here\nx = \n") == {}


def test_section_tabulates_every_corner_and_names_a_failure():
    failing = "running baseline\nstartup: the closing charge reads 40, against 47 quiet\n"
    lines = sweeps.section("startup_phases", {"tt": (0, STARTUP), "ss_cold": (1, failing)})
    text = "\n".join(lines)
    assert "   * - ``false_triggers``\n     - 0\n     - not printed" in text
    assert "At ss_cold the bench failed: ``startup: the closing charge reads 40, against 47 quiet``" in text
    assert "At tt" not in text
