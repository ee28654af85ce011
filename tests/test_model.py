import math

import numpy as np
import pytest

import trim
from model import needlebias_model as model
from model.needlebias_model import Mirror, ModelError

UNIT = (1.25e-6, 5e-6)
LEAK = (2e-9, 8e-9)


def block(unit=UNIT, leak=LEAK):
    all_on = {hi: 35 * unit[hi] for hi in (0, 1)}
    base_only = {hi: 4 * unit[hi] + 31 * leak[hi] for hi in (0, 1)}
    return all_on, base_only


def transistor_curves(curve, outputs=4):
    return {(output, hi): curve[hi].copy() for output in range(outputs) for hi in (0, 1)}


def ramp(start, step_pct=2.0):
    return np.array([start * (1 + step_pct / 100) ** code for code in range(model.TRIM_CODES)])


# mirror

def test_mirror_from_block_gives_back_unit_and_leak():
    mirror = model.mirror_from_block(*block())
    assert mirror.i_unit == (pytest.approx(1.25e-6, rel=1e-12), pytest.approx(5e-6, rel=1e-12))
    assert mirror.i_leak == (pytest.approx(2e-9, rel=1e-9), pytest.approx(8e-9, rel=1e-9))


def test_mirror_from_block_rounding_clamps_and_deficit_fails():
    all_on, base_only = block(leak=(-0.5e-3 * UNIT[0], 0.0))
    assert model.mirror_from_block(all_on, base_only).i_leak == (0.0, 0.0)
    all_on, base_only = block(leak=(0.0, -2e-3 * UNIT[1]))
    with pytest.raises(ModelError):
        model.mirror_from_block(all_on, base_only)


def test_mirror_from_block_missing_range_fails():
    all_on, base_only = block()
    with pytest.raises(ModelError):
        model.mirror_from_block({0: all_on[0]}, base_only)
    with pytest.raises(ModelError):
        model.mirror_from_block(all_on, {0: base_only[0], 1: math.nan})


def test_mirror_rejects_bad_currents():
    for unit, leak in [((0.0, 5e-6), LEAK), ((1.25e-6, math.nan), LEAK),
                       (UNIT, (-1e-9, 0.0)), (UNIT, (0.0, 5e-6)), (UNIT, (0.0,))]:
        with pytest.raises(ModelError):
            Mirror(unit, leak)


def test_output_current_counts_on_and_leaking_units():
    mirror = Mirror(UNIT, LEAK)
    assert model.output_current(mirror, 0, 0) == pytest.approx(4 * 1.25e-6 + 31 * 2e-9)
    assert model.output_current(mirror, 31, 1) == pytest.approx(35 * 5e-6)
    assert model.output_current(mirror, 10, 1) == pytest.approx(14 * 5e-6 + 21 * 8e-9)


def test_curve_rows_are_ranges():
    found = model.curve(Mirror(UNIT, LEAK))
    assert found.shape == (2, 32)
    assert found[0, 31] == pytest.approx(35 * 1.25e-6)
    assert found[1, 0] == pytest.approx(4 * 5e-6 + 31 * 8e-9)
    assert model.range_ratio(Mirror(UNIT, LEAK)) == pytest.approx(4.0)


def test_output_current_bad_code_or_range_fails():
    mirror = Mirror(UNIT, LEAK)
    for code, hi in [(32, 0), (-1, 0), (1.0, 0), (True, 0), (5, 2)]:
        with pytest.raises(ModelError):
            model.output_current(mirror, code, hi)


# curve error

def test_curve_error_of_scaled_curve():
    curve = model.curve(Mirror(UNIT, LEAK))
    assert model.curve_error_pct(1.02 * curve, transistor_curves(curve)) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.03, 1.01), (1.01, 1.03), (0.97, 1.01), (1.01, 0.97)])
def test_curve_error_worst_both_orders(first, second):
    curve = model.curve(Mirror(UNIT, LEAK))
    curves = transistor_curves(curve)
    curves[(0, 0)][0] = curve[0, 0] / first
    curves[(3, 1)][31] = curve[1, 31] / second
    assert model.curve_error_pct(curve, curves) == pytest.approx(3.0, abs=1e-9)


def test_curve_error_garbled_input_fails():
    curve = model.curve(Mirror(UNIT, LEAK))
    missing = transistor_curves(curve)
    del missing[(2, 1)]
    short = transistor_curves(curve)
    short[(1, 0)] = short[(1, 0)][:31]
    with_nan = transistor_curves(curve)
    with_nan[(0, 1)][7] = math.nan
    negative = transistor_curves(curve)
    negative[(3, 0)][4] = -negative[(3, 0)][4]
    for curves in (missing, short, with_nan, negative, {}):
        with pytest.raises(ModelError):
            model.curve_error_pct(curve, curves)
    with pytest.raises(ModelError):
        model.curve_error_pct(curve[:, :31], transistor_curves(curve))


