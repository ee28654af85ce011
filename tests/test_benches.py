import numpy as np
import pytest

import gmid
import main as main_bench
import size
import startup
from conftest import CASES
from measure import MeasureError


def test_size_from_gm_id_and_from_width():
    table = gmid.load(CASES / "gmid_linear.csv")
    # gm/ID 20 at L = 1 um is 3.5 A/m, so 7 uA needs 2 um
    result = size.size(table, {"current": 7e-6, "length": 1.0, "gm_id": 20})
    assert result["width"] == pytest.approx(2.0)
    assert result["vgs"] == pytest.approx(0.325)
    fixed = size.size(table, {"current": 7e-6, "length": 1.0, "width": 2.0})
    assert fixed["gm_id"] == pytest.approx(20)


def startup_columns(final_currents, tau=1e-6):
    time = np.linspace(0, 30e-6, 3001)
    supply = np.minimum(time / 10e-6, 1) * 1.2
    columns = [time, supply]
    for final in final_currents:
        on = np.clip(time - 9e-6, 0, None)
        columns.append(-final * (1 - np.exp(-on / tau)))
    return np.column_stack(columns)


def test_startup_settling_known_answer():
    # supply reaches 1.08 V at 9 us, where each output starts, so 1% takes tau ln(100)
    columns = startup_columns([5e-6] * 4)
    assert startup.settling(columns, 5e-6) == pytest.approx(4.605e-6, rel=0.01)


def test_startup_slowest_output_both_orders():
    slow = np.column_stack([startup_columns([5e-6] * 4)[:, :5], startup_columns([5e-6], tau=2e-6)[:, 2]])
    reordered = slow[:, [0, 1, 5, 3, 4, 2]]
    assert startup.settling(slow, 5e-6) == pytest.approx(9.21e-6, rel=0.01)
    assert startup.settling(reordered, 5e-6) == startup.settling(slow, 5e-6)


def test_startup_dead_output_gets_remaining_time():
    columns = startup_columns([5e-6, 5e-6, 5e-6, 0.1e-6])
    assert startup.settling(columns, 5e-6) == pytest.approx(21e-6, rel=1e-3)


def test_startup_supply_never_good_fails():
    columns = startup_columns([5e-6] * 4)
    columns[:, 1] *= 0.5
    with pytest.raises(MeasureError):
        startup.settling(columns, 5e-6)


def main_columns(scale=None):
    time = np.arange(0, 64e-6, 0.05e-6)
    columns = [time]
    for output in range(4):
        current = np.zeros_like(time)
        for hi, code, start in main_bench.STATES:
            factor = (scale or {}).get((output, hi, code), 1.0)
            current[(time >= start) & (time < start + main_bench.HOLD)] = -main_bench.nominal(hi, code) * factor
        columns.append(current)
    return np.column_stack(columns)


def test_main_errors_known_answer():
    currents = main_bench.state_currents(main_columns({(2, 1, 31): 1.02}))
    assert currents[(0, 0, 12)] == pytest.approx(20e-6)
    assert currents[(2, 1, 31)] == pytest.approx(175e-6 * 1.02)
    absolute, ratio = main_bench.errors(currents)
    assert absolute == pytest.approx(2.0)
    assert ratio == pytest.approx(2.0)


def test_main_ratio_uses_own_reference():
    # out1 runs 3% high everywhere: an absolute error, but no ratio error
    scale = {(1, hi, code): 1.03 for hi, code, _ in main_bench.STATES}
    absolute, ratio = main_bench.errors(main_bench.state_currents(main_columns(scale)))
    assert absolute == pytest.approx(3.0)
    assert ratio == pytest.approx(0.0, abs=1e-9)


def test_main_short_record_fails():
    with pytest.raises(MeasureError):
        main_bench.state_currents(main_columns()[:500])
