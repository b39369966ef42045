"""Tests of the logic bench's cases and figures."""

import pytest

from meridian_cal import logic, measure, model

STEP_HZ = 330e3
TOP_HZ = 455e6

BENCH_OUTPUT = """running 320 cases
FAIL case 4: final code 12, expected 13
FAIL case 9: release 3 came 1180000 ps after the previous one, not 3T (884958 ps)
case 320 of 320 done, 2 failures so far
smallest comparator margin before the read: 26.9 ns
failures = 2
"""


def noisy_params():
    """A binary array of about STEP_HZ a code at TOP_HZ, with a comparator's offset and noise."""
    lsb = 2 * STEP_HZ / TOP_HZ**3
    return model.Parameters(corner="tt", base_inverse_square=1 / TOP_HZ**2,
                            bit_inverse_square=[lsb * (1 << bit) for bit in range(model.BITS)],
                            half_inverse_square=lsb / 2, curvature=[0.0, 0.0],
                            pushing_hz_per_v=0.0, source_slope=36e6, sink_slope=36e6,
                            source_current_a=85e-6, delta_s=0.8e-9, threshold_s=-7.8e-12,
                            offset_sigma_v=0.5e-3, noise_sigma_v=0.2e-3)


@pytest.fixture(scope="module")
def cases():
    return logic.make_cases(noisy_params())


def test_figures_read_from_a_bench_output():
    assert logic.read_figure(BENCH_OUTPUT, "failures") == 2
    assert logic.read_figure("reset released at 167.493 ns\nunknown_outputs = 0\n",
                             "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "running 320 cases\n",
    "failures = many\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures = 0\nfailures = 3\n",
])
def test_a_garbled_or_missing_figure_is_refused(text):
    with pytest.raises(measure.MeasureError):
        logic.read_figure(text, "failures")


def test_table_puts_code_127_first():
    table = [code == 0 for code in range(128)]
    bits = logic.table_bits(table)
    assert len(bits) == 128
    assert bits == "0" * 127 + "1"


def test_expected_codes_follow_their_tables(cases):
    assert len(cases) == logic.SPREAD_CASES + 4 * logic.ROUNDING_CODES
    for case in cases:
        assert len(case.table) == 128
        assert case.code == model.sar(lambda trial: case.table[trial])


def test_cases_cover_both_rounding_directions(cases):
    params = noisy_params()
    lower, higher = 0, 0
    for case in cases:
        if case.kind != "rounding":
            continue
        point = min(range(1, 128),
                    key=lambda code: abs(model.frequency(params, code) - case.target_hz))
        lower += case.code == point - 1
        higher += case.code == point
    assert lower > 0 and higher > 0

    errors = [model.frequency(params, case.code, half=True) - case.target_hz for case in cases]
    assert min(errors) < 0 < max(errors)


def test_spread_targets_stay_within_their_codes(cases):
    params = noisy_params()
    top = model.frequency(params, logic.LOWEST_CODE, half=True)
    bottom = model.frequency(params, logic.HIGHEST_CODE, half=True)
    spread = [case.target_hz for case in cases if case.kind == "spread"]
    assert len(spread) == logic.SPREAD_CASES
    assert all(bottom <= target <= top for target in spread)
