import math

import numpy as np
import pytest

import comply
import dnl
import iq
import loop
import match
import noise
import rangesw
import runner
from measure import MeasureError


def square_wave(time, period=runner.DATA_PERIOD):
    return np.where((time % period) < period / 2, 1.0, -1.0)


# dnl: columns of code, range and four currents

def dnl_columns(bump=None):
    rows = []
    for range_bit in (0, 1):
        for code in range(dnl.CODES):
            currents = [(4 + code) * 1.25e-6 * (4 if range_bit else 1)] * 4
            if bump and (range_bit, code) == bump[:2]:
                currents[bump[2]] += bump[3]
            rows.append([code, range_bit] + [-value for value in currents])
    return np.array(rows)


def test_dnl_curves_read_columns_in_place():
    found = dnl.curves(dnl_columns(bump=(1, 10, 2, 2.5e-6)))
    assert found[(0, 0)][0] == pytest.approx(5e-6)
    assert found[(3, 1)][31] == pytest.approx(175e-6)
    # half an LSB of 5 uA on out2 at code 10, high range, and nowhere else
    worst = dnl.worst_by_curve(found)
    assert worst[(2, 1)] == pytest.approx(0.5, rel=0.02)
    assert worst[(2, 0)] == pytest.approx(0.0, abs=1e-9)
    assert worst[(1, 1)] == pytest.approx(0.0, abs=1e-9)


def test_dnl_worst_both_orders():
    first = dnl.worst_by_curve(dnl.curves(dnl_columns(bump=(0, 5, 0, 0.3e-6))))
    second = dnl.worst_by_curve(dnl.curves(dnl_columns(bump=(0, 5, 3, 0.3e-6))))
    assert max(first.values()) == pytest.approx(max(second.values()))
    assert first[(0, 0)] == pytest.approx(second[(3, 0)])


def test_dnl_swapped_ranges_fail():
    columns = dnl_columns()
    columns[:, 1] = 1 - columns[:, 1]
    with pytest.raises(MeasureError):
        dnl.curves(columns)


def test_dnl_garbled_columns_fail():
    columns = dnl_columns()
    with pytest.raises(MeasureError):
        dnl.curves(columns[:, :5])
    with pytest.raises(MeasureError):
        dnl.curves(columns[:-1])
    shuffled = columns.copy()
    shuffled[[3, 4]] = shuffled[[4, 3]]
    with pytest.raises(MeasureError):
        dnl.curves(shuffled)


def test_dnl_sweep_uses_the_trim_code():
    corner = type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice"})()
    lines = dnl.sweep_lines(corner, 13, "x")
    trims = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("vtrim_")}
    assert trims == {"vtrim_0": "1.2", "vtrim_1": "0", "vtrim_2": "1.2", "vtrim_3": "1.2"}
    assert sum(line.startswith("rcode") for line in lines) == 20


# comply: compliance over the sweep of out0

def test_compliance_known_answer():
    voltage = np.linspace(0.3, 1.0, 36)
    current = 175e-6 * (1 + 0.01 * (voltage - 1.0) / 0.7)
    change, top = comply.compliance(voltage, current)
    assert top == pytest.approx(175e-6)
    assert change == pytest.approx(1.0, rel=1e-3)


def test_compliance_dip_in_the_middle_counts():
    voltage = np.linspace(0.3, 1.0, 36)
    current = np.full(36, 100e-6)
    current[10] = 97e-6
    assert comply.compliance(voltage, current)[0] == pytest.approx(3.0)
    assert comply.compliance(voltage, current[::-1])[0] == pytest.approx(3.0)


def test_compliance_dead_output_fails():
    with pytest.raises(MeasureError):
        comply.compliance(np.linspace(0.3, 1.0, 5), np.zeros(5))


def comply_columns():
    rows = []
    for code in range(comply.CODES):
        for voltage in np.linspace(0.3, 1.0, 36):
            rows.append([voltage, code, -(150e-6 + 3e-6 * code)])
    return np.array(rows)


def test_comply_curves_and_garbled_sweep():
    found = comply.curves(comply_columns())
    assert found[4][1][0] == pytest.approx(162e-6)
    with pytest.raises(MeasureError):
        comply.curves(comply_columns()[:, :2])
    with pytest.raises(MeasureError):
        comply.curves(comply_columns()[36:])


