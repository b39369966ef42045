"""Tests of the model of errors and noise."""

import math

import numpy as np
import pytest

from meridian_cal import blocks, measure, model

STEP_HZ = 330e3
TOP_HZ = 455e6


def uniform_params(**changes):
    """An ideal binary array: each code adds the same capacitance, about STEP_HZ at TOP_HZ."""
    lsb = 2 * STEP_HZ / TOP_HZ**3
    values = dict(corner="tt", base_inverse_square=1 / TOP_HZ**2,
                  bit_inverse_square=[lsb * (1 << bit) for bit in range(model.BITS)],
                  half_inverse_square=lsb / 2, pushing_hz_per_v=0.0, source_slope=36e6,
                  sink_slope=36e6, source_current_a=85e-6, threshold_s=0.0,
                  offset_sigma_v=0.0, noise_sigma_v=0.0)
    values.update(changes)
    return model.Parameters(**values)


def test_frequency_of_each_bit_alone():
    params = uniform_params()
    assert model.frequency(params, 0) == pytest.approx(TOP_HZ, rel=1e-12)
    assert model.frequency(params, 1) == pytest.approx(TOP_HZ - STEP_HZ, rel=1e-6)
    assert model.frequency(params, 32) == pytest.approx(
        1 / math.sqrt(1 / TOP_HZ**2 + 64 * STEP_HZ / TOP_HZ**3), rel=1e-12)
    assert model.frequency(params, 0, half=True) == pytest.approx(TOP_HZ - STEP_HZ / 2, rel=1e-6)


def test_weights_from_measured_frequencies():
    frequencies = [TOP_HZ - STEP_HZ * (1 << bit) for bit in range(model.BITS)]
    base, bits, half = model.weights_from_frequencies(TOP_HZ, frequencies, TOP_HZ - STEP_HZ / 2)
    assert base == pytest.approx(1 / TOP_HZ**2, rel=1e-12)
    assert bits[3] == pytest.approx(1 / (TOP_HZ - 8 * STEP_HZ)**2 - 1 / TOP_HZ**2, rel=1e-12)
    assert bits[1] / bits[0] == pytest.approx(2, rel=0.01)
    assert half / bits[0] == pytest.approx(0.5, rel=0.01)


def test_frequency_adds_pushing_with_its_sign():
    params = uniform_params(pushing_hz_per_v=2e6)
    assert model.frequency(params, 0, supply_v=0.01) - TOP_HZ == pytest.approx(20e3, rel=1e-6)
    assert model.frequency(params, 0, supply_v=-0.01) - TOP_HZ == pytest.approx(-20e3, rel=1e-6)


def test_a_bit_that_raises_the_frequency_is_refused():
    with pytest.raises(measure.MeasureError, match="lower"):
        model.weights_from_frequencies(TOP_HZ, [TOP_HZ + 1e6] * model.BITS, TOP_HZ - 1e5)


def test_sar_ends_on_the_last_fast_code():
    for last_fast in (0, 37, 64, 126, 127):
        assert model.sar(lambda code: code <= last_fast) == last_fast
    assert model.sar(lambda code: False) == 0


def test_trial_difference_is_twice_the_pump_slope_times_delta():
    params = uniform_params(source_slope=40e6, sink_slope=30e6)
    target = model.frequency(params, 50)
    code = 49
    delta = model.REF_DIVIDE / model.frequency(params, code) - model.REF_DIVIDE / target
    # a fast DCO gives a negative delta, and with delta's sink pulses VA ends above VB
    assert delta < 0
    difference = model.trial_difference(params, code, target)
    assert difference == pytest.approx(-2 * 30e6 * delta, rel=1e-9)


def test_trial_difference_follows_the_capacitor_ratio():
    params = uniform_params()
    target = model.frequency(params, 50)
    equal = model.trial_difference(params, 50, target)
    assert equal == pytest.approx(0.0, abs=1e-12)
    # 1% more capacitance on VB leaves VA - VB at 1% of VB's charge
    vb = -params.sink_slope * (2 * model.DELTA_S) * 1.0
    assert model.trial_difference(params, 50, target, cap_ratio=1.01) == pytest.approx(
        vb / 1.01 - vb, rel=1e-6)


def test_search_rounds_to_the_nearest_code_both_ways():
    params = uniform_params()
    for code in (20, 63, 64, 100):
        centre = model.frequency(params, code, half=True)
        step = model.frequency(params, code) - model.frequency(params, code + 1)
        assert model.search(params, centre + 0.4 * step) == code
        assert model.search(params, centre - 0.4 * step) == code
        assert model.search(params, centre + 0.6 * step) == code - 1
        assert model.search(params, centre - 0.6 * step) == code + 1


