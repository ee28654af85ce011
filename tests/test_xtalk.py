import re

import numpy as np
import pytest

import xtalk
from measure import MeasureError

CURRENT = 20e-6
LOW, HIGH = 5e-6, 43.75e-6


def record(dip=-0.5, tau=100e-9, joint_dip=None, joint_tau=None, late_bypass=False, data_shift=0.0, delay=0.0,
           opens=25e-6):
    """Bypass gate and four currents on the bench's timeline, `delay` late.

    out0 to out2 step their own currents; out3 dips by `joint_dip` at each joint step and every
    victim by `dip` at each single step, recovering with `joint_tau` and `tau`. out1's mean moves
    by `data_shift` once out0's pair switches. The bypass gate falls at `opens` (at the first
    step with `late_bypass`, never with None)."""
    joint_dip = dip if joint_dip is None else joint_dip
    joint_tau = tau if joint_tau is None else joint_tau
    joint_up, joint_down = xtalk.JOINT_UP + delay, xtalk.JOINT_DOWN + delay
    prepare, up, down = xtalk.PREPARE + delay, xtalk.STEP_UP + delay, xtalk.STEP_DOWN + delay
    data = xtalk.DATA_START + delay
    steps = (joint_up, joint_down, prepare, up, down)
    time = np.unique(np.concatenate([np.linspace(0, xtalk.STOP + delay, 20001)]
                                    + [step + np.geomspace(1e-12, 3e-6, 400) for step in steps]))
    if late_bypass:
        opens = joint_up
    gate = np.ones(time.size) if opens is None else np.where(time < opens, 1.0, 0.0)
    joint = (time > joint_up) & (time <= joint_down)
    columns = [time, gate, -np.where(joint | ((time > up) & (time <= down)), HIGH, LOW)]
    for output in range(1, xtalk.OUTPUTS):
        if output == 3:
            current = np.full(time.size, CURRENT)
            kicks = [(joint_up, joint_dip, joint_tau), (joint_down, joint_dip, joint_tau)]
        else:
            current = np.where(joint, HIGH, np.where(time > prepare, CURRENT, LOW))
            kicks = []
        for step, size, constant in kicks + [(up, dip, tau), (down, dip, tau)]:
            # the code edges begin at the step, so a current moves only after it
            after = time > step
            current[after] *= 1 + size * np.exp(-(time[after] - step) / constant)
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
    time = np.linspace(40e-6, 50e-6, 10001)
    current = np.where(time < xtalk.STEP_UP, CURRENT, 0.95 * CURRENT)
    peak, settle = xtalk.step_response(time, current, xtalk.STEP_UP, xtalk.STEP_DOWN)
    assert peak == pytest.approx(0.05, rel=1e-3)
    assert settle == pytest.approx(xtalk.STEP_DOWN - xtalk.STEP_UP, rel=1e-3)


def test_joint_steps_read_out3_alone():
    # out3 rises 20 % at each joint step and recovers with 200 ns: 200 ns x ln 20 to the band
    columns = record(joint_dip=0.2, joint_tau=200e-9)
    responses, _ = xtalk.victims(columns)
    assert {output for output, step in responses if step.startswith("joint")} == {3}
    peaks, settles, _ = xtalk.worst(responses, {1: 0.0})
    for step in xtalk.JOINT_STEPS:
        assert peaks[step] == pytest.approx(0.2, rel=1e-3)
        assert settles[step] == pytest.approx(200e-9 * np.log(20), rel=0.01)
    for step in xtalk.SINGLE:
        assert peaks[step] == pytest.approx(0.5, rel=1e-3)
        assert settles[step] == pytest.approx(100e-9 * np.log(50), rel=0.01)


def test_victims_and_worst_pick_the_slowest_in_both_orders():
    fast, slow = record(tau=50e-9), record(dip=-0.2, tau=300e-9)
    mixed = np.column_stack([fast[:, :3], slow[:, 3], fast[:, 4:]])
    swapped = np.column_stack([fast[:, :3], fast[:, 3], slow[:, 4], fast[:, 5]])
    for columns in (mixed, swapped):
        peaks, settles, _ = xtalk.worst(*xtalk.victims(columns))
        assert peaks["up"] == pytest.approx(0.5, rel=1e-3)
        assert settles["up"] == pytest.approx(300e-9 * np.log(20), rel=0.01)
        assert settles["down"] == pytest.approx(300e-9 * np.log(20), rel=0.01)
        assert settles["joint_up"] == pytest.approx(50e-9 * np.log(50), rel=0.01)


def figures(single=(0.05, 0.1e-6), joint=(0.15, 0.4e-6), shift=1e-5):
    peaks = {"up": single[0], "down": single[0] / 2, "joint_up": joint[0] / 2, "joint_down": joint[0]}
    settles = {"up": single[1] / 2, "down": single[1], "joint_up": joint[1], "joint_down": joint[1] / 2}
    return peaks, settles, shift


def test_summary_takes_the_worst_of_single_and_joint_in_both_orders():
    joint_worse = xtalk.summary({0: figures(), 1: figures(single=(0.07, 0.05e-6), joint=(0.12, 0.2e-6))})
    assert joint_worse["peak_pct"] == pytest.approx(15.0)
    assert joint_worse["settle_us"] == pytest.approx(0.4)
    assert joint_worse["peak_single_pct"] == pytest.approx(7.0)
    assert joint_worse["settle_single_us"] == pytest.approx(0.1)
    assert joint_worse["peak_joint_pct"] == pytest.approx(15.0)
    assert joint_worse["settle_joint_us"] == pytest.approx(0.4)

    single_worse = xtalk.summary({0: figures(joint=(0.03, 0.02e-6)),
                                  1: figures(single=(0.09, 0.6e-6), joint=(0.04, 0.3e-6), shift=-3e-5)})
    assert single_worse["peak_pct"] == pytest.approx(9.0)
    assert single_worse["settle_us"] == pytest.approx(0.6)
    assert single_worse["peak_joint_pct"] == pytest.approx(4.0)
    assert single_worse["settle_joint_us"] == pytest.approx(0.3)
    assert single_worse["data_pct"] == pytest.approx(1e-3)