def test_comply_log_check():
    comply.check_log("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
    with pytest.raises(MeasureError):
        comply.check_log("Doing analysis at TEMP = 0.0\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        comply.check_log("")


# match: one pair a sample

def test_match_pairs_cycle_through_every_output():
    pairs = [match.pair_for(seed) for seed in range(1, 31)]
    assert pairs[:6] == [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
    assert all(pairs.count(pair) == 5 for pair in set(pairs))
    assert match.pair_for("") == (0, 1)
    assert match.pair_for(" 7 ") == (0, 1)


@pytest.mark.parametrize("seed", ["0", "-3", "x", "1.5"])
def test_match_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        match.pair_for(seed)


def test_match_delta_known_answer_both_orders():
    values = [20e-6, 20.2e-6, 19.8e-6, 20e-6]
    assert match.delta_pct(values, (1, 2)) == pytest.approx(100 * 0.4 / 20)
    assert match.delta_pct(values, (2, 1)) == pytest.approx(-100 * 0.4 / 20)
    assert match.delta_pct(values, (0, 3)) == pytest.approx(0.0)
    assert match.delta_pct(values, (0, 1)) == pytest.approx(-100 * 0.2 / 20.1)


@pytest.mark.parametrize("values", [[20e-6] * 3, [20e-6, 20e-6, 20e-6, math.nan], [20e-6, 20e-6, 20e-6, 1e-6],
                                    [20e-6, 20e-6, 20e-6, 50e-6], [20e-6, 20e-6, 20e-6, "20e-6"]])
def test_match_garbled_currents_fail(values):
    with pytest.raises(MeasureError):
        match.delta_pct(values, (0, 1))


# loop: the sign of i(vtian)

def tian_runs():
    """Tian runs of an inverting transconductor gm(s) from x into a, as ngspice reports them."""
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gm = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    go, gi = 1e-6 * (1 + s / (2 * np.pi * 1e3)), 1e-6 + 0 * s
    va = -(gm + gi) / (go + gm + gi)
    current_a_to_x = -(go + gm) / (go + gm + gi)
    # ngspice's i(vtian) runs from probe_x through the source to probe_a
    return frequency, va, -current_a_to_x, gm / (go + gi)


def test_loop_probe_ratio_sign():
    frequency, va, i_vtian, expected = tian_runs()
    ratio = loop.probe_ratio(va, i_vtian)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert loop.loop_figures(frequency, ratio)["negative"] == 1
    # a dropped minus sign reads the loop as something else entirely
    assert not np.allclose(loop.probe_ratio(va, -i_vtian), expected, rtol=0.1)


def test_loop_worst_both_orders():
    good = {"pm_deg": 80.0, "negative": 1}
    poor = {"pm_deg": 52.0, "negative": 1}
    latched = {"pm_deg": -180.0, "negative": 0}
    assert loop.worst({8: good, 0: poor, 15: good}) == (52.0, 1)
    assert loop.worst({8: poor, 0: good, 15: good}) == (52.0, 1)
    assert loop.worst({8: good, 0: good, 15: latched}) == (-180.0, 0)
    with pytest.raises(MeasureError):
        loop.worst({})


def test_loop_reads_both_runs(tmp_path):
    frequency, va, i_vtian, expected = tian_runs()
    np.savetxt(tmp_path / "x_voltage.txt", np.column_stack([frequency, va.real, va.imag]))
    np.savetxt(tmp_path / "x_current.txt", np.column_stack([frequency, i_vtian.real, i_vtian.imag]))
    _, ratio, figures = loop.figures_of(tmp_path, "x")
    assert np.allclose(ratio, expected, rtol=1e-6)
    assert figures["negative"] == 1
    np.savetxt(tmp_path / "x_current.txt", np.column_stack([frequency[:-1], i_vtian.real[:-1], i_vtian.imag[:-1]]))
    with pytest.raises(MeasureError):
        loop.figures_of(tmp_path, "x")
    (tmp_path / "x_voltage.txt").unlink()
    with pytest.raises(OSError):
        loop.figures_of(tmp_path, "x")


# noise: code nearest 40 uA, and the spectrum at 1 MHz

def test_noise_nearest_code_both_ranges():
    low = [(4 + code) * 1.25e-6 for code in range(32)]
    high = [4 * value for value in low]
    assert noise.nearest_code(low) == 28
    assert noise.nearest_code(high) == 4
    assert noise.nearest_code([value * 1.03 for value in low]) == 27
    # a tie goes to the lower code
    assert noise.nearest_code([1.0, 3.0] + [100.0] * 30, target=2.0) == 0


def test_noise_worse_range_both_orders():
    assert noise.worst_range({0: (28, 40e-6, 8e-12), 1: (4, 40e-6, 5e-12)}) == pytest.approx(8e-12)
    assert noise.worst_range({0: (28, 40e-6, 5e-12), 1: (4, 40e-6, 8e-12)}) == pytest.approx(8e-12)
    with pytest.raises(MeasureError):
        noise.worst_range({0: (28, 40e-6, 8e-12)})


@pytest.mark.parametrize("currents", [[40e-6] * 31, [40e-6] * 31 + [math.nan], [40e-6] * 31 + [0.0]])
def test_noise_nearest_code_garbled_fails(currents):
    with pytest.raises(MeasureError):
        noise.nearest_code(currents)


def test_noise_at_known_answer():
    hertz = np.logspace(5, 7, 21)
    # 1 nV/rtHz at 1 MHz with a 1/f slope, over 100 Ohm: 10 pA/rtHz
    volts = 1e-9 * np.sqrt(1e6 / hertz)
    assert noise.noise_at(np.column_stack([hertz, volts])) == pytest.approx(10e-12, rel=1e-6)
    assert noise.noise_at(np.column_stack([hertz, volts]), frequency=4e6) == pytest.approx(5e-12, rel=1e-6)


def test_noise_at_garbled_fails():
    hertz = np.logspace(5, 7, 21)
    volts = np.full(21, 1e-9)
    with pytest.raises(MeasureError):
        noise.noise_at(np.column_stack([hertz[::-1], volts]))
    with pytest.raises(MeasureError):
        noise.noise_at(np.column_stack([hertz[:5], volts[:5]]))
    with pytest.raises(MeasureError):
        noise.noise_at(np.column_stack([hertz, -volts]))
    with pytest.raises(MeasureError):
        noise.noise_at(np.column_stack([hertz, volts, volts]))


# iq: time average of the supply

def test_iq_supply_current_known_answer():
    time = np.linspace(0, 20e-6, 8001)
    supply = -(60e-6 + 5e-6 * square_wave(time))
    out0 = -(175e-6 + 2e-6 * square_wave(time))
    total, output = iq.supply_current(np.column_stack([time, supply, out0]))
    assert total == pytest.approx(60e-6, rel=1e-3)
    assert output == pytest.approx(175e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        iq.supply_current(np.column_stack([time, supply]))


def test_iq_loads_stay_off_the_measured_supply():
    corner = type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice"})()
    lines = iq.deck(corner, 8, "x")
    loads = [line for line in lines if line.startswith("xload")]
    assert len(loads) == 4 and all(line.split()[1] == "load" for line in loads)
    assert not any(line.split()[1:3] == ["vdd", "0"] and not line.startswith("vsupply") for line in lines
                   if line and line[0] in "vri")
    assert not any(" vdd " in f" {line} " for line in lines if line.startswith(("r", "vcml")))


# rangesw: settling after each step, with the loads' ripple

def rangesw_columns(tau=0.3e-6, slow_output=None, ripple=0.03):
    time = np.linspace(0, 40e-6, 40001)
    level = np.full_like(time, 20e-6)
    for start, stop, before, after in ((20e-6, 30e-6, 20e-6, 80e-6), (30e-6, 40e-6, 80e-6, 20e-6)):
        inside = time >= start
        level[inside] = after + (before - after) * np.exp(-(time[inside] - start) / tau)
    columns = [time]
    for output in range(4):
        current = level.copy()
        if output == slow_output:
            for start, before, after in ((20e-6, 20e-6, 80e-6), (30e-6, 80e-6, 20e-6)):
                inside = (time >= start) & (time < start + 10e-6)
                current[inside] = after + (before - after) * np.exp(-(time[inside] - start) / (2 * tau))
        columns.append(-current * (1 + ripple * square_wave(time)))
    return np.column_stack(columns)


def test_rangesw_settling_known_answer():
    columns = rangesw_columns()
    # 1% of the final current: ln(60 / 0.8) tau going up, ln(60 / 0.2) tau going down
    up = rangesw.step_settling(columns, 20e-6, 30e-6)
    down = rangesw.step_settling(columns, 30e-6, 40e-6)
    assert up == pytest.approx(0.3e-6 * math.log(60 / 0.8), abs=0.06e-6)
    assert down == pytest.approx(0.3e-6 * math.log(60 / 0.2), abs=0.06e-6)


def test_rangesw_slowest_output_both_orders():
    fast = rangesw.step_settling(rangesw_columns(), 20e-6, 30e-6)
    for output in (0, 3):
        slow = rangesw.step_settling(rangesw_columns(slow_output=output), 20e-6, 30e-6)
        assert slow == pytest.approx(2 * fast, rel=0.1)


def test_rangesw_unsettled_output_gets_the_window():
    columns = rangesw_columns()
    columns[(columns[:, 0] > 29.6e-6) & (columns[:, 0] <= 30e-6), 2] *= 1.05
    assert rangesw.step_settling(columns, 20e-6, 30e-6) > 9e-6


def test_rangesw_garbled_fails():
    with pytest.raises(MeasureError):
        rangesw.step_settling(rangesw_columns()[:, :4], 20e-6, 30e-6)
    with pytest.raises(MeasureError):
        rangesw.step_settling(rangesw_columns()[:100], 20e-6, 30e-6)


# loads on the outputs

def test_cml_loads_are_read_from_the_pin_to_the_pair():
    lines = runner.cml_loads()
    senses = [line.split() for line in lines if line.startswith("vout")]
    assert [words[1:4] for words in senses] == [[f"out{k}", f"tail{k}", "dc"] for k in range(4)]
    loads = [line.split() for line in lines if line.startswith("xload")]
    assert all(words[1:4] == ["vdd", "0", f"tail{k}"] for k, words in enumerate(loads))
    data = next(line for line in lines if line.startswith("vcml_data"))
    period = float(data.split("pulse(")[1].rstrip(")").split()[6])
    assert period == pytest.approx(runner.DATA_PERIOD)
