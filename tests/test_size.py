import pytest

import gmid
import size
from conftest import CASES, ROOT


def test_every_transistor_has_exactly_one_row():
    files = sorted((ROOT / "circuit").glob("*.spice"))
    assert files
    for path in files:
        devices = size.transistors(path.read_text())
        if not devices:
            continue
        block = path.stem
        assert block in size.CRITERIA, f"{block} has no rows"
        for device in devices:
            rows = [row for row in size.CRITERIA[block] if size.members(row, [device])]
            assert len(rows) == 1, f"{block} {device[0]} matches {len(rows)} rows"


def test_every_row_matches_a_transistor():
    for block, rows in size.CRITERIA.items():
        devices = size.netlist(block)
        for row in rows:
            assert size.members(row, devices), f"{block} {row['devices']} matches nothing"


def test_every_row_has_a_criterion_or_a_reason():
    for rows in size.CRITERIA.values():
        for row in rows:
            if "reason" in row:
                assert row["reason"].strip()
            else:
                assert sum(key in row for key in ("gm_id", "vdsat", "vgs")) == 1
                assert row["type"] in ("nmos", "pmos") and row["current"] > 0 and row["length"] > 0


def test_transistors_reads_continuations_and_skips_other_devices():
    text = ("xm1 d g s b sg13_lv_nmos\n+ w=1.92u l=1u ng=1\n"
            "xr a b vss rppd w=1u l=30u b=0\n"
            "xm2 d g s b sg13_lv_pmos w=8u l=2u ng=1\n")
    assert size.transistors(text) == [("xm1", "sg13_lv_nmos", 1.92, 1.0), ("xm2", "sg13_lv_pmos", 8.0, 2.0)]


def test_size_from_vgs_matches_size_from_gm_id():
    table = gmid.load(CASES / "gmid_linear.csv")
    by_gm_id = size.size(table, {"current": 7e-6, "length": 1.0, "gm_id": 20})
    by_vgs = size.size(table, {"current": 7e-6, "length": 1.0, "vgs": by_gm_id["vgs"]})
    assert by_vgs["width"] == pytest.approx(by_gm_id["width"])


def test_report_prints_the_criterion_beside_the_device():
    table = gmid.load(CASES / "gmid_linear.csv")
    lines = size.report({"nmos": table, "pmos": table}, ["core"])
    row = next(line for line in lines if line.startswith("core") and "xm1 " in line)
    assert "gm 100 uS" in row
