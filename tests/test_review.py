"""Tests of the review runs' parsing and target choice."""

import pytest

from meridian_cal import review
from meridian_cal.measure import MeasureError


def test_parse_sim_reads_each_run():
    text = ("calibrate tt target_mhz=433.92: target_margin_khz=120.5, t_search_us=6.627, "
            "delta_ns=-1.04\nrow target_typical, met\n"
            "calibrate tt target_mhz=434.79: target_margin_khz=-20, t_search_us=6.6\n")
    runs = review.parse_sim(text, "calibrate")
    assert runs["tt target_mhz=433.92"]["delta_ns"] == [-1.04]
    assert runs["tt target_mhz=434.79"]["target_margin_khz"] == [-20.0]


def test_parse_sim_refuses_a_run_without_figures():
    with pytest.raises(MeasureError):
        review.parse_sim("threshold_zero tt: nothing here\n", "threshold_zero")


def test_rounding_targets_straddle_the_nearest_code():
    table = {10: 434.50, 11: 434.17, 12: 433.84, 13: 433.51, 14: None}
    code, above, below = review.rounding_targets(table)
    assert code == 12
    assert above == pytest.approx(433.84 + 0.033)
    assert below == pytest.approx(433.84 - 0.033)


def test_rounding_targets_need_neighbours():
    with pytest.raises(MeasureError):
        review.rounding_targets({5: 433.9, 7: 433.2})


def test_figures_of_keeps_a_run_whose_row_missed():
    text = ("calibrate ss_cold target_mhz=433.92: target_margin_khz=-669.9, "
            "search_cpu_min=37.7\nrow target_corners, missed on the schematic\n")
    figures = review.figures_of(text, "", "calibrate", "ss_cold")
    assert figures["search_cpu_min"] == [37.7]
    assert figures["target_margin_khz"] == [-669.9]


def test_figures_of_fails_without_the_bench_line():
    with pytest.raises(MeasureError, match="0 runs"):
        review.figures_of("Traceback: ngspice crashed\n", "", "calibrate", "ss_cold")
