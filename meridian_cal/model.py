"""Model of the calibration's errors and noise, as equations.

It imports no bench. The model bench that measures its parameters is in
meridian_cal.commands; this module's command only turns a bench's parameter
file into a test case:

    python3 -m meridian_cal.model case CORNER SOURCE DESTINATION
"""

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meridian_cal import measure

REF_DIVIDE = 128
BITS = 7
FIRST_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
DRAWS = 1000
SEED = 1
USE_SUPPLY_SPAN_V = 0.05

# Targets of the band figure, every 50 kHz across the specification's three
BAND_TARGETS_HZ = tuple(433.05e6 + 50e3 * step for step in range(35))

# Matching of cap_mim_m3_1, 0.47% over the square root of the area in um2,
# and the area of one pump capacitor at 2 fF/um2
CAP_MATCHING_PERCENT_UM = 0.47
PUMP_CAP_AREA_UM2 = 1000.0

# Threshold mismatch of nfet_01v8, sw_mm_vth0 in the kit's models_global.spice, V um
VTH_MISMATCH_V_UM = 3.356e-3

# delta at which the threshold bench reads the path's threshold
THRESHOLD_DELTA_S = -2.5e-9


@dataclass
class Parameters:
    """One corner's parameters, each from a block run unless its comment says otherwise."""

    corner: str
    # 1/f^2 at code 0, and the array's share of it as S + c2 S^2 + c3 S^3,
    # where S adds up the bits and HALF that are on, s^2; curvature is [c2, c3]
    base_inverse_square: float
    bit_inverse_square: list
    half_inverse_square: float
    curvature: list
    pushing_hz_per_v: float
    # pump source and sink currents over their capacitor, V/s
    source_slope: float
    sink_slope: float
    source_current_a: float
    # offset delta of DIV against REFD in a trial of the search
    delta_s: float
    # the path's threshold, referred to delta, at THRESHOLD_DELTA_S
    threshold_s: float
    # comparator offset sigma, from the kit's mismatch parameters for the drawn pair
    offset_sigma_v: float
    # comparator noise sigma, an estimate from .noise
    noise_sigma_v: float

    @property
    def capacitance_f(self):
        return self.source_current_a / self.source_slope

    @property
    def gain_v_per_s(self):
        """VB - VA per second of delta, 2I/C, with the current that delta's sign selects."""
        return 2 * (self.source_slope if self.delta_s > 0 else self.sink_slope)

    @property
    def offset_v(self):
        """Comparator offset that puts the path's threshold where the bench read it."""
        delays = THRESHOLD_DELTA_S + np.arange(1, 5) * self.threshold_s / 2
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
    """DCO frequency from the weights: 1/f^2 grows with the array's capacitance.

    The tank's 1/f^2 is not linear in the array's capacitance, because the
    core's capacitance and losses follow the frequency, so the array's share
    S carries terms in S^2 and S^3.
    """
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is out of range")
    share = half * params.half_inverse_square
    for bit in range(BITS):
        if code >> bit & 1:
            share += params.bit_inverse_square[bit]
    second, third = params.curvature
    inverse_square = params.base_inverse_square + share + second * share**2 + third * share**3
    return 1 / math.sqrt(inverse_square) + params.pushing_hz_per_v * supply_v


def pulse_charges(slope_source, slope_sink, delays):
    """Voltage each pulse adds to its capacitor: the source for a late DIV edge, the sink for an early one."""
    delays = np.asarray(delays, dtype=float)
    return np.where(delays > 0, slope_source * delays, slope_sink * delays)


