import random

import pytest

import gmid
from conftest import CASES


@pytest.fixture
def table():
    return gmid.load(CASES / "gmid_linear.csv")


# known answers

def test_lookup_between_rows(table):
    # gm/ID 20 lies between the rows at 0.30 V (21) and 0.35 V (19)
    assert gmid.lookup(table, 1.0, 20, "vgs") == pytest.approx(0.325)
    assert gmid.lookup(table, 1.0, 20, "id_w") == pytest.approx(3.5)
    assert gmid.lookup(table, 4.0, 20, "id_w") == pytest.approx(3.5 / 4)


def test_lookup_by_other_key(table):
    assert gmid.lookup_by(table, 1.0, "vdsat", 0.10, "gm_id") == pytest.approx(20)
    assert gmid.lookup_by(table, 1.0, "id_w", 3.5, "vgs") == pytest.approx(0.325)


def test_length_interpolated_in_log(table):
    # 2 um is halfway between 1 and 4 um in log(L)
    assert gmid.lookup(table, 2.0, 20, "id_w") == pytest.approx((3.5 + 3.5 / 4) / 2)
    assert gmid.lookup(table, 2.0, 20, "gds_id") == pytest.approx((0.1 + 0.025) / 2)


def test_source_bulk_curve_is_chosen(table):
    assert gmid.lookup(table, 1.0, 20, "vgs", vsb=0.1) == pytest.approx(0.325)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 1.0, 20, "vgs", vsb=0.2)


# unequal values in both orders

def test_row_order_does_not_matter(table):
    shuffled = list(table)
    random.Random(3).shuffle(shuffled)
    reversed_rows = list(reversed(table))
    for rows in (shuffled, reversed_rows):
        assert gmid.lookup(rows, 1.0, 20, "id_w") == pytest.approx(3.5)
        assert gmid.lookup(rows, 4.0, 12, "id_w") == pytest.approx(7.5 / 4)


def test_unequal_lengths_both_orders(table):
    short, long = gmid.lookup(table, 1.0, 12, "id_w"), gmid.lookup(table, 4.0, 12, "id_w")
    assert short == pytest.approx(4 * long)
    assert short > long


def test_weak_side_of_peak_is_ignored(table):
    folded = [dict(row) for row in table]
    for row in folded:
        if row["l_um"] == 1.0 and row["vgs"] < 0.21:
            row["gm_id"] = 10.0
    # the row at 0.20 V now lies below the peak at 0.25 V and is dropped
    assert gmid.lookup(folded, 1.0, 22, "vgs") == pytest.approx(0.275)
    with pytest.raises(gmid.TableError):
        gmid.lookup(folded, 1.0, 24, "vgs")


# missing or garbled input

def test_outside_range_fails(table):
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 1.0, 40, "vgs")
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 8.0, 20, "vgs")
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 1.0, 20, "ft")


@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_missing_column.csv", "no_such_table.csv"])
def test_bad_table_fails(name):
    with pytest.raises(gmid.TableError):
        gmid.load(CASES / name)


def test_non_finite_value_fails(table):
    rows = [{key: str(value) for key, value in row.items()} for row in table]
    rows[4]["gds_id"] = "nan"
    with pytest.raises(gmid.TableError):
        gmid.check(rows)


def test_sweep_output_is_parsed():
    # one L, one VSB: columns vgs, ids, gm, gds, vdss; the first row has no current
    text = "v-sweep a b c d\n0.0 0 0 0 0\n0.5 -2.5e-6 2.5e-5 2.5e-7 0.1\n"
    rows = gmid.parse_wrdata(text, lengths=(1.0,), vsbs=(0.0,))
    assert len(rows) == 1
    assert rows[0]["gm_id"] == pytest.approx(10)
    assert rows[0]["id_w"] == pytest.approx(2.5e-6 / (gmid.WIDTH_UM * 1e-6))
    with pytest.raises(gmid.TableError):
        gmid.parse_wrdata("v-sweep a b\n0.5 1 2\n0.6 1 2\n", lengths=(1.0,), vsbs=(0.0,))