# trim

def test_trim_conductances_follow_one_over_r():
    resistances = 10e3 * (1 + 0.04 * np.arange(16))
    conductances = model.trim_conductances(120e-6, 5, resistances)
    assert conductances[5] == pytest.approx(120e-6)
    assert conductances[0] == pytest.approx(144e-6)
    assert conductances[15] == pytest.approx(90e-6)
    # G(c) = 144 uS / (1 + 0.04 c): 105.9 uS at code 9, 102.9 uS at code 10
    assert model.production_trim_code(120e-6, 5, resistances, 103.08e-6) == 10


def test_trim_tie_picks_lower_code_both_directions():
    # G = 2 ** code, then 2 ** (15 - code): a goal of 12 lies 4 from 8 and from 16
    falling_resistance = 2.0 ** -np.arange(16)
    assert model.production_trim_code(1.0, 0, falling_resistance, 12.0) == 3
    rising_resistance = falling_resistance[::-1]
    assert model.production_trim_code(1.0, 15, rising_resistance, 12.0) == 11


def test_trim_matches_bench_pick_code():
    resistances = 10e3 * (1 + 0.04 * np.arange(16))
    conductances = model.trim_conductances(120e-6, 5, resistances)
    for goal in np.linspace(85e-6, 150e-6, 27):
        assert model.production_trim_code(120e-6, 5, resistances, goal) == trim.pick_code(conductances.tolist(), goal)


def test_trim_garbled_input_fails():
    resistances = 10e3 * (1 + 0.04 * np.arange(16))
    with_nan = resistances.copy()
    with_nan[3] = math.nan
    negative = resistances.copy()
    negative[9] = -negative[9]
    for values in (resistances[:15], with_nan, negative):
        with pytest.raises(ModelError):
            model.trim_conductances(120e-6, 5, values)
    for g, code in [(0.0, 5), (math.nan, 5), (120e-6, 16), (120e-6, -1)]:
        with pytest.raises(ModelError):
            model.trim_conductances(g, code, resistances)
    with pytest.raises(ModelError):
        model.production_trim_code(120e-6, 5, resistances, -100e-6)


# mismatch

def test_unit_sigma_known_answer():
    currents = [0.99e-6, 1.01e-6] * 5
    assert model.unit_sigma(currents) == pytest.approx(0.01 * math.sqrt(10 / 9))


def test_unit_sigma_garbled_fails():
    for currents in ([1e-6] * 9, [1e-6] * 9 + [math.nan], [1e-6] * 9 + [0.0]):
        with pytest.raises(ModelError):
            model.unit_sigma(currents)


def test_match_sigma_known_answer():
    assert model.match_sigma_pct(0.01, 12) == pytest.approx(100 * math.sqrt(2) * 0.01 / 4)
    assert model.match_sigma_pct(0.01, 0) == pytest.approx(100 * math.sqrt(2) * 0.01 / 2)
    for sigma, code in [(-0.01, 12), (0.01, 32), (math.nan, 12)]:
        with pytest.raises(ModelError):
            model.match_sigma_pct(sigma, code)


# noise

def test_output_noise_units_alone():
    # code 4: 8 units at the output
    assert model.output_noise(4, 0, (1e-12, 3e-12), 0.0) == pytest.approx(4 * 1e-12)
    assert model.output_noise(4, 1, (1e-12, 3e-12), 0.0) == pytest.approx(math.sqrt(40) * 3e-12)


def test_output_noise_reference_alone():
    # code 12: 16 units, mirrored from 8 slices or from 2
    assert model.output_noise(12, 0, (0.0, 0.0), 1e-12) == pytest.approx(2e-12)
    assert model.output_noise(12, 1, (0.0, 0.0), 1e-12) == pytest.approx(8e-12)


def test_output_noise_reference_rolled_off():
    # the reference side at half its DC gain, the output's own units untouched
    assert model.output_noise(12, 0, (0.0, 0.0), 1e-12, reference_gain=0.5) == pytest.approx(1e-12)
    rolled = model.output_noise(12, 0, (1e-12, 1e-12), 0.0, reference_gain=0.5)
    assert rolled == pytest.approx(math.sqrt(0.25 * 4 * 8 * 1e-24 + 16 * 1e-24))


def test_output_noise_bad_gain_fails():
    for gain in (0.0, -0.5, 2.5, math.nan):
        with pytest.raises(ModelError):
            model.output_noise(12, 0, (1e-12, 1e-12), 1e-12, reference_gain=gain)