def trial_difference(params, code, target_hz, delta_s=None, cap_ratio=1.0):
    """VA - VB at the decision of a trial at code, with HALF off.

    The pulses at the k-th edge after release last delta + k dT/2. F1 and R1
    go onto VA, F2 and R2 onto VB, whose capacitance is cap_ratio times VA's.
    """
    delta_s = params.delta_s if delta_s is None else delta_s
    if not math.isfinite(delta_s):
        raise measure.MeasureError("the model has no delta")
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
           delta_s=None):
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
    return [bool(trial_difference(params, code, target_hz, cap_ratio=cap_ratio)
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


def band_percentile_99(params, targets=BAND_TARGETS_HZ, draws=DRAWS, seed=SEED):
    """Worst 99th percentile of the residual over the targets, and its target, Hz."""
    worst = None
    for target in targets:
        value = percentile_99(residuals(params, target, draws, seed))
        if worst is None or value > worst[0]:
            worst = (value, target)
    if worst is None:
        raise measure.MeasureError("no targets for the band figure")
    return worst


def curvature_codes(params):
    """What the curvature adds to the top code's share, in units of bit 0."""
    share = sum(params.bit_inverse_square)
    second, third = params.curvature
    return (second * share**2 + third * share**3) / params.bit_inverse_square[0]


def carry_ratios(params):
    """Step at each carry of the code over the mean of the steps on either side of it.

    The carry from 2^n - 1 to 2^n for n = 1 to 6 is set against the steps
    from 2^n - 2 to 2^n - 1 and from 2^n to 2^n + 1.
    """
    def step(code):
        return frequency(params, code) - frequency(params, code + 1)

    return [step((1 << bit) - 1) / ((step((1 << bit) - 2) + step(1 << bit)) / 2)
            for bit in range(1, BITS)]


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


def weights_from_frequencies(base_hz, bit_hz, half_hz, lower_hz, top_hz):
    """Base, bit and HALF weights and curvature from runs of code 0, each bit
    alone, HALF alone, code 63 and the top code.

    The array's share of 1/f^2 is g(S) = S + c2 S^2 + c3 S^3, where S adds up
    the bits and HALF that are on. A bit alone gives g(w), and codes 63 and 127
    give g of their sums, which fixes c2 and c3.
    """
    base = 1 / base_hz**2
    alone = np.array([1 / f**2 - base for f in bit_hz])
    half_alone = 1 / half_hz**2 - base
    lower = 1 / lower_hz**2 - base
    top = 1 / top_hz**2 - base
    if np.any(alone <= 0) or half_alone <= 0:
        raise measure.MeasureError("a bit or HALF does not lower the frequency")
    if not alone[-1] < top or not lower < top:
        raise measure.MeasureError("the top code does not lie below the others")

    # Work in units of the top code's share
    scaled, half_scaled = alone / top, half_alone / top
    lower_bits = np.arange(BITS) < BITS - 1

    def share(rise, curve):
        a, b = curve
        return rise + a * rise**2 + b * rise**3

    def linear(rise, curve):
        value = np.array(rise, dtype=float)
        for _ in range(50):
            a, b = curve
            value = value - (share(value, curve) - rise) / (1 + 2 * a * value + 3 * b * value**2)
        return value

    def mismatch(curve):
        weights = linear(scaled, curve)
        return [share(weights[lower_bits].sum(), curve) - lower / top,
                share(weights.sum(), curve) - 1.0]

    fit = least_squares(mismatch, [0.0, 0.0], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    a, b = fit.x
    slope = 1 + 2 * a * np.linspace(0, 1.1, 23) + 3 * b * np.linspace(0, 1.1, 23)**2
    if max(abs(value) for value in fit.fun) > 1e-9 or np.any(slope <= 0):
        raise measure.MeasureError(f"no monotonic curvature fits codes 63 and 127 "
                                   f"(c2 {a:g}, c3 {b:g} in top-code units)")
    weights = linear(scaled, fit.x) * top
    half = float(linear(half_scaled, fit.x) * top)
    return base, [float(w) for w in weights], half, [float(a / top), float(b / top**2)]


def offset_sigma(width_um, length_um):
    """Input offset sigma of a comparator pair from the kit's threshold mismatch.

    sw_mm_vth0 of nfet_01v8 (models_global.spice of the SKY130 combined models)
    over the square root of the area, with the width and length factors of
    delvto in models_fet.spice, for each of the two devices.
    """
    if width_um <= 0 or length_um <= 0:
        raise ValueError("the pair needs a positive width and length")
    factors = ((0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965)
               * (0.001 * 56 / (width_um * length_um) + 0.999))
    one = VTH_MISMATCH_V_UM * factors / math.sqrt(width_um * length_um)
    return math.sqrt(2) * one


def write_case(corner, source, destination, commit):
    """Copy a model run's parameters into a test case, with a note on how it was made."""
    params = Parameters.load(source)
    if params.corner != corner:
        raise measure.MeasureError(f"{source} holds corner {params.corner}, not {corner}")
    params.save(destination, note=(
        f"Generated by 'make model-parameters' from 'signoff sim signoff/meridian_cal.toml model "
        f"--corner {corner}' on commit {commit}. Do not edit."))


def commit_name():
    """The checkout's commit, marked when a tracked source holds uncommitted changes.

    The parameter files in tests/cases, the records and the plots are what
    the project's generators write, so their own changes do not count.
    """
    import subprocess
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":(exclude)tests/cases/model_parameters_*.json",
                            ":(exclude)doc/records", ":(exclude)doc/plots"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main(argv):
    if len(argv) != 5 or argv[1] != "case":
        print("usage: python3 -m meridian_cal.model case CORNER SOURCE DESTINATION",
              file=sys.stderr)
        return 2
    try:
        write_case(argv[2], argv[3], argv[4], commit_name())
    except measure.MeasureError as error:
        print(f"meridian: failed: {error}", file=sys.stderr)
        return 1
    print(f"meridian: wrote {argv[4]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
