import math

import numpy as np
import pytest

import measure
from conftest import CASES
from measure import MeasureError


# settling

def test_first_order_settling_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    signal = 10e-6 * (1 - np.exp(-time / 1e-6))
    # within 1% after tau ln(100) = 4.605 us
    assert measure.settle_time(time, signal) == pytest.approx(4.605e-6, rel=2e-3)
    assert measure.settle_time(time, signal, start=1e-6) == pytest.approx(3.605e-6, rel=2e-3)


def test_overshoot_counts_last_exit():
    time = np.linspace(0, 20e-6, 20001)
    signal = 1 - np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 2e-6)
    late = measure.settle_time(time, signal)
    # the first entry into the band comes well before the last exit
    first_inside = time[np.nonzero(np.abs(signal - signal[-1]) <= 0.01)[0][0]]
    assert late > 2 * first_inside
    envelope = 2e-6 * math.log(100)
    assert 0.75 * envelope < late <= envelope


def test_falling_signal_and_band():
    time = np.linspace(0, 10e-6, 10001)
    signal = 2 + 3 * np.exp(-time / 1e-6)
    assert measure.settle_time(time, signal) == pytest.approx(1e-6 * math.log(300 / 2), rel=2e-3)
    assert measure.settle_time(time, signal, band=0.1) == pytest.approx(1e-6 * math.log(30 / 2), rel=2e-3)


def test_unsettled_signal_gives_remaining_time():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(time, np.ones(101), start=2e-6, final=2.0) == pytest.approx(8e-6)


@pytest.mark.parametrize("time, signal", [([0, 1e-6], [1.0]), ([0, 1e-6, 2e-6], [1, math.nan, 1]),
                                          ([0, 2e-6, 1e-6], [1, 1, 1]), ([], []), ("abc", "def")])
def test_settling_garbled_input_fails(time, signal):
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal)


def test_settling_zero_final_fails():
    with pytest.raises(MeasureError):
        measure.settle_time([0, 1, 2], [1, 0.5, 0])


def test_crossing_time():
    assert measure.crossing_time([0, 1, 2, 3], [0, 0.5, 1.0, 1.5], 1.08) == pytest.approx(2.16)
    with pytest.raises(MeasureError):
        measure.crossing_time([0, 1], [0, 0.5], 1.08)


def test_last_fall():
    # the second fall counts, not the first; a rise through the level is no fall
    time = [0, 1, 2, 3, 4, 5, 6]
    assert measure.last_fall(time, [1.0, 0.0, 0.0, 1.0, 0.5, 0.0, 0.0], 0.25) == pytest.approx(4.5)
    assert measure.last_fall(time, [0.0, 0.0, 0.0, 0.0, 0.5, 1.0, 1.0], 0.25) is None
    # still at the level at the last point
    assert measure.last_fall(time[:5], [1.0, 0.0, 0.0, 1.0, 0.25], 0.25) is None
    with pytest.raises(MeasureError):
        measure.last_fall(time, [0.0] * 7, 0.25)
    with pytest.raises(MeasureError):
        measure.last_fall(time, [1.0, float("nan"), 0.0, 0.0, 0.0, 0.0, 0.0], 0.25)


# DNL

def test_dnl_known_answer():
    currents = np.arange(32, dtype=float)
    currents[16:] += 0.3            # one step 0.3 LSB too wide at 15 to 16
    currents *= 1.25e-6
    values = measure.dnl(currents)
    lsb_scale = 31 / (31 + 0.3)
    assert values[15] == pytest.approx(1.3 * lsb_scale - 1)
    assert values[0] == pytest.approx(lsb_scale - 1)
    assert measure.worst_dnl([currents]) == pytest.approx(1.3 * lsb_scale - 1)


def test_dnl_scale_free():
    # a curve at twice the current has the same DNL
    currents = np.array([5.0, 6.0, 7.5, 8.0, 9.0])
    assert np.allclose(measure.dnl(currents), measure.dnl(2 * currents))
    assert measure.dnl(currents)[1] == pytest.approx(1.5 / 1.0 - 1)