def test_output_noise_bad_input_fails():
    for code, hi, unit, reference in [(32, 0, (1e-12, 1e-12), 0.0), (4, 2, (1e-12, 1e-12), 0.0),
                                      (4, 0, (1e-12,), 0.0), (4, 0, (-1e-12, 1e-12), 0.0),
                                      (4, 0, (1e-12, 1e-12), math.nan)]:
        with pytest.raises(ModelError):
            model.output_noise(code, hi, unit, reference)


# trim spread

def glitched():
    # codes 6, 7 and 8 out of order, as in a network that is not monotonic
    conductances = ramp(80e-6)
    conductances[[6, 7, 8]] = conductances[[7, 8, 6]]
    return conductances


@pytest.mark.parametrize("conductances, nominal", [(ramp(80e-6), 9), (ramp(80e-6)[::-1], 6), (glitched(), 8)])
def test_code_probabilities_tiny_sigma_on_nominal_code(conductances, nominal):
    probabilities = model.code_probabilities(conductances, conductances[nominal], 1e-4)
    assert probabilities[nominal] == pytest.approx(1.0, abs=1e-9)
    assert probabilities.sum() == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("conductances, lower", [(ramp(80e-6), 7), (ramp(80e-6)[::-1], 7)])
def test_code_probabilities_goal_midway_splits_in_half(conductances, lower):
    goal = (conductances[lower] + conductances[lower + 1]) / 2
    probabilities = model.code_probabilities(conductances, goal, 1e-4)
    assert probabilities[lower] == pytest.approx(0.5, abs=1e-9)
    assert probabilities[lower + 1] == pytest.approx(0.5, abs=1e-9)


def test_code_probabilities_known_share():
    # 2 % steps: code 9 holds 1 + d from 1 / 1.01 to 1.02 / 1.01, +-0.99 sigma at 1 %
    conductances = ramp(80e-6)
    probabilities = model.code_probabilities(conductances, conductances[9], 0.01)
    assert probabilities[9] == pytest.approx(math.erf(1 / 1.01 / math.sqrt(2)), rel=1e-9)
    assert probabilities[8] == pytest.approx(probabilities[10], rel=0.05)


@pytest.mark.parametrize("conductances", [ramp(80e-6), ramp(80e-6)[::-1]])
def test_code_probabilities_agree_with_sampled_dies(conductances):
    goal = conductances[12]
    scales = 1 + 0.05 * np.random.default_rng(7).standard_normal(20000)
    picks = [min(range(16), key=lambda code: (abs(conductances[code] * scale - goal), code)) for scale in scales]
    sampled = np.bincount(picks, minlength=16) / scales.size
    probabilities = model.code_probabilities(conductances, goal, 0.05)
    assert np.max(np.abs(probabilities - sampled)) < 0.01
    assert model.end_share(probabilities) == pytest.approx(sampled[0] + sampled[15], abs=0.01)


def test_code_probabilities_bad_input_fails():
    conductances = ramp(80e-6)
    flat = conductances.copy()
    flat[4] = flat[5]
    for values, goal, sigma in [(conductances[:15], 100e-6, 0.01), (flat, 100e-6, 0.01),
                                (conductances, -100e-6, 0.01), (conductances, 100e-6, 0.0)]:
        with pytest.raises(ModelError):
            model.code_probabilities(values, goal, sigma)


def test_end_share_known_answer_and_bad_sums():
    shares = np.zeros(16)
    shares[[0, 7, 15]] = (0.1, 0.6, 0.3)
    assert model.end_share(shares) == pytest.approx(0.4)
    for values in (shares * 0.9, shares[:15], np.where(shares == 0.6, -0.6, shares) + 1.2 / 16):
        with pytest.raises(ModelError):
            model.end_share(values)


def test_rescale_units_by_range():
    mirror = model.Mirror((1e-6, 4e-6), (1e-9, 2e-9))
    scaled = model.rescale_units(mirror, {0: 1.02, 1: 0.5})
    assert scaled.i_unit == pytest.approx((1.02e-6, 2e-6))
    assert scaled.i_leak == mirror.i_leak
    for factors in ({0: 1.0}, {0: 1.0, 1: 0.0}, {0: math.nan, 1: 1.0}):
        with pytest.raises(ModelError):
            model.rescale_units(mirror, factors)


def test_code_moments_known_answer():
    shares = np.zeros(16)
    shares[[3, 5]] = 0.5
    assert model.code_moments(shares) == pytest.approx((4.0, 1.0))
    shares = np.zeros(16)
    shares[[12, 2]] = [0.75, 0.25]
    assert model.code_moments(shares) == pytest.approx((9.5, math.sqrt(18.75)))
    with pytest.raises(ModelError):
        model.code_moments(np.full(16, 0.1))
