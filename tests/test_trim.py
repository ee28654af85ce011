import pytest

import trim
from measure import MeasureError


def test_conductance_known_answer():
    # 2 uA over 20 mV is 100 uS
    assert trim.conductance(0.41, 0.39) == pytest.approx(100e-6)
    assert trim.conductance(0.42, 0.40, force=2e-6) == pytest.approx(200e-6)


def test_conductance_swapped_edge_fails():
    with pytest.raises(MeasureError):
        trim.conductance(0.39, 0.41)
    with pytest.raises(MeasureError):
        trim.conductance(0.4, 0.4)
    with pytest.raises(MeasureError):
        trim.conductance(float("nan"), 0.4)


def test_target_includes_output_conductance():
    assert trim.target() == pytest.approx(100e-6 * (1 + trim.K_REPLICA))
    assert 0.01 < trim.K_REPLICA < 0.1


def test_pick_code_nearest():
    # 2.5% steps from 92 uS: code 4 gives 101.5 uS, nearest to 104 uS is code 5 (104.1 uS)
    values = [92e-6 * 1.025 ** code for code in range(16)]
    assert trim.pick_code(values, 104e-6) == 5
    assert trim.pick_code(values, 101.6e-6) == 4


def test_pick_code_both_orders():
    # a falling table gives the mirrored code
    values = [92e-6 * 1.025 ** code for code in range(16)]
    assert trim.pick_code(list(reversed(values)), 104e-6) == 10
    assert trim.pick_code(values, 1e-6) == 0
    assert trim.pick_code(values, 1.0) == 15


def test_pick_code_tie_takes_lower():
    values = [100e-6 + code * 2e-6 for code in range(16)]
    assert trim.pick_code(values, 103e-6) == 1


@pytest.mark.parametrize("values", [[100e-6] * 15, [100e-6] * 15 + [float("nan")], [100e-6] * 15 + [-1e-6],
                                    [100e-6] * 15 + ["x"], []])
def test_pick_code_garbled_fails(values):
    with pytest.raises(MeasureError):
        trim.pick_code(values, 100e-6)


def test_bits_first_is_bit_zero():
    assert trim.bits(1) == [1, 0, 0, 0]
    assert trim.bits(8) == [0, 0, 0, 1]
    assert trim.bits(13) == [1, 0, 1, 1]
    with pytest.raises(MeasureError):
        trim.bits(16)


def search_columns(slope=0.5e-3):
    rows = []
    for code in range(16):
        base = 0.40 + code * slope
        step = 2e-6 / (90e-6 + code * 2e-6)
        rows += [[-1e-6, code, base], [1e-6, code, base + step]]
    return rows


def test_parse_search_known_answer():
    values = trim.parse_search(search_columns())
    assert values[0] == pytest.approx(90e-6)
    assert values[15] == pytest.approx(120e-6)
    assert trim.pick_code(values, 104e-6) == 7


def test_parse_search_garbled_fails():
    rows = search_columns()
    with pytest.raises(MeasureError):
        trim.parse_search(rows[:-2])
    swapped = [list(row) for row in rows]
    swapped[4][0], swapped[5][0] = 1e-6, -1e-6
    with pytest.raises(MeasureError):
        trim.parse_search(swapped)
    reordered = [list(row) for row in rows]
    reordered[2][1] = 3
    with pytest.raises(MeasureError):
        trim.parse_search(reordered)
    falling = [list(row) for row in rows]
    falling[7][2] = falling[6][2] - 0.01
    with pytest.raises(MeasureError):
        trim.parse_search(falling)


def test_search_temperature_check():
    assert trim.search_temperatures_ok("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert not trim.search_temperatures_ok("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    assert not trim.search_temperatures_ok("no analysis\n")