def test_summary_without_the_joint_steps_fails():
    peaks, settles, shift = figures()
    for step in xtalk.JOINT_STEPS:
        del peaks[step], settles[step]
    with pytest.raises(MeasureError):
        xtalk.summary({0: figures(), 1: (peaks, settles, shift)})
    with pytest.raises(MeasureError):
        xtalk.summary({})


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
    # a record that ends after the joint steps, before out0 steps alone
    with pytest.raises(MeasureError):
        xtalk.victims(columns[columns[:, 0] < xtalk.STEP_UP - 2e-6])
    dead = columns.copy()
    dead[:, 3] = 0.0
    with pytest.raises(MeasureError):
        xtalk.victims(dead)
    # out3 dead during the joint steps only
    dead = columns.copy()
    dead[columns[:, 0] < xtalk.PREPARE, 5] = 0.0
    with pytest.raises(MeasureError):
        xtalk.victims(dead)
    with pytest.raises(MeasureError):
        xtalk.worst({}, {})


class Corner:
    vdd = 1.2
    header = "h.spice"
    netlist = "n.spice"

    def __init__(self, folder=None):
        self.folder = folder


def test_deck_puts_the_dut_first():
    lines = xtalk.deck(Corner(), 0, 8, "xtalk_hi0")
    instances = [line.split()[0].lower() for line in lines if line[:1].lower() in "xrcvib"]
    assert instances[0] == "itest" and instances[1] == "xdut"
    assert any(line.startswith("xload0 ") for line in lines)


def edges(lines, source):
    """Time and level, flat, of each level that a PWL source reaches, the start excluded."""
    line = next(line for line in lines if line.split()[0] == source)
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    points = list(zip(values[::2], values[1::2]))
    return [value for (time, level), (_, before) in zip(points[1:], points) if level != before for value in (time, level)]


def test_deck_steps_out0_to_out2_together_and_holds_out3():
    lines = xtalk.deck(Corner(), 1, 8, "xtalk_hi1")
    edge = 1e-9
    for bit in range(5):
        assert edges(lines, f"vbit{bit}") == pytest.approx(
            [xtalk.JOINT_UP + edge, 1.2, xtalk.JOINT_DOWN + edge, 0, xtalk.STEP_UP + edge, 1.2,
             xtalk.STEP_DOWN + edge, 0])
        joint = [xtalk.JOINT_UP + edge, 1.2, xtalk.JOINT_DOWN + edge, 0]
        if (xtalk.VICTIM_CODE >> bit) & 1:
            joint += [xtalk.PREPARE + edge, 1.2]
        assert edges(lines, f"vjoint{bit}") == pytest.approx(joint)

    # every code pin has one resistor, out3's tied to its code
    resistors = {line.split()[2]: line.split()[1] for line in lines if line.startswith("rcode")}
    for bit in range(5):
        assert resistors[f"code0_{bit}"] == f"bit{bit}"
        assert resistors[f"code1_{bit}"] == resistors[f"code2_{bit}"] == f"joint{bit}"
        assert resistors[f"code3_{bit}"] == ("vdd" if (xtalk.VICTIM_CODE >> bit) & 1 else "0")
    assert len([line for line in lines if line.startswith("rcode")]) == 20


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


def test_runs_later_until_the_bypass_opens(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=50e-6)
    (peaks, settles, _), delay = xtalk.run_range(Corner(tmp_path), 0, 8)
    assert stops == pytest.approx([xtalk.STOP, xtalk.STOP + xtalk.DELAY])
    assert delay == pytest.approx(xtalk.DELAY)
    assert peaks["up"] == pytest.approx(0.5, rel=1e-3)
    assert settles["down"] == pytest.approx(100e-9 * np.log(50), rel=0.01)
    assert peaks["joint_down"] == pytest.approx(0.5, rel=1e-3)


def test_first_run_stands_when_the_bypass_opens_in_time(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=25e-6)
    _, delay = xtalk.run_range(Corner(tmp_path), 1, 8)
    assert stops == pytest.approx([xtalk.STOP])
    assert delay == 0


def test_fails_when_the_bypass_never_opens(monkeypatch, tmp_path):
    stops = fake_xtalk_runs(monkeypatch, opens=None)
    with pytest.raises(MeasureError):
        xtalk.run_range(Corner(tmp_path), 0, 8)
    assert stops == pytest.approx([xtalk.STOP, xtalk.STOP + xtalk.DELAY, xtalk.STOP + 3 * xtalk.DELAY])
    assert len(stops) == 1 + xtalk.LONGER_RUNS


def test_delayed_deck_moves_every_event():
    lines = xtalk.deck(Corner(), 0, 8, "x", delay=30e-6)
    text = "\n".join(lines)
    assert f"tran 1n {xtalk.STOP + 30e-6:g} 0 20n" in text
    assert f"{xtalk.DATA_START + 30e-6:g}" in text
    assert edges(lines, "vjoint2")[0] == pytest.approx(xtalk.JOINT_UP + 30e-6 + 1e-9)
    # a record of the delayed timeline is read on that timeline, not the first run's
    columns = record(delay=30e-6, opens=50e-6)
    peaks, _, _ = xtalk.worst(*xtalk.victims(columns, delay=30e-6))
    assert peaks["down"] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError):
        xtalk.victims(columns)
