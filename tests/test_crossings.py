"""Tests of the crossings' configuration and threshold verdict."""

import pytest

from meridian_cal import crossings
from meridian_cal.measure import MeasureError


def test_configuration_includes_the_project_and_every_crossing():
    text = crossings.configuration()
    assert 'include = "signoff/meridian_cal.toml"' in text
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)
    assert 'name = "fast_passives_high"\nprocess = "ff"\nvdd = 1.98\ntemp = 85\nres = "high"' in text


def test_threshold_verdict_takes_the_worst_value_in_either_order():
    assert crossings.threshold_verdict({"t_threshold_ps": [20.0, -130.0]}).endswith("OUTSIDE 112 ps")
    assert crossings.threshold_verdict({"t_threshold_ps": [-130.0, 20.0]}).startswith("t_threshold_ps -130.0")
    assert "within" in crossings.threshold_verdict({"t_threshold_ps": [111.0, -3.0]})


def test_threshold_verdict_fails_without_a_threshold():
    with pytest.raises(MeasureError):
        crossings.threshold_verdict({"va_decision_v": [0.9]})


def test_runs_at_several_settings_are_all_described():
    runs = {"ss_cold": {"offset_mv": [0.01]}, "ss_cold swing=0.22": {"decision_ns": [12.3]}}
    text, rows, error = crossings.describe_runs(runs, "comp_offset", "row comp_decision, met\n")
    assert text == "offset_mv = 0.01; [swing=0.22] decision_ns = 12.3"
    assert rows == ["row comp_decision, met"] and error == ""


def test_no_runs_fail():
    with pytest.raises(MeasureError):
        crossings.describe_runs({}, "comp_offset", "Not a sign-off.\n")
