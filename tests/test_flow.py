"""Tests of the flow script's checks and figures."""

import pytest

from meridian_cal import flow
from meridian_cal.measure import MeasureError

ANNOTATION = """\
parasitics from /build/flow/results/sky130hd/meridian_logic/base/6_final.spef
Found 4 unannotated drivers.
 clkload0/Y
 clkload1/X
 divider.running$_DFF_PP0__1/LO
 sar_core.ready$_DFF_NN0__2/LO
Found 0 partially unannotated drivers.
no net divider.running$_DFF_PP0__1/LO
no net sar_core.ready$_DFF_NN0__2/LO
no net clkload0/Y
no net clkload1/X
"""

CONSTRAINT_CHECK = """\
constraint check
Warning: There are 2 input ports missing set_input_delay.
  in[0]
  in[4]
end of constraint check
"""

SIGNOFF_LOG = ANNOTATION + CONSTRAINT_CHECK + """\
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


def test_cell_count():
    assert flow.cell_count(SIGNOFF_LOG) == 169
    with pytest.raises(MeasureError):
        flow.cell_count("slack slow setup\n")


def test_outputs_without_a_net_are_no_annotation_gap():
    assert flow.annotation(SIGNOFF_LOG) == (
        ["clkload0/Y", "clkload1/X", "divider.running$_DFF_PP0__1/LO",
         "sar_core.ready$_DFF_NN0__2/LO"], [])
    assert flow.annotation_gaps(SIGNOFF_LOG) == []


def test_unannotated_drivers_on_a_net_are_gaps_whatever_the_count():
    one = ANNOTATION.replace("Found 4 unannotated drivers.\n",
                             "Found 5 unannotated drivers.\n _123_/X\n")
    assert flow.annotation_gaps(one) == ["_123_/X"]
    listed = ANNOTATION.replace("no net clkload1/X\n", "")
    assert flow.annotation_gaps(listed) == ["clkload1/X"]
    assert flow.annotation_gaps(ANNOTATION.replace("no net ", "net ")) == [
        "clkload0/Y", "clkload1/X", "divider.running$_DFF_PP0__1/LO",
        "sar_core.ready$_DFF_NN0__2/LO"]


def test_partially_unannotated_drivers_are_gaps():
    text = ANNOTATION.replace("Found 0 partially unannotated drivers.\n",
                              "Found 2 partially unannotated drivers.\n"
                              " _045_/Y\n  sar_core.code[3]$_DFF_PN0_/D\n"
                              " in[2]\n  clkbuf_0_in_2_/A\n  clkload0/A\n")
    assert flow.annotation_gaps(text) == ["_045_/Y", "in[2]"]


def test_garbled_annotation_report_raises():
    cases = {
        "no complete": ANNOTATION.replace("Found 0 partially unannotated drivers.\n", ""),
        "lists 3": ANNOTATION.replace("drivers.\n clkload0/Y\n", "drivers.\n"),
        "counts 2 partial": ANNOTATION.replace("Found 0 partially", "Found 2 partially"),
        "twice": ANNOTATION + "Found 0 unannotated drivers.\n",
    }
    for message, text in cases.items():
        with pytest.raises(MeasureError, match=message):
            flow.annotation_gaps(text)


def test_timing_without_the_routed_spef_raises():
    text = SIGNOFF_LOG.replace(
        "parasitics from /build/flow/results/sky130hd/meridian_logic/base/6_final.spef\n",
        "parasitics estimated from placement\n")
    with pytest.raises(MeasureError, match="routed SPEF"):
        flow.annotation_gaps(text)


def test_asynchronous_inputs_alone_may_lack_an_input_delay():
    assert flow.constraint_gaps(SIGNOFF_LOG) == []
    one = CONSTRAINT_CHECK.replace(
        "There are 2 input ports missing set_input_delay.\n  in[0]\n  in[4]",
        "There is 1 input port missing set_input_delay.\n  in[4]")
    assert flow.constraint_gaps(one) == []
    extra = CONSTRAINT_CHECK.replace(
        "There are 2 input ports missing set_input_delay.\n  in[0]\n",
        "There are 3 input ports missing set_input_delay.\n  in[0]\n  in[1]\n")
    assert flow.constraint_gaps(extra) == ["input ports missing set_input_delay: in[1]"]


def test_unconstrained_endpoints_and_other_warnings_are_gaps():
    text = CONSTRAINT_CHECK.replace("end of", "Warning: There is 1 output port missing "
                                    "set_output_delay.\n  out[2]\nWarning: There is 1 "
                                    "unconstrained endpoint.\n  out[2]\nend of")
    assert flow.constraint_gaps(text) == ["output port missing set_output_delay: out[2]",
                                          "unconstrained endpoint: out[2]"]
    assert flow.constraint_gaps(CONSTRAINT_CHECK.replace("  in[0]\n  in[4]\n", "")
                                .replace("2 input ports missing set_input_delay",
                                         "2 unconstrained endpoints")
                                .replace("end of", "  sar_core.code[6]$_DFF_PN0_/D\n"
                                         "  divider.count[0]$_DFF_PP1_/D\nend of")) == [
        "unconstrained endpoints: sar_core.code[6]$_DFF_PN0_/D",
        "unconstrained endpoints: divider.count[0]$_DFF_PP1_/D"]


def test_garbled_or_missing_constraint_check_raises():
    cases = {
        "no complete": CONSTRAINT_CHECK.replace("end of constraint check\n", ""),
        "counts 3": CONSTRAINT_CHECK.replace("There are 2", "There are 3"),
        "unreadable": CONSTRAINT_CHECK.replace("end of", "[ERROR STA-0001] stopped\nend of"),
    }
    for message, text in cases.items():
        with pytest.raises(MeasureError, match=message):
            flow.constraint_gaps(text)
    with pytest.raises(MeasureError, match="no complete"):
        flow.constraint_gaps(SIGNOFF_LOG.replace(CONSTRAINT_CHECK, ""))


def test_asynchronous_inputs_are_rst_n_and_hold_in_the_sdc():
    sdc = (flow.ROOT / "flow" / "constraint.sdc").read_text()
    assert "set hold      [get_ports {in[0]}]" in sdc
    assert "set rst_n     [get_ports {in[4]}]" in sdc
    assert sorted(flow.ASYNCHRONOUS_INPUTS) == ["in[0]", "in[4]"]


@pytest.fixture
def routed(tmp_path, monkeypatch):
    """A routed build with its SPEF and route log, timed by a given sign-off log."""
    results, logs = tmp_path / "results", tmp_path / "logs"
    results.mkdir()
    logs.mkdir()
    (results / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    variables = {"RESULTS_DIR": str(results), "LOG_DIR": str(logs)}
    build = {"log": SIGNOFF_LOG, "results": results, "logs": logs}
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "check_tools", lambda: None)
    monkeypatch.setattr(flow, "build", lambda: None)
    monkeypatch.setattr(flow, "flow_variables", lambda *names: variables)
    monkeypatch.setattr(flow, "run_signoff", lambda variables, log_file: build["log"])
    return build


def test_main_prints_the_three_figures(routed, capsys):
    assert flow.main() == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 0.8410\n" in out
    assert "hold_slack_ns = 0.1350\n" in out
    assert "route_violations = 3\n" in out


def failed_without_figures(capsys):
    status = flow.main()
    captured = capsys.readouterr()
    assert "_ns =" not in captured.out and "route_violations =" not in captured.out
    return status, captured.err


def test_main_fails_without_the_routed_spef(routed, capsys):
    (routed["results"] / "6_final.spef").unlink()
    status, err = failed_without_figures(capsys)
    assert status == 1 and "estimated after placement" in err


def test_main_fails_on_any_gap(routed, capsys):
    gaps = {
        "routed SPEF": SIGNOFF_LOG.replace("parasitics from", "parasitics at"),
        "clkload0/Y": SIGNOFF_LOG.replace("no net clkload0/Y\n", ""),
        "_045_/Y": SIGNOFF_LOG.replace("Found 0 partially unannotated drivers.\n",
                                         "Found 1 partially unannotated drivers.\n"
                                         " _045_/Y\n  _046_/A\n"),
        "in[1]": SIGNOFF_LOG.replace("2 input ports missing set_input_delay.\n",
                                     "3 input ports missing set_input_delay.\n  in[1]\n"),
        "unconstrained": SIGNOFF_LOG.replace(
            "end of constraint", "Warning: There is 1 unconstrained endpoint.\n  out[2]\n"
            "end of constraint"),
        "check_setup": SIGNOFF_LOG.replace(CONSTRAINT_CHECK, ""),
    }
    for message, text in gaps.items():
        routed["log"] = text
        status, err = failed_without_figures(capsys)
        assert status == 1 and message in err, message


def test_main_fails_without_the_route_log(routed, capsys):
    (routed["logs"] / "5_2_route.log").unlink()
    status, err = failed_without_figures(capsys)
    assert status == 1 and "5_2_route.log" in err


def test_cores_follow_num_cores(monkeypatch):
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("NUM_CORES", "2")
    assert flow.cores() == 2
    monkeypatch.setenv("NUM_CORES", "16")
    assert flow.cores() == 8
    monkeypatch.delenv("NUM_CORES")
    assert flow.cores() == flow.MAX_CORES
    monkeypatch.setenv("NUM_CORES", "two")
    with pytest.raises(MeasureError, match="NUM_CORES"):
        flow.cores()
