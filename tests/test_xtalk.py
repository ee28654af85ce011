import numpy as np
import pytest

import xtalk
from measure import MeasureError

CURRENT = 20e-6


def record(dip=-0.5, tau=100e-9, victims=3, late_bypass=False, data_shift=0.0, delay=0.0, opens=25e-6):
    """Bypass gate and four currents on the bench's timeline, `delay` late.

    out0 steps its own current; each victim dips by `dip` at each step and recovers with `tau`,
    and out1's mean moves by `data_shift` once out0's pair switches. The bypass gate falls at
    `opens` (at the first step with `late_bypass`, never with None)."""
    up, down, data = xtalk.STEP_UP + delay, xtalk.STEP_DOWN + delay, xtalk.DATA_START + delay
    time = np.unique(np.concatenate([np.linspace(0, xtalk.STOP + delay, 20001),
                                     up + np.geomspace(1e-12, 3e-6, 400),
                                     down + np.geomspace(1e-12, 3e-6, 400)]))
    if late_bypass:
        opens = up
    gate = np.ones(time.size) if opens is None else np.where(time < opens, 1.0, 0.0)
    columns = [time, gate, -np.where(time > up, 43.75e-6, 5e-6)]
    for output in range(1, 1 + victims):
        current = np.full(time.size, CURRENT)
        for step in (up, down):
            after = time >= step
            current[after] *= 1 + dip * np.exp(-(time[after] - step) / tau)
        if output == 1:
            current[time >= data] *= 1 + data_shift
        columns.append(-current)
    return np.column_stack(columns)


def test_step_response_known_answer():
    # a 50 % dip recovering with 100 ns leaves the 1 % band after 100 ns x ln 50
    columns = record()
    peak, settle = xtalk.step_response(columns[:, 0], -columns[:, 3], xtalk.STEP_UP, xtalk.STEP_DOWN)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert settle == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_step_response_bump_reads_its_size():
    columns = record(dip=0.3, tau=200e-9)
    peak, settle = xtalk.step_response(columns[:, 0], -columns[:, 3], xtalk.STEP_DOWN, xtalk.DATA_START)
    assert peak == pytest.approx(0.3, rel=1e-3)
    assert settle == pytest.approx(200e-9 * np.log(30), rel=0.01)


def test_step_response_never_back_gets_whole_time():
    time = np.linspace(30e-6, 40e-6, 10001)
    current = np.where(time < xtalk.STEP_UP, CURRENT, 0.95 * CURRENT)
    peak, settle = xtalk.step_response(time, current, xtalk.STEP_UP, xtalk.STEP_DOWN)
    assert peak == pytest.approx(0.05, rel=1e-3)
    assert settle == pytest.approx(xtalk.STEP_DOWN - xtalk.STEP_UP, rel=1e-3)


def test_victims_and_worst_pick_the_slowest_in_both_orders():
    fast, slow = record(tau=50e-9), record(dip=-0.2, tau=300e-9)
    mixed = np.column_stack([fast[:, :3], slow[:, 3], fast[:, 4:]])
    swapped = np.column_stack([fast[:, :3], fast[:, 3], slow[:, 4], fast[:, 5]])
    for columns in (mixed, swapped):
        peaks, settles, _ = xtalk.worst(*xtalk.victims(columns))
        assert peaks["up"] == pytest.approx(0.5, rel=1e-3)
        assert settles["up"] == pytest.approx(300e-9 * np.log(20), rel=0.01)
        assert settles["down"] == pytest.approx(300e-9 * np.log(20), rel=0.01)


def test_data_shift_known_answer_and_sign():
    for shift in (0.002, -0.002):
        columns = record(data_shift=shift)
        _, _, found = xtalk.worst(*xtalk.victims(columns))
        assert found == pytest.approx(abs(shift), rel=0.01)
        assert xtalk.data_shift(columns[:, 0], -columns[:, 3]) == pytest.approx(shift, rel=0.01)


def test_late_bypass_fails():
    with pytest.raises(MeasureError):
        xtalk.victims(record(late_bypass=True))


def test_garbled_records_fail():
    columns = record()
    with pytest.raises(MeasureError):
        xtalk.victims(columns[:, :5])
    with pytest.raises(MeasureError):
        xtalk.victims(columns[: columns.shape[0] // 2])
    dead = columns.copy()
    dead[:, 3] = 0.0
    with pytest.raises(MeasureError):
        xtalk.victims(dead)
    with pytest.raises(MeasureError):
        xtalk.worst({}, {})


def test_deck_puts_the_dut_first(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.2

    lines = xtalk.deck(Corner(), 0, 8, "xtalk_hi0")
    instances = [line.split()[0].lower() for line in lines if line[:1].lower() in "xrcvib"]
    assert instances[0] == "itest" and instances[1] == "xdut"
    assert any(line.startswith("xload0 ") for line in lines)


def fake_xtalk_runs(monkeypatch, opens):
    """runner.run stand-in that writes a record of the deck's timeline with the bypass opening at `opens`."""
    stops = []

    def write(lines, name, folder):
        stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
        stops.append(stop)
        np.savetxt(folder / f"{name}.txt", record(delay=stop - xtalk.STOP, opens=opens))
        return ""

    monkeypatch.setattr(xtalk.runner, "run", write)
    return stops


def corner_in(folder):
    return type("Corner", (), {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice", "folder": folder})()


def test_runs_later_until_the_bypass_opens(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=50e-6)
    (peaks, settles, _), delay = xtalk.run_range(corner_in(tmp_path), 0, 8)
    assert stops == pytest.approx([xtalk.STOP, xtalk.STOP + xtalk.DELAY])
    assert delay == pytest.approx(xtalk.DELAY)
    assert peaks["up"] == pytest.approx(0.5, rel=1e-3)
    assert settles["down"] == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_first_run_stands_when_the_bypass_opens_in_time(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=25e-6)
    _, delay = xtalk.run_range(corner_in(tmp_path), 1, 8)
    assert stops == pytest.approx([xtalk.STOP])
    assert delay == 0


def test_fails_when_the_bypass_never_opens(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=None)
    with pytest.raises(MeasureError):
        xtalk.run_range(corner_in(tmp_path), 0, 8)
    assert stops == pytest.approx([xtalk.STOP, xtalk.STOP + xtalk.DELAY, xtalk.STOP + 3 * xtalk.DELAY])
    assert len(stops) == 1 + xtalk.LONGER_RUNS


def test_delayed_deck_moves_every_event(tmp_path):
    lines = xtalk.deck(corner_in(tmp_path), 0, 8, "x", delay=30e-6)
    text = "\n".join(lines)
    assert f"tran 1n {xtalk.STOP + 30e-6:g} 0 20n" in text
    assert f"{xtalk.DATA_START + 30e-6:g}" in text
    # a record of the delayed timeline is read on that timeline, not the first run's
    columns = record(delay=30e-6, opens=50e-6)
    peaks, _, _ = xtalk.worst(*xtalk.victims(columns, delay=30e-6))
    assert peaks["down"] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError):
        xtalk.victims(columns)
