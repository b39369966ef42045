"""Tests of the datasheet plots' readers."""

import numpy as np
import pytest

from meridian_cal import plots
from meridian_cal.measure import MeasureError

VDD = 1.8
NS = 1e-9


def logic(time, edges, high=False):
    """Logic level that toggles at each edge, through a 0.2 ns ramp centred on it."""
    points, levels = [0.0], [VDD * high]
    for edge in edges:
        points += [edge - 0.1 * NS, edge + 0.1 * NS]
        levels += [VDD * high, VDD * (not high)]
        high = not high
    return np.interp(time, points + [time[-1]], levels + [levels[-1]])


def search_data():
    """Two trials after a release at 20 ns: code 64 reads fast (+5 mV), then 96 reads slow (-3 mV).

    The code steps and VA - VB kicks to the other sign when COMP_CLK falls, so a
    reading at the wrong edge gives other values.
    """
    time = np.arange(0, 700 * NS, 0.05 * NS)
    bits = {6: [], 5: [270 * NS, 570 * NS], 4: [570 * NS]}
    data = {"time": time, "v(rst_n)": logic(time, [20 * NS]),
            "v(ref)": logic(time, [10 * NS + 150 * NS * k for k in range(5)], high=True),
            "v(done)": logic(time, [600 * NS]), "v(half)": logic(time, [600 * NS]),
            "v(xdut.hold)": logic(time, [100 * NS, 300 * NS, 400 * NS], high=True),
            "v(xdut.comp_clk)": logic(time, [5 * NS, 8 * NS, 200 * NS, 270 * NS,
                                             500 * NS, 570 * NS])}
    for bit in range(7):
        data[f"v(code{bit})"] = logic(time, bits.get(bit, []), high=bit == 6)
    difference = np.interp(time, np.array([0, 200.5, 201.5, 300, 301, 500.5, 501.5, 700]) * NS,
                           [5e-3, 5e-3, -20e-3, -20e-3, -3e-3, -3e-3, 20e-3, 20e-3])
    data["v(xdut.va)"] = 0.9 + difference / 2
    data["v(xdut.vb)"] = 0.9 - difference / 2
    return data


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_decisions_read_each_trial_at_the_rising_edge():
    found = plots.decisions(search_data())
    assert len(found) == 2
    assert [decision.code for decision in found] == [64, 96]
    assert found[0].time == pytest.approx(180 * NS, abs=0.01 * NS)
    assert found[1].time == pytest.approx(480 * NS, abs=0.01 * NS)
    assert found[0].difference == pytest.approx(5e-3, abs=1e-5)
    assert found[1].difference == pytest.approx(-3e-3, abs=1e-5)


