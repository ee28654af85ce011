"""Equations of needlebias: output currents, trim, mismatch, noise and trim spread."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

BASE_UNITS = 4
CODES = 32
TRIM_CODES = 16
SLICES = {0: 8, 1: 2}
RANGES = (0, 1)
ALL_UNITS = BASE_UNITS + CODES - 1
SWITCHED_UNITS = CODES - 1
LEAK_ROUNDING = 1e-3


class ModelError(ValueError):
    pass


# checks

def _values(values, name, length=None, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{name} needs at least {least} values")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _positive(values, name, length=None, least=1):
    array = _values(values, name, length, least)
    if np.any(array <= 0):
        raise ModelError(f"{name} holds a value that is not positive")
    return array


def _number(value, name, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number")
    if least is not None and value < least:
        raise ModelError(f"{name} is {value:g}, below {least:g}")
    if above is not None and value <= above:
        raise ModelError(f"{name} is {value:g}, not above {above:g}")
    return float(value)


def _whole(value, name, count):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < count:
        raise ModelError(f"{name} must be a whole number from 0 to {count - 1}, got {value!r}")
    return int(value)


def _range_bit(value):
    if isinstance(value, bool) or value not in RANGES:
        raise ModelError(f"the range bit must be 0 or 1, got {value!r}")
    return int(value)


def _by_range(values, name):
    if not isinstance(values, dict) or set(values) != set(RANGES):
        raise ModelError(f"{name} needs exactly the range bits 0 and 1")
    return tuple(_number(values[hi], f"{name}[{hi}]") for hi in RANGES)


# output mirror

@dataclass(frozen=True)
class Mirror:
    """Unit current and leakage of one off unit at the output, as (low range, high range) in A."""

    i_unit: tuple
    i_leak: tuple

    def __post_init__(self):
        unit = _positive(self.i_unit, "i_unit", length=2)
        leak = _values(self.i_leak, "i_leak", length=2)
        if np.any(leak < 0):
            raise ModelError("i_leak is negative")
        if np.any(leak >= unit):
            raise ModelError("an off unit leaks as much as an on unit carries")
        object.__setattr__(self, "i_unit", tuple(unit.tolist()))
        object.__setattr__(self, "i_leak", tuple(leak.tolist()))


def mirror_from_block(all_on, base_only):
    """Mirror from one output's current with every group on and with the base group alone.

    Both arguments map the range bit to a current in A."""
    every = _by_range(all_on, "all_on")
    base = _by_range(base_only, "base_only")
    units, leaks = [], []
    for hi in RANGES:
        if every[hi] <= 0:
            raise ModelError(f"all_on[{hi}] is not positive")
        unit = every[hi] / ALL_UNITS
        leak = (base[hi] - BASE_UNITS * unit) / SWITCHED_UNITS
        # A leak a hair below zero is rounding in the simulated currents, so it is clamped to 0.
        if leak < -LEAK_ROUNDING * unit:
            raise ModelError(f"range {hi}: the base group alone carries less than {BASE_UNITS} units")
        units.append(unit)
        leaks.append(max(leak, 0.0))
    return Mirror(tuple(units), tuple(leaks))


def rescale_units(mirror, factors):
    """The mirror with each range's unit current scaled, as when the reference current at that
    range's own nmir differs from the one that fed the block (factors by range bit)."""
    scale = _by_range(factors, "factors")
    if any(value <= 0 for value in scale):
        raise ModelError("a unit current scale is not positive")
    return Mirror(tuple(unit * value for unit, value in zip(mirror.i_unit, scale)), mirror.i_leak)


def output_current(mirror, code, hi):
    code = _whole(code, "code", CODES)
    hi = _range_bit(hi)
    return (BASE_UNITS + code) * mirror.i_unit[hi] + (CODES - 1 - code) * mirror.i_leak[hi]


def curve(mirror):
    """Output current by range bit (row) and code (column)."""
    return np.array([[output_current(mirror, code, hi) for code in range(CODES)] for hi in RANGES])


def range_ratio(mirror):
    return mirror.i_unit[1] / mirror.i_unit[0]


def curve_error_pct(model_curve, transistor):
    """Worst 100 |model / transistor - 1| over every code, range and output.

    `transistor` maps (output, range bit) to the 32 currents of that output in A."""
    model = np.asarray(model_curve, dtype=float)
    if model.shape != (len(RANGES), CODES) or not np.all(np.isfinite(model)) or np.any(model <= 0):
        raise ModelError(f"the model curve must hold {len(RANGES)} x {CODES} positive, finite currents")
    if not transistor:
        raise ModelError("no transistor curves")
    if any(not isinstance(key, tuple) or len(key) != 2 for key in transistor):
        raise ModelError("transistor curves are keyed by (output, range bit)")
    outputs = {output for output, _ in transistor}
    if len(transistor) != len(outputs) * len(RANGES):
        raise ModelError("a transistor curve has a range bit other than 0 or 1")
    worst = 0.0
    for output in sorted(outputs):
        for hi in RANGES:
            if (output, hi) not in transistor:
                raise ModelError(f"output {output} lacks range {hi}")
            currents = _positive(transistor[(output, hi)], f"output {output} range {hi}", length=CODES)
            worst = max(worst, float(np.max(np.abs(model[hi] / currents - 1))))
    return 100 * worst