def test_worst_dnl_both_orders():
    good = np.arange(32.0)
    bad = np.arange(32.0)
    bad[20:] -= 0.4
    assert measure.worst_dnl([good, bad]) == measure.worst_dnl([bad, good])
    assert measure.worst_dnl([good, bad]) > 0.35
    assert measure.worst_abs([0.1, -0.3]) == measure.worst_abs([-0.3, 0.1]) == pytest.approx(0.3)


@pytest.mark.parametrize("curve", [[1.0, 2.0], [3.0, 2.0, 1.0], [1.0, float("nan"), 3.0], ["a", "b", "c"]])
def test_dnl_garbled_fails(curve):
    with pytest.raises(MeasureError):
        measure.dnl(curve)


def test_worst_dnl_empty_fails():
    with pytest.raises(MeasureError):
        measure.worst_dnl([])
    with pytest.raises(MeasureError):
        measure.worst_abs([])


# loop from the Tian probe

def tian_runs(ratio_of):
    """Synthetic Tian runs of a loop: an inverting transconductor gm(s) from x into a,
    output conductance go at a and input conductance gi at x."""
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gm, go, gi = ratio_of(s)
    # voltage run: go va + gm vx = -i, i = gi vx, vx = va + 1
    va = -(gm + gi) / (go + gm + gi)
    # current run: va = vx = v, -i = (go + gm) v, i + 1 = gi v
    v = 1 / (go + gm + gi)
    current = -(go + gm) * v
    return frequency, va, current


def two_pole(s):
    gm = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    return gm, 1e-6 * (1 + s / (2 * np.pi * 1e3)), 0 * s + 1e-6


def test_return_ratio_matches_known_loop():
    frequency, va, current = tian_runs(two_pole)
    s = 2j * np.pi * frequency
    gm, go, gi = two_pole(s)
    ratio = measure.return_ratio(va, current)
    assert np.allclose(ratio, gm / (go + gi), rtol=1e-9)


def test_loop_figures_of_two_pole_loop():
    frequency, va, current = tian_runs(two_pole)
    figures = measure.loop_figures(frequency, measure.return_ratio(va, current))
    # T = 500 / ((1 + s/p1)(1 + s/p2)), p1 = 2 kHz (go + gi doubles 1 kHz), p2 = 1 MHz
    assert figures["negative"] == 1
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    w = np.linspace(1e5, 1e6, 200001)
    mag = 500 / np.sqrt((1 + (w / 2e3) ** 2) * (1 + (w / 1e6) ** 2))
    ugf = w[np.argmin(np.abs(mag - 1))]
    pm = 180 - math.degrees(math.atan(ugf / 2e3) + math.atan(ugf / 1e6))
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_swapped_polarity_is_caught():
    frequency, va, current = tian_runs(lambda s: tuple(-x if i == 0 else x for i, x in enumerate(two_pole(s))))
    ratio = measure.return_ratio(va, current)
    assert ratio[0].real < 0
    figures = measure.loop_figures(frequency, ratio)
    assert figures["negative"] == 0
    assert figures["pm_deg"] == measure.FAILING_PM_DEG


def test_latched_loop_is_not_negative():
    # positive but below one at low frequency: the amplifier sits against a rail
    frequency = np.logspace(0, 9, 91)
    figures = measure.loop_figures(frequency, 0.4 / (1 + 1j * frequency / 1e3))
    assert figures["negative"] == 0
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.4), abs=0.01)
    figures = measure.loop_figures(frequency, 4.0 / (1 + 1j * frequency / 1e3))
    assert figures["negative"] == 1