def test_offset_reproduces_the_benchs_threshold():
    params = uniform_params(threshold_s=30e-12)
    target = model.frequency(params, 64)
    # a trial exactly at the threshold sits on the decision
    period = model.REF_DIVIDE / target
    fast_code = next(code for code in range(128)
                     if model.REF_DIVIDE / model.frequency(params, code) - period < 30e-12)
    assert model.trial_difference(params, fast_code, target) > params.offset_v
    assert params.offset_v == pytest.approx(-2 * params.sink_slope * 30e-12, rel=1e-9)


def test_a_large_offset_moves_the_search_by_its_codes():
    params = uniform_params()
    target = model.frequency(params, 64, half=True)
    # one code is 128 (1/f(k+1) - 1/f(k)), about 224 ps here
    code_ps = model.REF_DIVIDE * STEP_HZ / target**2
    for codes in (2, -3):
        shifted = uniform_params(threshold_s=codes * code_ps)
        assert model.search(shifted, target) == 64 + codes


def test_residuals_without_spread_are_the_quantisation_alone():
    params = uniform_params()
    target = model.frequency(params, 64, half=True) + 0.3 * STEP_HZ
    values = model.residuals(params, target, draws=50)
    assert np.allclose(values, -0.3 * STEP_HZ, rtol=1e-9)
    assert model.percentile_99(values) == pytest.approx(0.3 * STEP_HZ, rel=1e-6)


def test_residuals_repeat_with_their_seed():
    params = uniform_params(offset_sigma_v=2e-3, noise_sigma_v=1e-4)
    target = model.frequency(params, 64, half=True) + 0.45 * STEP_HZ
    first = model.residuals(params, target, draws=200)
    assert np.array_equal(first, model.residuals(params, target, draws=200))
    assert len(set(np.round(first))) > 1


def test_percentile_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        model.percentile_99([])
    with pytest.raises(measure.MeasureError):
        model.percentile_99([1.0, math.nan])


def test_parameters_round_trip_and_garbled_file(tmp_path):
    params = uniform_params()
    path = tmp_path / "params.json"
    params.save(path)
    assert model.Parameters.load(path) == params
    path.write_text("{\"corner\": \"tt\"")
    with pytest.raises(measure.MeasureError):
        model.Parameters.load(path)
    with pytest.raises(measure.MeasureError):
        model.Parameters.load(tmp_path / "missing.json")


def test_noise_sigma_of_a_flat_density():
    frequencies = np.logspace(6, 10, 41)
    density = np.full(frequencies.shape, 10e-9)
    assert blocks.noise_sigma(frequencies, density) == pytest.approx(10e-9 * math.sqrt(5e8),
                                                                     rel=1e-9)
    sloped = 10e-9 * (frequencies / 1e8) ** -0.5
    assert blocks.noise_sigma(frequencies, sloped) == pytest.approx(10e-9 * math.sqrt(5e8),
                                                                    rel=1e-6)
    with pytest.raises(measure.MeasureError):
        blocks.noise_sigma(frequencies[:5], density[:5])


def test_device_size_and_figures():
    text = "XN1 TL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29\n" \
           "XN2 DP INP TL VSS sky130_fd_pr__nfet_01v8 w=60 l=1.5 ad=17.4\n"
    assert blocks.device_size(text, "XN2") == (60.0, 1.5)
    with pytest.raises(measure.MeasureError):
        blocks.device_size(text, "XN3")
    assert blocks.last_figure("a = 1\nsource_ua = 8.5e+01\n", "source_ua") == 85.0
    with pytest.raises(measure.MeasureError):
        blocks.last_figure("a = 1\n", "source_ua")
    with pytest.raises(measure.MeasureError):
        blocks.last_figure("source_ua = oops\n", "source_ua")


def test_carry_steps_of_an_ideal_array_are_one_code():
    params = uniform_params()
    steps = model.carry_steps(params)
    assert len(steps) == model.BITS - 1
    # equal capacitance steps give STEP_HZ (f/TOP_HZ)^3 at frequency f
    for bit, step in enumerate(steps, start=1):
        local = STEP_HZ * (model.frequency(params, 1 << bit) / TOP_HZ) ** 3
        assert step == pytest.approx(local, rel=0.01)


def test_a_light_bit_makes_its_carry_step_negative():
    params = uniform_params()
    params.bit_inverse_square[5] *= 0.5
    steps = model.carry_steps(params)
    # code 32 now holds 16 codes of capacitance, 15 fewer than code 31
    assert -16 * STEP_HZ < steps[4] < -13 * STEP_HZ
    assert min(steps) == steps[4]
    heavy = uniform_params()
    heavy.bit_inverse_square[2] *= 1.5
    assert model.carry_steps(heavy)[1] == pytest.approx(3 * STEP_HZ, rel=0.05)


def test_the_band_run_is_one_of_the_model_runs():
    from meridian_cal.bench import BAND_CODE
    cases = blocks.dco_cases()
    assert cases.count((BAND_CODE, False, 0.0)) == 1
    assert len(cases) == len(set(cases)) == model.BITS + 4
