import numpy as np
import pytest

import gmid
import main as main_bench
import runner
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


def bypass_gate(time, opens, rate=0.1e6):
    """A bypass gate that follows the supply, then falls at 0.1 V/us through BYPASS_OPEN at `opens`.

    With `opens` None it stays high."""
    gate = np.minimum(time / 10e-6, 1)
    if opens is not None:
        gate = np.clip(np.minimum(gate, startup.BYPASS_OPEN + rate * (opens - time)), 0, None)
    return gate


def startup_columns(final_currents, tau=1e-6, ripple=0.0, stop=30e-6, opens=20e-6):
    """Supply on a 10 us ramp, currents that rise from 9 us with time constant tau, and the bypass gate.

    `ripple` adds a square wave of the data period, as the loads' edges do."""
    time = np.linspace(0, stop, round(stop / 5e-9) + 1)
    supply = np.minimum(time / 10e-6, 1) * 1.2
    columns = [time, supply]
    wave = np.where((time % runner.DATA_PERIOD) < runner.DATA_PERIOD / 2, 1.0, -1.0)
    for final in final_currents:
        on = np.clip(time - 9e-6, 0, None)
        columns.append(-final * (1 - np.exp(-on / tau)) * (1 + ripple * wave))
    columns.append(bypass_gate(time, opens))
    return np.column_stack(columns)


def test_startup_settling_known_answer():
    # supply reaches 1.08 V at 9 us, where each output starts, so 1% takes tau ln(100)
    columns = startup_columns([5e-6] * 4)
    assert startup.settling(columns, 5e-6) == pytest.approx(4.605e-6, rel=0.01)


def test_startup_settling_ignores_the_loads_edges():
    # a 5% ripple at the data period would read as never settled without the period average
    columns = startup_columns([5e-6] * 4, ripple=0.05)
    assert startup.settling(columns, 5e-6) == pytest.approx(4.605e-6, rel=0.02)


def test_startup_slowest_output_both_orders():
    slow = startup_columns([5e-6] * 4)
    slow[:, 5] = startup_columns([5e-6], tau=2e-6)[:, 2]
    reordered = slow[:, [0, 1, 5, 3, 4, 2, 6]]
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


def test_startup_missing_column_fails():
    with pytest.raises(MeasureError):
        startup.settling(startup_columns([5e-6] * 4)[:, :6], 5e-6)


# start-up: the filter's bypass before the final window

def test_bypass_opened_in_time():
    columns = startup_columns([5e-6] * 4, opens=20e-6)
    assert startup.bypass_open_time(columns) == pytest.approx(20e-6, abs=1e-12)
    assert startup.bypass_open_in_time(columns)


def test_bypass_opened_late():
    # inside the final microsecond, and just before it
    late = startup_columns([5e-6] * 4, opens=29.5e-6)
    assert startup.bypass_open_time(late) == pytest.approx(29.5e-6, abs=1e-12)
    assert not startup.bypass_open_in_time(late)
    assert startup.bypass_open_in_time(startup_columns([5e-6] * 4, opens=28.9e-6))


def test_bypass_never_opened():
    columns = startup_columns([5e-6] * 4, opens=None)
    assert startup.bypass_open_time(columns) is None
    assert not startup.bypass_open_in_time(columns)
    # still falling at the end
    assert startup.bypass_open_time(startup_columns([5e-6] * 4, opens=31e-6)) is None


def test_bypass_last_fall_counts():
    columns = startup_columns([5e-6] * 4, opens=15e-6)
    time = columns[:, 0]
    columns[(time > 25e-6) & (time < 29.2e-6), -1] = 0.5
    assert startup.bypass_open_time(columns) == pytest.approx(29.2e-6, abs=5e-9)
    assert not startup.bypass_open_in_time(columns)


def test_bypass_missing_or_flat_column_fails():
    columns = startup_columns([5e-6] * 4)
    with pytest.raises(MeasureError):
        startup.bypass_open_time(columns[:, :6])
    columns[:, -1] = 0.0
    with pytest.raises(MeasureError):
        startup.bypass_open_time(columns)


def fake_startup_runs(monkeypatch, opens):
    """runner.run stand-in that writes a record of the deck's length with the bypass opening at `opens`."""
    stops = []

    def write(lines, name, folder):
        stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
        stops.append(stop)
        np.savetxt(folder / f"{name}.txt", startup_columns([5e-6] * 4, stop=stop, opens=opens))
        return ""

    monkeypatch.setattr(runner, "run", write)
    return stops


