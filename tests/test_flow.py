"""Tests of the parsing of the flow's reports."""

import pytest

from meridian_cal import flow
from meridian_cal.measure import MeasureError

SIGNOFF_LOG = """\
parasitics from /build/flow/results/sky130hd/meridian_logic/base/6_final.spef
Found 4 unannotated drivers.
Found 0 partially unannotated drivers.
cells 169
slack slow setup
Group                                    Slack
----------------------------------------------
path delay                              3.0105
pclk                                    0.8410
ref_clk                                18.2197

slack slow hold
Group                                    Slack
----------------------------------------------
pclk                                    0.9127
ref_clk                                 0.6770

slack fast setup
Group                                    Slack
----------------------------------------------
path delay                              3.6974
pclk                                    2.2303
ref_clk                                19.5202

slack fast hold
Group                                    Slack
----------------------------------------------
pclk                                    0.2063
ref_clk                                 0.1350

Startpoint: in[0] (input port)
Endpoint: divider.count[0]$_DFF_PP1_
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 64.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def table(corner, check, rows):
    lines = [f"slack {corner} {check}", "Group    Slack", "-" * 20]
    lines += [f"{group}    {value}" for group, value in rows]
    return "\n".join(lines) + "\n\n"


def test_slacks_of_a_known_log():
    slacks = flow.corner_slacks(SIGNOFF_LOG)
    assert slacks[("slow", "setup")] == {"path delay": 3.0105, "pclk": 0.8410, "ref_clk": 18.2197}
    assert slacks[("fast", "hold")] == {"pclk": 0.2063, "ref_clk": 0.1350}
    assert flow.worst_slack(slacks, "setup") == pytest.approx(0.8410)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1350)
    assert flow.worst_slack(slacks, "hold", ["slow"]) == pytest.approx(0.6770)


def test_worst_slack_takes_the_worse_corner_in_either_order():
    slow_worse = table("slow", "setup", [("pclk", "-0.2500")]) + table("fast", "setup", [("pclk", "0.7500")])
    fast_worse = table("slow", "setup", [("pclk", "0.7500")]) + table("fast", "setup", [("pclk", "-0.2500")])
    for text in (slow_worse, fast_worse):
        assert flow.worst_slack(flow.corner_slacks(text), "setup") == pytest.approx(-0.25)


def test_missing_corner_raises():
    slacks = flow.corner_slacks(table("slow", "hold", [("pclk", "0.3000")]))
    with pytest.raises(MeasureError, match="fast"):
        flow.worst_slack(slacks, "hold")


def test_garbled_slack_raises():
    for value in ("0.8x", "INF", "nan"):
        with pytest.raises(MeasureError):
            flow.corner_slacks(table("slow", "setup", [("pclk", value)]))


def test_empty_table_raises():
    with pytest.raises(MeasureError, match="no setup paths"):
        flow.corner_slacks("slack slow setup\nNo paths found.\n")
    with pytest.raises(MeasureError, match="empty"):
        flow.corner_slacks("slack slow setup\nGroup    Slack\n-----\n\n")


def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG) == 3
    with pytest.raises(MeasureError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_annotation_and_cell_count():
    assert flow.unannotated_nets(SIGNOFF_LOG) == 0
    assert flow.cell_count(SIGNOFF_LOG) == 169
    with pytest.raises(MeasureError):
        flow.unannotated_nets("Found 4 unannotated drivers.\n")
    with pytest.raises(MeasureError):
        flow.cell_count("slack slow setup\n")