def test_no_unity_crossing_fails_the_margin():
    frequency = np.logspace(0, 9, 91)
    figures = measure.loop_figures(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    assert figures["pm_deg"] == measure.FAILING_PM_DEG
    assert math.isnan(figures["ugf_hz"])


def test_fit_finds_second_pole_and_zero():
    frequency = np.logspace(0, 8, 801)
    s = 2j * np.pi * frequency
    ratio = 1000 * (1 + s / (2 * np.pi * 5e6)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))
    p1, p2, z = measure.fit_poles_zero(frequency, ratio, 2e7)
    assert p1 == pytest.approx(1e3, rel=0.01)
    assert p2 == pytest.approx(2e6, rel=0.01)
    assert z == pytest.approx(5e6, rel=0.01)
    right = 1000 * (1 - s / (2 * np.pi * 5e6)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))
    assert measure.fit_poles_zero(frequency, right, 2e7)[2] == pytest.approx(-5e6, rel=0.01)


@pytest.mark.parametrize("va, current", [([1, 2], [1]), ([1, np.nan], [1, 2]), ([1], [1])])
def test_tian_garbled_fails(va, current):
    with pytest.raises(MeasureError):
        measure.return_ratio(va, current)


def test_loop_figures_garbled_fails():
    with pytest.raises(MeasureError):
        measure.loop_figures([1, 10, 5], [10, 5, 1])
    with pytest.raises(MeasureError):
        measure.loop_figures([1, 10], [10, np.inf])


# ngspice output

def test_figures_from_log():
    text = "pm_deg = 61.5\n trim_code = 8\nno figure here\nvalue = abc\nugf_mhz = 1.2e+00\n"
    assert measure.figures_from_log(text) == {"pm_deg": [61.5], "trim_code": [8.0], "ugf_mhz": [1.2]}


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-6 2.0\n")
    assert measure.read_columns(path, 2).tolist() == [[0.0, 1.0], [1e-6, 2.0]]
    path.write_text(" 0.0 1.0\n 1e-6\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path)
    path.write_text("time v(out)\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path)
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "gmid_linear.csv", 7)


# averages over time

def test_window_mean_weights_by_time():
    # crowded points on a short spike must not outweigh the flat part
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(1.0001e-6, 1.0009e-6, 50), [1.001e-6, 2e-6]])
    signal = np.where((time > 1e-6) & (time < 1.001e-6), 5.0, 1.0)
    assert measure.window_mean(time, signal, 0, 2e-6) == pytest.approx(1.0, abs=0.003)
    assert np.mean(signal) > 3


def test_window_mean_known_answer():
    time = np.linspace(0, 4e-6, 401)
    ramp = time * 1e6
    assert measure.window_mean(time, ramp, 1e-6, 3e-6) == pytest.approx(2.0)
    # the window's ends lie between samples
    assert measure.window_mean(time, ramp, 1.005e-6, 2.005e-6) == pytest.approx(1.505)


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-6), (1e-6, 5e-6), (2e-6, 1e-6), (1.0001e-6, 1.0002e-6)])
def test_window_mean_bad_window_fails(start, stop):
    time = np.linspace(0, 4e-6, 41)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.ones(41), start, stop)


def test_window_mean_garbled_fails():
    with pytest.raises(MeasureError):
        measure.window_mean([0, 2, 1], [1, 1, 1], 0, 1)
    with pytest.raises(MeasureError):
        measure.window_mean([0, 1, 2], [1, np.nan, 1], 0, 2)


def square_wave(time, period, low=-1.0, high=1.0):
    return np.where((time % period) < period / 2, high, low)


def test_period_mean_removes_the_ripple():
    period = 250e-9
    time = np.linspace(0, 10e-6, 20001)
    signal = 3.0 + square_wave(time, period)
    grid, mean = measure.period_mean(time, signal, period)
    assert np.allclose(mean, 3.0, atol=0.02)
    assert grid[0] == pytest.approx(period / 2)
    assert grid[-1] == pytest.approx(10e-6 - period / 2, abs=period / 100)