# trim

def trim_conductances(g_measured, code_measured, resistances):
    """Replica conductance at every trim code from one measurement; the core's gm goes as 1/R."""
    g_measured = _number(g_measured, "g_measured", above=0)
    code_measured = _whole(code_measured, "code_measured", TRIM_CODES)
    resistances = _positive(resistances, "resistances", length=TRIM_CODES)
    return g_measured * resistances[code_measured] / resistances


def production_trim_code(g_measured, code_measured, resistances, goal):
    """The code whose predicted conductance lies nearest the goal; the lower code wins a tie."""
    conductances = trim_conductances(g_measured, code_measured, resistances)
    goal = _number(goal, "goal", above=0)
    return min(range(TRIM_CODES), key=lambda code: (abs(conductances[code] - goal), code))


# mismatch

def unit_sigma(currents):
    """Relative sigma of many unit currents."""
    values = _positive(currents, "unit currents", least=10)
    return float(np.std(values, ddof=1) / np.mean(values))


def match_sigma_pct(sigma_unit, code):
    """Sigma of the difference between two outputs at one code, in % of one output.

    Each output's units draw their own mismatch; the shared reference cancels in the difference."""
    sigma_unit = _number(sigma_unit, "sigma_unit", least=0)
    code = _whole(code, "code", CODES)
    return 100 * math.sqrt(2) * sigma_unit / math.sqrt(BASE_UNITS + code)


# noise

def output_noise(code, hi, i_unit_noise, i_ref_noise, reference_gain=1.0):
    """Output current noise density in A/rtHz at one frequency.

    i_unit_noise is one unit's density at its bias, (low range, high range); i_ref_noise is
    the reference copy's, with the core behind it. reference_gain is the mirror's gain at
    this frequency against its gain at DC, because the gate line nmir rolls the reference
    side off near 1 MHz."""
    code = _whole(code, "code", CODES)
    hi = _range_bit(hi)
    unit_noise = _values(i_unit_noise, "i_unit_noise", length=2)
    if np.any(unit_noise < 0):
        raise ModelError("i_unit_noise is negative")
    i_ref = _number(i_ref_noise, "i_ref_noise", least=0)
    gain = _number(reference_gain, "reference_gain", above=0)
    if gain > 2:
        raise ModelError(f"reference_gain is {gain:g}, more than a mirror can peak")
    i_unit = float(unit_noise[hi])
    units = BASE_UNITS + code
    slices = SLICES[hi]

    reference = i_ref ** 2 + slices * i_unit ** 2
    own = units * i_unit ** 2
    return math.sqrt((gain * units / slices) ** 2 * reference + own)


# trim spread

def code_probabilities(g_nominal, goal, sigma_g):
    """Share of dies at each trim code when a die's conductances are the nominal ones times 1 + d.

    d is normal with relative sigma sigma_g. The die goes to the code whose G is nearest the
    goal, so between two neighbours in G the boundary in 1 + d is 2 goal / (G(c) + G(c+1))."""
    nominal = _positive(g_nominal, "g_nominal", length=TRIM_CODES)
    goal = _number(goal, "goal", above=0)
    sigma_g = _number(sigma_g, "sigma_g", above=0)
    order = np.argsort(nominal, kind="stable")
    rising = nominal[order]
    if np.any(np.diff(rising) <= 0):
        raise ModelError("two trim codes share one conductance")

    # bounds in 1 + d, rising, so the highest G comes first
    boundaries = 2 * goal / (rising[:-1] + rising[1:])
    bounds = np.concatenate(([-np.inf], boundaries[::-1], [np.inf]))
    shares = np.diff(norm.cdf((bounds - 1) / sigma_g))[::-1]

    probabilities = np.empty(TRIM_CODES)
    probabilities[order] = shares
    return probabilities


def end_share(probabilities):
    """Share of dies at code 0 or code 15."""
    shares = _values(probabilities, "probabilities", length=TRIM_CODES)
    if np.any(shares < 0):
        raise ModelError("a probability is negative")
    if abs(shares.sum() - 1) > 1e-9:
        raise ModelError(f"the probabilities sum to {shares.sum():.12g}, not 1")
    return float(shares[0] + shares[-1])


def code_moments(probabilities):
    """Mean and sigma of the trim code over the dies."""
    end_share(probabilities)
    shares = np.asarray(probabilities, dtype=float)
    codes = np.arange(TRIM_CODES)
    mean = float(np.sum(codes * shares))
    return mean, math.sqrt(float(np.sum((codes - mean) ** 2 * shares)))