def test_decisions_fail_on_an_undecided_bit():
    data = search_data()
    data["v(code2)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(MeasureError, match="bit 2"):
        plots.decisions(data)


def test_decisions_fail_on_a_missing_column_or_edge():
    data = search_data()
    del data["v(xdut.vb)"]
    with pytest.raises(MeasureError, match="xdut.vb"):
        plots.decisions(data)
    data = search_data()
    data["v(xdut.comp_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="COMP_CLK"):
        plots.decisions(data)


def test_code_trace_follows_the_code_and_skips_transitions():
    times, codes = plots.code_trace(search_data())
    assert list(dict.fromkeys(codes)) == [64, 96, 80]
    first_change = times[np.argmax(codes == 96)]
    assert 250 * NS <= first_change <= 250 * NS + plots.TRACE_STEP_S + 0.1 * NS
    assert times[0] == pytest.approx(0.0)


def test_read_search_round_trip_and_failures(tmp_path):
    write_table(tmp_path / "search.dat", search_data())
    found = plots.decisions(plots.read_search(tmp_path))
    assert [decision.code for decision in found] == [64, 96]
    assert found[0].difference == pytest.approx(5e-3, abs=1e-5)

    data = search_data()
    del data["v(xdut.comp_clk)"]
    write_table(tmp_path / "search.dat", data)
    with pytest.raises(MeasureError, match="comp_clk"):
        plots.read_search(tmp_path)

    (tmp_path / "search.dat").write_text("time v(rst_n)\n0.0 0.0\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        plots.read_search(tmp_path)

    with pytest.raises(MeasureError, match="no such file"):
        plots.read_search(tmp_path / "absent")


def test_search_record_known_answer_and_failures(tmp_path):
    write_table(tmp_path / "search.dat", search_data())
    record = tmp_path / "search.csv"
    plots.record_search(tmp_path, record, "abc1234")
    events = plots.read_record(record)
    # REF falls at 10 and 310 ns, a 300 ns period; release at 20 ns
    assert events["ref_period"][0] == pytest.approx([0.3, -0.01], abs=1e-4)
    assert [code for _, code in events["code"]] == [64, 96, 80]
    assert events["code"][1][0] == pytest.approx(0.25, abs=0.003)
    assert [row[1] for row in events["decision"]] == [64, 96]
    assert events["decision"][0][2] == pytest.approx(5.0, abs=0.01)
    assert events["decision"][1][2] == pytest.approx(-3.0, abs=0.01)
    assert events["done"][0][0] == pytest.approx(0.58, abs=1e-3)
    assert "abc1234" in record.read_text()

    text = record.read_text()
    record.write_text(text.replace("half,", "half,garbled"))
    with pytest.raises(MeasureError, match="unparsed"):
        plots.read_record(record)
    record.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("done")))
    with pytest.raises(MeasureError, match="no done"):
        plots.read_record(record)
    with pytest.raises(MeasureError):
        plots.read_record(tmp_path / "absent.csv")


RECORD = """\
Searches at 433.92 MHz and tt under 50 mV of 3.39 MHz supply ripple, beside a clean search
Generated by 'make review-phases' (meridian_cal/review.py); do not edit.
Netlists, as signoff sim reported them: pd, cp and comp from their extracted layout.

clean: final code 64
45 deg: final code 64, code shift 0, t_search_us = 6.627
135 deg: final code 65, code shift 1, t_search_us = 6.62
225 deg: final code 62, code shift 2, t_search_us = 6.631
315 deg: failed, search at tt gave 0 runs of figures: ngspice timed out
worst phase: 225 deg
"""


def test_parse_phases_reads_a_known_record():
    clean, phases, worst = plots.parse_phases(RECORD)
    assert clean == 64
    assert phases[45] == plots.Phase(64, 0, "")
    assert phases[135] == plots.Phase(65, 1, "")
    assert phases[225] == plots.Phase(62, 2, "")
    assert phases[315].shift is None
    assert phases[315].failure == "search at tt gave 0 runs of figures: ngspice timed out"
    assert worst == 225


def test_parse_phases_without_a_clean_code():
    text = ("clean: failed, no final_code among the figures\n"
            "45 deg: final code 64, t_search_us = 6.6\n135 deg: final code 65, t_search_us = 6.6\n"
            "225 deg: failed, timed out\n315 deg: final code 64, t_search_us = 6.6\n")
    clean, phases, worst = plots.parse_phases(text)
    assert clean is None and worst is None
    assert phases[135] == plots.Phase(65, None, "")
    assert phases[225] == plots.Phase(None, None, "timed out")


@pytest.mark.parametrize("broken", [
    RECORD.replace("final code 65, code shift 1", "final code sixty-five, code shift 1"),
    RECORD.replace("final code 65, code shift 1", "final code 66, code shift 1"),
    RECORD.replace("45 deg: final code 64, code shift 0", "45 deg: final code 64"),
    RECORD.replace("worst phase: 225 deg", "worst phase: 90 deg"),
    RECORD.replace("225 deg:", "135 deg:"),
    RECORD.replace("clean: final code 64\n", ""),
    "".join(line + "\n" for line in RECORD.splitlines() if not line.startswith("315")),
    "",
])
def test_parse_phases_refuses_a_garbled_record(broken):
    with pytest.raises(MeasureError):
        plots.parse_phases(broken)


def test_read_phases_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="unreadable record"):
        plots.read_phases(tmp_path / "review_phases.txt")


def test_spread_known_answer():
    mean, bottom, top = plots.spread([-10.0, 10.0, -10.0, 10.0])
    assert mean == pytest.approx(0.0)
    assert top == pytest.approx(34.641, abs=1e-3)
    assert bottom == pytest.approx(-34.641, abs=1e-3)


def test_spec_limits_of_the_plotted_rows():
    assert plots.spec_limits("threshold") == (-112, 112)
    assert plots.spec_limits("threshold_ff_hot") == (-90, 90)
    assert plots.spec_limits("ripple_code_shift") == (None, 1)
    assert plots.spec_limits("model_residual") == (None, 500)
    with pytest.raises(MeasureError, match="no spec row"):
        plots.spec_limits("no_such_row")
