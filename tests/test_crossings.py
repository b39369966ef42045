"""Tests of the crossings' configuration and record."""

import pytest

from meridian_cal import crossings
from meridian_cal.measure import MeasureError


def test_configuration_includes_the_project_and_every_crossing():
    text = crossings.configuration()
    assert 'include = "signoff/meridian_cal.toml"' in text
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)
    assert 'name = "fast_passives_high"\nprocess = "ff"\nvdd = 1.98\ntemp = 85\nres = "high"' in text


COMP_OFFSET = """\
Not a sign-off. Schematic of comp; runs in build/crossings/slow_cold_comp_offset/spec
comp_offset slow_cold: offset_mv=-0.024414, decision_ns=9.2544
comp_offset slow_cold swing=0.22: offset_mv=-0.03418, decision_ns=12.29
row comp_memory, met: 0 mV (at most 0.1) at slow_cold
row comp_decision, missed: 21.5 ns (at most 20) at slow_cold swing=0.22
"""


def test_outcome_keeps_figures_and_verdicts_as_printed():
    lines, error = crossings.outcome("comp_offset", COMP_OFFSET, "", 0)
    assert lines == COMP_OFFSET.splitlines()[1:]
    assert error == ""


def test_outcome_fails_on_the_exit_status_alone():
    lines, error = crossings.outcome("comp_offset", COMP_OFFSET, "", 1)
    assert lines[-1] == "row comp_decision, missed: 21.5 ns (at most 20) at slow_cold swing=0.22"
    assert error == "signoff sim exited with status 1"


def test_outcome_judges_no_figure_itself():
    text = "threshold_zero sf_hot: t_threshold_ps=-130.5, va_decision_v=0.81\n"
    assert crossings.outcome("threshold_zero", text, "", 0) == (text.splitlines(), "")


def test_outcome_fails_without_figures_or_with_garbled_ones():
    lines, error = crossings.outcome("comp_offset", "Not a sign-off.\n", "ngspice crashed\n", 1)
    assert lines == []
    assert error.startswith("no figures were printed: ") and "ngspice crashed" in error
    assert error.endswith("signoff sim exited with status 1")
    garbled = COMP_OFFSET.replace("decision_ns=9.2544", "decision_ns=9.25.44")
    assert "unreadable" in crossings.outcome("comp_offset", garbled, "", 0)[1]
    assert crossings.outcome("band", COMP_OFFSET, "", 0)[1].startswith("no figures")
