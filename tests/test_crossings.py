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
