"""Model of the calibration's errors and noise.

    python3 -m meridian_cal.model    (a command bench, through signoff)

The command also writes its parameters to model_parameters.json in its run folder.
"""

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from meridian_cal import measure

REF_DIVIDE = 128
BITS = 7
FIRST_CODE = 1 << (BITS - 1)
DRAWS = 1000
SEED = 1
DELTA_S = -2.5e-9
USE_SUPPLY_SPAN_V = 0.05

# Matching of cap_mim_m3_1, 0.47% over the square root of the area in um2,
# and the area of one pump capacitor at 2 fF/um2
CAP_MATCHING_PERCENT_UM = 0.47
PUMP_CAP_AREA_UM2 = 1000.0


@dataclass
class Parameters:
    """One corner's parameters, each from a block run unless its comment says otherwise."""

    corner: str
    # 1/f^2 of the array at code 0 and the increment of each bit and of HALF, s^2
    base_inverse_square: float
    bit_inverse_square: list
    half_inverse_square: float
    pushing_hz_per_v: float
    # pump source and sink currents over their capacitor, V/s
    source_slope: float
    sink_slope: float
    source_current_a: float
    # the path's threshold, referred to delta, at DELTA_S
    threshold_s: float
    # comparator offset sigma: the budget of the comp_offset rows, not a run
    offset_sigma_v: float
    # comparator noise sigma, an estimate from .noise
    noise_sigma_v: float

    @property
    def capacitance_f(self):
        return self.source_current_a / self.source_slope

    @property
    def gain_v_per_s(self):
        """VB - VA per second of delta, 2I/C, with the current that DELTA_S's sign selects."""
        return 2 * (self.source_slope if DELTA_S > 0 else self.sink_slope)

    @property
    def offset_v(self):
        """Comparator offset that puts the path's threshold where the bench read it."""
        delays = DELTA_S + np.arange(1, 5) * self.threshold_s / 2
        charges = pulse_charges(self.source_slope, self.sink_slope, delays)
        return float(charges[0] + charges[1] - charges[2] - charges[3])

    def save(self, path, note=""):
        values = dict(note=note) if note else {}
        values.update(asdict(self))
        Path(path).write_text(json.dumps(values, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
            values.pop("note", None)
            return cls(**values)
        except (OSError, ValueError, TypeError) as error:
            raise measure.MeasureError(f"{path}: unreadable parameters ({error})") from None


def frequency(params, code, half=False, supply_v=0.0):
    """DCO frequency from the measured weights: 1/f^2 grows with the array's capacitance."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is out of range")
    inverse_square = params.base_inverse_square + half * params.half_inverse_square
    for bit in range(BITS):
        if code >> bit & 1:
            inverse_square += params.bit_inverse_square[bit]
    return 1 / math.sqrt(inverse_square) + params.pushing_hz_per_v * supply_v


def pulse_charges(slope_source, slope_sink, delays):
    """Voltage each pulse adds to its capacitor: the source for a late DIV edge, the sink for an early one."""
    delays = np.asarray(delays, dtype=float)
    return np.where(delays > 0, slope_source * delays, slope_sink * delays)


def trial_difference(params, code, target_hz, delta_s=DELTA_S, cap_ratio=1.0):
    """VA - VB at the decision of a trial at code, with HALF off.

    The pulses at the k-th edge after release last delta + k dT/2. F1 and R1
    go onto VA, F2 and R2 onto VB, whose capacitance is cap_ratio times VA's.
    """
    period_difference = REF_DIVIDE / frequency(params, code) - REF_DIVIDE / target_hz
    delays = delta_s + np.arange(1, 5) * period_difference / 2
    charges = pulse_charges(params.source_slope, params.sink_slope, delays)
    va = charges[0] + charges[1]
    vb = (charges[2] + charges[3]) / cap_ratio
    return va - vb


def sar(is_fast):
    """Final code of the SAR, MSB first, from a decision at each trial code.

    is_fast(code) is True when the trial at that code reads a fast DCO; the bit
    is then kept. The final code is the last trial's, HALF switched on.
    """
    code, bit = FIRST_CODE, FIRST_CODE
    while bit:
        if is_fast(code):
            code |= bit >> 1
        else:
            code = (code & ~bit) | (bit >> 1)
        bit >>= 1
    return code


def search(params, target_hz, offset_v=None, noise_v=(0.0,) * BITS, cap_ratio=1.0,
           delta_s=DELTA_S):
    """Final code of one search; noise_v holds one draw for each of the seven decisions."""
    offset = params.offset_v if offset_v is None else offset_v
    draws = iter(noise_v)
    return sar(lambda code: trial_difference(params, code, target_hz, delta_s, cap_ratio)
               > offset + next(draws))


def decision_table(params, target_hz, rng):
    """Decision at every trial code for one drawn part: one offset and cap draw, noise for each code."""
    offset = params.offset_v + rng.normal(0, params.offset_sigma_v)
    cap_ratio = 1 + rng.normal(0, cap_sigma())
    noise = rng.normal(0, params.noise_sigma_v, 1 << BITS)
    return [bool(trial_difference(params, code, target_hz, DELTA_S, cap_ratio)
                 > offset + noise[code]) for code in range(1 << BITS)]


def cap_sigma():
    """Relative sigma of VB's capacitance against VA's."""
    one = CAP_MATCHING_PERCENT_UM / 100 / math.sqrt(PUMP_CAP_AREA_UM2)
    return math.sqrt(2) * one


def residuals(params, target_hz, draws=DRAWS, seed=SEED):
    """Frequency error after calibration over fixed-seed draws, Hz.

    Each draw is one part: its comparator offset, its capacitor ratio, noise
    at each decision, and a supply step between calibration and use within
    the ripple's span, which the DCO's pushing turns into frequency.
    """
    rng = np.random.default_rng(seed)
    offsets = params.offset_v + rng.normal(0, params.offset_sigma_v, draws)
    ratios = 1 + rng.normal(0, cap_sigma(), draws)
    noise = rng.normal(0, params.noise_sigma_v, (draws, BITS))
    supply = rng.uniform(-USE_SUPPLY_SPAN_V / 2, USE_SUPPLY_SPAN_V / 2, draws)
    result = np.empty(draws)
    for index in range(draws):
        code = search(params, target_hz, offsets[index], noise[index], ratios[index])
        result[index] = frequency(params, code, half=True, supply_v=supply[index]) - target_hz
    return result


def carry_steps(params):
    """Frequency step from code 2^n - 1 to 2^n for n = 1 to 6, Hz.

    A binary search needs each to be positive: at a carry every lower bit
    turns off and one higher bit turns on, so a bit weighing less than all
    the bits below it makes the frequency rise with the code there.
    """
    return [frequency(params, (1 << bit) - 1) - frequency(params, 1 << bit)
            for bit in range(1, BITS)]


def percentile_99(values):
    values = np.abs(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite residuals")
    return float(np.percentile(values, 99))


def weights_from_frequencies(base_hz, bit_hz, half_hz):
    """1/f^2 of code 0 and the increment of each bit alone and of HALF alone."""
    base = 1 / base_hz**2
    bits = [1 / f**2 - base for f in bit_hz]
    half = 1 / half_hz**2 - base
    if any(weight <= 0 for weight in bits + [half]):
        raise measure.MeasureError("a bit or HALF does not lower the frequency")
    return base, bits, half


def main(argv):
    from meridian_cal import blocks
    from meridian_cal.bench import Bench

    if len(argv) != 1:
        print("usage: python3 -m meridian_cal.model", file=sys.stderr)
        return 2
    try:
        bench = Bench(search=False)
        band = bench.choose_band()
        params = blocks.measure_parameters(bench, band, bench.band_code_hz)
        blocks.report(params)
        target = blocks.TARGET_MHZ * 1e6
        code = search(params, target)
        values = residuals(params, target)
        bench.log(f"model search at {blocks.TARGET_MHZ} MHz ends on code {code}")
        bench.log(f"residual over {DRAWS} draws: mean {np.mean(values) / 1e3:.1f} kHz, "
                  f"largest {np.max(np.abs(values)) / 1e3:.1f} kHz")
        print(f"model_code = {code}")
        print(f"carry_step_min_khz = {min(carry_steps(params)) / 1e3:.2f}")
        print(f"residual_p99_khz = {percentile_99(values) / 1e3:.2f}")
        written = bench.folder / "model_parameters.json"
        params.save(written, note=f"Written by python3 -m meridian_cal.model at {bench.corner}.")
        bench.log(f"wrote {written}")
    except measure.MeasureError as error:
        print(f"meridian: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