def test_startup_runs_longer_until_the_bypass_opens(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice", "folder": tmp_path})()
    stops = fake_startup_runs(monkeypatch, opens=45e-6)
    settle, after = startup.run_case(corner, 0, 0, 8, 10e-6)
    assert stops == pytest.approx([30e-6, 50e-6])
    assert after == pytest.approx(40e-6)
    assert settle == pytest.approx(4.605e-6, rel=0.01)


def test_startup_fails_when_the_bypass_never_opens(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice", "folder": tmp_path})()
    stops = fake_startup_runs(monkeypatch, opens=None)
    with pytest.raises(MeasureError):
        startup.run_case(corner, 1, 31, 8, 10e-6)
    assert stops == pytest.approx([30e-6, 50e-6, 90e-6])
    assert len(stops) == 1 + startup.LONGER_RUNS


def test_startup_ramp_option():
    assert startup.arguments([]) == pytest.approx(10e-6)
    assert startup.arguments(["--ramp", "1"]) == pytest.approx(1e-6)
    assert startup.arguments(["--ramp", "100"]) == pytest.approx(100e-6)
    for bad in (["--ramp", "0"], ["--ramp", "fast"]):
        with pytest.raises(SystemExit):
            startup.arguments(bad)


def test_startup_deck_follows_the_ramp():
    corner = type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice"})()
    lines = startup.deck(corner, 0, 31, 8, "x", ramp=1e-6)
    assert "vsupply vdd 0 pwl(0 0 1e-06 1.2)" in lines
    assert any(line.startswith("tran ") and line.split()[2] == "2.1e-05" for line in lines)
    longer = startup.deck(corner, 0, 31, 8, "x", ramp=1e-6, after=40e-6)
    assert any(line.startswith("tran ") and line.split()[2] == "4.1e-05" for line in longer)
    saved = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert len(saved) == startup.COLUMNS - 1 and saved[-1] == "v(xdut.bypass)"


def main_columns(scale=None, voltage=0.6, ripple=0.0):
    """Currents at each state's nominal, with a ripple of the data period on top."""
    time = np.linspace(0, 64e-6, 6401)
    wave = np.sin(2 * np.pi * time / runner.DATA_PERIOD)
    columns = [time]
    for output in range(4):
        current = np.zeros_like(time)
        # the sample at a state's last instant belongs to that state
        for hi, code, start in reversed(main_bench.STATES):
            factor = (scale or {}).get((output, hi, code), 1.0)
            end = start + main_bench.HOLD + 1e-12
            current[(time >= start) & (time <= end)] = -main_bench.nominal(hi, code) * factor
        columns.append(current * (1 + ripple * wave))
    columns += [np.full_like(time, voltage)] * 4
    return np.column_stack(columns)


def test_main_errors_known_answer():
    currents = main_bench.state_currents(main_columns({(2, 1, 31): 1.02}, ripple=0.1))
    assert currents[(0, 0, 12)] == pytest.approx(20e-6, rel=1e-4)
    assert currents[(2, 1, 31)] == pytest.approx(175e-6 * 1.02, rel=1e-4)
    absolute, ratio = main_bench.errors(currents)
    assert absolute == pytest.approx(2.0, abs=0.02)
    assert ratio == pytest.approx(2.0, abs=0.02)


def test_main_error_sign_both_orders():
    low = main_bench.errors(main_bench.state_currents(main_columns({(3, 0, 0): 0.96, (1, 1, 12): 1.01})))
    high = main_bench.errors(main_bench.state_currents(main_columns({(3, 0, 0): 1.01, (1, 1, 12): 0.96})))
    assert low[0] == pytest.approx(4.0) and high[0] == pytest.approx(4.0)


def test_main_ratio_uses_own_reference():
    # out1 runs 3% high everywhere: an absolute error, but no ratio error
    scale = {(1, hi, code): 1.03 for hi, code, _ in main_bench.STATES}
    absolute, ratio = main_bench.errors(main_bench.state_currents(main_columns(scale)))
    assert absolute == pytest.approx(3.0)
    assert ratio == pytest.approx(0.0, abs=1e-9)


def test_main_short_record_fails():
    with pytest.raises(MeasureError):
        main_bench.state_currents(main_columns()[:5000])
    with pytest.raises(MeasureError):
        main_bench.state_currents(main_columns()[:, :5])


def test_main_output_span():
    assert main_bench.output_span(main_columns(voltage=0.55)) == (pytest.approx(0.55), pytest.approx(0.55))
    for voltage in (0.25, 1.05):
        with pytest.raises(MeasureError):
            main_bench.output_span(main_columns(voltage=voltage))


def test_main_code_sources_follow_the_states():
    line = main_bench.step_source("vbit2", "bit2", [(16e-6, 0), (24e-6, 1), (32e-6, 1), (40e-6, 0)], 1.2)
    assert line == "vbit2 bit2 0 pwl(0 0 2.4e-05 0 2.4001e-05 1.2 4e-05 1.2 4.0001e-05 0)"