def test_period_mean_keeps_a_step_within_half_a_period():
    period = 250e-9
    time = np.linspace(0, 10e-6, 20001)
    signal = np.where(time >= 5e-6, 2.0, 1.0) + 0.5 * square_wave(time, period)
    grid, mean = measure.period_mean(time, signal, period)
    assert np.allclose(mean[grid <= 5e-6 - period / 2], 1.0, atol=0.01)
    assert np.allclose(mean[grid >= 5e-6 + period / 2], 2.0, atol=0.01)
    # the ramp through the step is centred on it
    assert np.interp(5e-6, grid, mean) == pytest.approx(1.5, abs=0.02)


def edge_record(period=250e-9, periods=12, rise=0.2113, fall=0.5371, edge=1e-12, low=1.0, high=3.0):
    """A pulse train with 1 ps edges, sampled coarsely on the flats and crowded at the edges.

    Returns time, signal and the exact one-period mean."""
    crowd = np.array([0, 1e-12, 3e-12, 10e-12, 40e-12, 0.2e-9, 1e-9, 4e-9])
    points = [np.arange(0, periods * period, 37e-9)]
    for number in range(periods):
        for start in (rise, fall):
            at = (number + start) * period
            points += [at - crowd, at + edge + crowd]
    time = np.unique(np.clip(np.concatenate(points + [[periods * period]]), 0, periods * period))
    vertices = [(0.0, low)]
    for number in range(periods):
        vertices += [((number + rise) * period, low), ((number + rise) * period + edge, high),
                     ((number + fall) * period, high), ((number + fall) * period + edge, low)]
    vertices.append((periods * period, low))
    signal = np.interp(time, *zip(*vertices))
    return time, signal, low + (high - low) * (fall - rise)


def test_period_mean_exact_with_fast_edges():
    period = 250e-9
    time, signal, exact = edge_record(period)
    centres, mean = measure.period_mean(time, signal, period)
    assert np.allclose(mean, exact, rtol=1e-9, atol=0)
    assert exact == pytest.approx(1.6516)
    # swapped edges: high where it was low
    _, swapped, other = edge_record(period, low=3.0, high=1.0)
    assert other == pytest.approx(2.3484)
    assert np.allclose(measure.period_mean(time, swapped, period)[1], other, rtol=1e-9, atol=0)


def test_period_mean_of_a_ramp_on_an_uneven_grid():
    period = 250e-9
    generator = np.random.default_rng(7)
    time = np.unique(np.concatenate([[0, 3e-6], generator.uniform(0, 3e-6, 400)]))
    signal = 2.0 + 3e5 * time
    centres, mean = measure.period_mean(time, signal, period)
    assert centres[0] == pytest.approx(period / 2)
    assert centres[-1] == pytest.approx(3e-6 - period / 2)
    inner = time[(time > period / 2) & (time < 3e-6 - period / 2)]
    assert np.array_equal(centres[1:-1], inner)
    assert np.allclose(mean, 2.0 + 3e5 * centres, rtol=1e-12, atol=0)


@pytest.mark.parametrize("time, signal, period", [
    (np.linspace(0, 1e-6, 101), np.ones(101), 0.6e-6),
    (np.linspace(0, 1e-6, 101), np.ones(101), 0),
    (np.linspace(0, 1e-6, 101), np.ones(101), -0.1e-6),
    (np.linspace(0, 1e-6, 101), np.ones(101), math.nan),
    (np.linspace(0, 1e-6, 101)[::-1], np.ones(101), 0.1e-6),
    (np.linspace(0, 1e-6, 101), np.ones(100), 0.1e-6),
    (np.linspace(0, 1e-6, 101), np.where(np.arange(101) == 50, math.nan, 1.0), 0.1e-6),
    (np.concatenate([np.linspace(0, 0.5e-6, 51), np.linspace(0.5e-6, 1e-6, 51)]), np.ones(102), 0.1e-6),
    ("abc", "def", 0.1e-6),
])
def test_period_mean_short_or_garbled_fails(time, signal, period):
    with pytest.raises(MeasureError):
        measure.period_mean(time, signal, period)
