import numpy as np
import pytest

import array_dnl
from measure import MeasureError

UNITS = np.array(array_dnl.GROUP_UNITS, dtype=float)
LOW = 1.25e-6


def columns(low=None, high=None):
    """Two wrdata rows (sweep, range, then the 24 load currents, negative as ngspice reads them)."""
    low = np.tile(UNITS * LOW, (4, 1)) if low is None else low
    high = 4 * np.tile(UNITS * LOW, (4, 1)) if high is None else high
    return np.array([[0.0, 0.0, *(-low.ravel())], [1.0, 1.0, *(-high.ravel())]])


def write(folder, array, log="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"):
    lines = [" ".join(f"{value: .10e}" for value in row) for row in array]
    (folder / "array_dnl.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


# code currents and DNL

def test_ideal_groups_give_zero_dnl():
    currents = array_dnl.code_currents(UNITS * LOW)
    assert currents == pytest.approx((4 + np.arange(32)) * LOW)
    found = array_dnl.group_currents(columns())
    assert max(array_dnl.worst_dnl(found).values()) == pytest.approx(0, abs=1e-9)


def test_doubled_msb_group_fails():
    groups = UNITS.copy()
    groups[5] *= 2
    # LSB 47/31 units, the step from 15 to 16 is 32 - 15 = 17 units
    worst = np.max(np.abs(array_dnl.dnl(array_dnl.code_currents(groups * LOW))))
    assert worst == pytest.approx(17 * 31 / 47 - 1)


def test_doubled_single_unit_fails():
    groups = UNITS.copy()
    groups[1] *= 2
    worst = np.max(np.abs(array_dnl.dnl(array_dnl.code_currents(groups * LOW))))
    # LSB 32/31, so the step from 1 to 2 is 0 and reads -1
    assert worst == pytest.approx(1.0)
    assert worst > 0.5


def test_swapped_groups_show():
    groups = UNITS.copy()
    groups[4], groups[5] = groups[5], groups[4]
    worst = np.max(np.abs(array_dnl.dnl(array_dnl.code_currents(groups * LOW))))
    # the step from 23 to 24 adds 8 and drops 1 + 2 + 4 + 16 units
    assert worst == pytest.approx(16.0)


def test_mismatch_of_a_few_percent_is_small():
    groups = UNITS * (1 + 0.02 * np.array([1, -1, 1, -1, 1, -1]))
    worst = np.max(np.abs(array_dnl.dnl(array_dnl.code_currents(groups * LOW))))
    assert 0.05 < worst < 0.5


@pytest.mark.parametrize("output, range_bit", [(0, 0), (3, 1), (2, 0), (1, 1)])
def test_worst_found_wherever_it_sits(output, range_bit):
    low = np.tile(UNITS * LOW, (4, 1))
    high = 4 * low
    bent = (low if range_bit == 0 else high)
    bent[output, 5] *= 1.03
    other = (high if range_bit == 0 else low)
    other[(output + 1) % 4, 5] *= 1.01
    worst = array_dnl.worst_dnl(array_dnl.group_currents(columns(low, high)))
    assert max(worst, key=worst.get) == (output, range_bit)
    assert worst[output, range_bit] > 2 * worst[(output + 1) % 4, 1 - range_bit]


# reading the bench's output

def test_signs_and_ranges_read_back():
    found = array_dnl.group_currents(columns())
    assert found[0][2] == pytest.approx(UNITS * LOW)
    assert found[1][3] == pytest.approx(4 * UNITS * LOW)


def test_range_that_did_not_switch_fails():
    with pytest.raises(MeasureError):
        array_dnl.group_currents(columns(high=np.tile(UNITS * LOW, (4, 1))))


def test_dead_group_fails():
    low = np.tile(UNITS * LOW, (4, 1))
    low[2, 3] = 0
    with pytest.raises(MeasureError):
        array_dnl.group_currents(columns(low=low))


@pytest.mark.parametrize("damage", ["one_point", "short_row", "swapped_points"])
def test_garbled_columns_fail(damage):
    array = columns()
    if damage == "one_point":
        array = array[:1]
    elif damage == "short_row":
        array = array[:, :-1]
    else:
        array = array[::-1]
    with pytest.raises(MeasureError):
        array_dnl.group_currents(array)


def test_main_prints_figure(tmp_path, monkeypatch, capsys):
    low = np.tile(UNITS * LOW, (4, 1))
    low[1, 4] *= 1.02
    write(tmp_path, columns(low=low))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_dnl.main() == 0
    printed = capsys.readouterr().out
    value = float(printed.split("dnl_lsb = ")[1].split()[0])
    # group 4 is 2% high, so the step from 15 to 16 is 0.84 units on an LSB of 31.16 / 31 units
    assert value == pytest.approx(1 - 0.84 * 31 / 31.16, rel=1e-3)
    assert "unit_lo_ua = 1.25" in printed


def test_main_fails_without_file(tmp_path, monkeypatch):
    write(tmp_path, columns())
    (tmp_path / "array_dnl.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_dnl.main() == 1


def test_main_fails_on_text(tmp_path, monkeypatch):
    write(tmp_path, columns())
    with open(tmp_path / "array_dnl.txt", "a") as handle:
        handle.write("1.0 nan garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_dnl.main() == 1


def test_main_fails_after_transient_fallback(tmp_path, monkeypatch):
    write(tmp_path, columns())
    (tmp_path / "run.log").write_text("Warning: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_dnl.main() == 1


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    write(tmp_path, columns(), log=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_dnl.main() == 1
    assert "run.log" in capsys.readouterr().err
