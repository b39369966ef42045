"""Tests of the bench driver's guards and its search summary."""

import numpy as np
import pytest

from meridian_cal import bench, measure


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TARGET_MHZ"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR"):
        bench.Bench()


def test_bench_needs_the_verilated_library(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TARGET_MHZ", "433.92"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(measure.MeasureError, match="meridian_logic.so"):
        bench.Bench()


def test_main_reports_usage():
    from meridian_cal import commands
    assert commands.main(["commands"]) == 2
    assert commands.main(["commands", "nokit"]) == 2


def imports(module):
    import subprocess
    import sys
    probe = (f"import sys; import {module}; "
             "print(' '.join(name for name in sys.modules if name.startswith('meridian_cal.')))")
    return set(subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True,
                              check=True).stdout.split())


def test_layers_import_downwards():
    above = {"meridian_cal.bench", "meridian_cal.blocks", "meridian_cal.commands"}
    assert not imports("meridian_cal.model") & above
    assert not imports("meridian_cal.bench") & {"meridian_cal.model", "meridian_cal.blocks",
                                                "meridian_cal.commands"}
    assert "meridian_cal.commands" not in imports("meridian_cal.blocks")


TREF = 295e-9
EARLY_TRIAL = (-2.0e-9, 3.0e-9)
LATE_TRIAL = (1.5e-9, 0.8e-9)


def synthetic_search(vdd=1.8, trials=(EARLY_TRIAL, LATE_TRIAL), codes=(64, 48, 37)):
    """A search record with known release, DONE, codes, current and delta of each trial.

    Each trial starts where HOLD falls on a rising REFD edge, at 315 and 905 ns.
    DIV starts delta later with a period longer than REFD's by a stretch, so
    its first falls and rises trail REFD's by delta + stretch/2 and delta + stretch.
    The code reads 64 until 800 ns, 48 until 1250 ns and 37 after.
    """
    step = 0.1e-9
    time = np.arange(0.0, 1.6e-6, step)
    square = lambda start, period: np.where(((time - start) % period) < period / 2, vdd, 0.0)
    refd = np.where(time >= 20e-9, square(20e-9, TREF), 0.0)
    starts = (20e-9 + TREF, 20e-9 + 3 * TREF)
    second_hold = starts[1] - 100e-9
    hold = np.where(((time > 30e-9) & (time < starts[0]))
                    | ((time > second_hold) & (time < starts[1])), vdd, 0.0)
    div = np.full(time.shape, vdd)
    for start, end, (delta, stretch) in zip(starts, (second_hold, np.inf), trials):
        inside = (time >= start + delta) & (time < end)
        div[inside] = square(start + delta, TREF + stretch)[inside]
    rst_n = np.where(time >= 30e-9, vdd, 0.0)
    done = np.where(time >= 1.35e-6, vdd, 0.0)
    current = np.where((time >= 30e-9) & (time < 1.35e-6), -2.0e-3, -0.1e-3)
    data = {"time": time, "v(rst_n)": rst_n, "v(done)": done, "i(vsup)": current,
            "v(xdut.hold)": hold, "v(xdut.refd)": refd, "v(xdut.div)": div}
    code = np.select([time < 800e-9, time < 1250e-9], codes[:2], codes[2])
    for bit in range(7):
        data[f"v(code{bit})"] = np.where((code >> bit) & 1, vdd, 0.0)
    return data


def test_summarise_search_known_answer():
    result = bench.summarise_search(synthetic_search(), 1.8)
    assert result["code"] == 37
    assert result["release"] == pytest.approx(30e-9, abs=0.2e-9)
    assert result["done"] - result["release"] == pytest.approx(1.32e-6, abs=0.2e-9)
    assert result["current"] == pytest.approx(2.0e-3, rel=1e-3)
    assert result["delta"] == pytest.approx(1.5e-9, abs=0.1e-9)


def test_summarise_search_takes_delta_from_the_last_trial_in_either_order():
    for trials, expected in (((EARLY_TRIAL, LATE_TRIAL), 1.5e-9),
                             ((LATE_TRIAL, EARLY_TRIAL), -2.0e-9)):
        result = bench.summarise_search(synthetic_search(trials=trials), 1.8)
        assert result["delta"] == pytest.approx(expected, abs=0.1e-9)


def test_summarise_search_fails_without_done():
    data = synthetic_search()
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="rise"):
        bench.summarise_search(data, 1.8)


def test_summarise_search_fails_without_a_trial():
    data = synthetic_search()
    data["v(xdut.hold)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="HOLD never fell"):
        bench.summarise_search(data, 1.8)


def test_summarise_search_fails_on_an_undecided_code_bit():
    data = synthetic_search()
    data["v(code3)"] = np.full(data["time"].shape, 0.9)
    with pytest.raises(measure.MeasureError, match="bit 3 is undecided"):
        bench.summarise_search(data, 1.8)


def test_step_statistics_both_orders():
    from meridian_cal import sweep
    frequencies = {0: 440.0e6, 1: 439.6e6, 2: 439.3e6, 4: 438.0e6}
    mean, smallest, largest = sweep.step_statistics(frequencies)
    assert (smallest, largest) == (pytest.approx(0.3e6), pytest.approx(0.4e6))
    assert mean == pytest.approx(0.35e6)
    reversed_order = dict(sorted(frequencies.items(), reverse=True))
    assert sweep.step_statistics(reversed_order) == pytest.approx((mean, smallest, largest))
    with pytest.raises(measure.MeasureError):
        sweep.step_statistics({5: 1.0})


BAND_TABLE = {0: 458.75e6, 1: 433.86e6, 2: 412.29e6, 3: 393.48e6}


def walk(centre, table=BAND_TABLE):
    asked = []

    def band_frequency(band):
        asked.append(band)
        return table[band]

    return bench.nearest_band(band_frequency, centre), asked


def test_nearest_band_stays_on_the_first_band():
    (band, f), asked = walk(433.92e6)
    assert (band, f) == (1, 433.86e6)
    assert asked == [1, 0]


def test_nearest_band_walks_towards_lower_frequency():
    (band, _), asked = walk(395.0e6)
    assert band == 3
    assert asked == [1, 2, 3]


def test_nearest_band_walks_towards_higher_frequency():
    (band, _), asked = walk(450.0e6)
    assert band == 0
    assert asked == [1, 0]


def test_nearest_band_picks_the_nearer_of_two_either_way():
    assert walk(424.0e6)[0][0] == 1
    assert walk(422.0e6)[0][0] == 2


def test_nearest_band_fails_on_bands_out_of_order():
    table = {**BAND_TABLE, 2: 440.0e6}
    with pytest.raises(measure.MeasureError, match="out of order"):
        walk(420.0e6, table)


def test_ripple_delay_follows_the_phase_after_a_rising_ref_edge():
    tref = 128 / 433.92e6
    rise = bench.REF_FIRST_FALL_S + tref / 2
    assert bench.ripple_delay(0, tref) == pytest.approx(rise, rel=1e-12)
    assert bench.ripple_delay(90, tref) - rise == pytest.approx(tref / 4, rel=1e-9)
    assert bench.ripple_delay(270, tref) - rise == pytest.approx(3 * tref / 4, rel=1e-9)
    assert bench.ripple_delay(450, tref) == pytest.approx(bench.ripple_delay(90, tref), rel=1e-12)
