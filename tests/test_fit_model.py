import math

import numpy as np
import pytest

import fit_model
from measure import MeasureError

CORE = """.subckt core vdd vss pg nb b trim_0 trim_1 trim_2 trim_3
xm1 nb nb vss vss sg13_lv_nmos w=3.7u l=2u ng=1
xr_main source seg3 vss rppd w=1u l=29.89u b=0
xr_seg3 seg3 seg2 vss rppd w=2u l=13.145u b=0
xr_seg2 seg2 seg1 vss rppd w=2u l=6.44u b=0
xr_seg1 seg1 seg0 vss rppd w=2u l=3.085u b=0
xr_seg0 seg0 vss vss rppd w=2u l=1.41u b=0
xm_sw3 seg3 trim_3 seg2 vss sg13_lv_nmos w=6u l=0.13u ng=1
xm_sw2 seg2 trim_2 seg1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xm_sw1 seg1 trim_1 seg0 vss sg13_lv_nmos w=24u l=0.13u ng=4
xm_sw0 seg0 trim_0 vss vss sg13_lv_nmos w=48u l=0.13u ng=8
.ends core
"""

HEADER = """* ff_hot
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerDIO.lib dio_ff
.option seed=1
.temp 85
"""


# reference block

def test_reference_current_by_nmir():
    columns = np.column_stack([fit_model.NMIR_HOLD, np.linspace(9e-6, 10e-6, len(fit_model.NMIR_HOLD))])
    nmir, current = fit_model.reference_current(columns)
    assert nmir[0] == 0.1 and current[-1] == pytest.approx(10e-6)


def test_reference_current_garbled_fails():
    good = np.column_stack([fit_model.NMIR_HOLD, np.full(len(fit_model.NMIR_HOLD), 10e-6)])
    reversed_sign = good.copy()
    reversed_sign[:, 1] *= -1
    shifted = good.copy()
    shifted[:, 0] += 0.05
    for columns in (good[:-1], reversed_sign, shifted, good[:, :1]):
        with pytest.raises(MeasureError):
            fit_model.reference_current(columns)


# mirror block

def mirror_row(code, range_bit, current, nmir=0.23, drain=0.14):
    return [code, range_bit, -current, -current, -current, -current, nmir, drain]


def test_mirror_points_in_any_order():
    rows = [mirror_row(31, 1, 175e-6, 0.31, 0.24), mirror_row(0, 0, 5e-6),
            mirror_row(31, 0, 43.75e-6), mirror_row(0, 1, 20e-6, 0.31, 0.24)]
    points = fit_model.mirror_points(np.array(rows))
    assert points[(31, 1)] == pytest.approx((175e-6, 0.31, 0.24))
    assert points[(0, 0)][0] == pytest.approx(5e-6)


def test_mirror_points_averages_the_outputs():
    row = mirror_row(31, 0, 43e-6)
    row[2:6] = [-42e-6, -43e-6, -44e-6, -43e-6]
    rows = [row, mirror_row(0, 0, 5e-6), mirror_row(31, 1, 172e-6), mirror_row(0, 1, 20e-6)]
    assert fit_model.mirror_points(np.array(rows))[(31, 0)][0] == pytest.approx(43e-6)


def test_mirror_points_garbled_fails():
    good = [mirror_row(0, 0, 5e-6), mirror_row(31, 0, 43e-6), mirror_row(0, 1, 20e-6), mirror_row(31, 1, 172e-6)]
    twice = good[:3] + [mirror_row(0, 0, 5e-6)]
    sourcing = [mirror_row(0, 0, -5e-6)] + good[1:]
    other_code = [mirror_row(12, 0, 20e-6)] + good[1:]
    for rows in (good[:3], twice, sourcing, other_code):
        with pytest.raises(MeasureError):
            fit_model.mirror_points(np.array(rows))


def test_rolloff_at_one_megahertz():
    hertz = np.logspace(3, 7, 41)
    gain = 2.0 / np.sqrt(1 + (hertz / 1e6) ** 2)
    assert fit_model.rolloff(np.column_stack([hertz, gain])) == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_rolloff_garbled_fails():
    hertz = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError):
        fit_model.rolloff(np.column_stack([hertz, np.ones(21)]))
    with pytest.raises(MeasureError):
        fit_model.rolloff(np.column_stack([np.logspace(3, 7, 41)[::-1], np.ones(41)]))
    with pytest.raises(MeasureError):
        fit_model.rolloff(np.column_stack([np.logspace(3, 7, 41), np.zeros(41)]))


# trim network

def test_trim_network_cut_from_the_core():
    lines = fit_model.trim_network(CORE)
    assert lines[0] == ".subckt trim_network source vss trim_0 trim_1 trim_2 trim_3"
    assert lines[-1] == ".ends trim_network"
    assert len(lines) == 2 + 5 + 4
    assert not any(line.startswith("xm1") for line in lines)


def test_trim_network_missing_parts_fail():
    for broken in (CORE.replace(".subckt core", ".subckt kernel"),
                   CORE.replace("xr_seg1 seg1 seg0 vss rppd w=2u l=3.085u b=0\n", ""),
                   CORE.replace("xm_sw0", "xm_other"),
                   CORE.replace("xr_main source", "xr_main top")):
        with pytest.raises(MeasureError):
            fit_model.trim_network(broken)


def test_trim_resistances_from_voltage():
    codes = np.arange(16)
    volts = 0.1 - 0.002 * codes
    resistances = fit_model.trim_resistances(np.column_stack([codes, volts]), 10e-6)
    assert resistances[0] == pytest.approx(10e3) and resistances[15] == pytest.approx(7e3)


def test_trim_resistances_garbled_fails():
    codes = np.arange(16)
    with pytest.raises(MeasureError):
        fit_model.trim_resistances(np.column_stack([codes[::-1], np.full(16, 0.1)]), 10e-6)
    with pytest.raises(MeasureError):
        fit_model.trim_resistances(np.column_stack([codes, -np.full(16, 0.1)]), 10e-6)
    with pytest.raises(MeasureError):
        fit_model.trim_resistances(np.column_stack([codes[:15], np.full(15, 0.1)]), 10e-6)


# mismatch blocks

def test_mismatch_header_sections_and_seed():
    lines = fit_model.mismatch_header(HEADER, seed=7)
    assert ".lib /kit/cornerMOSlv.lib mos_ff_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_bcs_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_ff" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]


def test_mismatch_header_without_libraries_fails():
    with pytest.raises(MeasureError):
        fit_model.mismatch_header("* empty\n.temp 27\n")


def test_copy_conductances():
    copies = fit_model.CORE_COPIES
    minus = np.full(copies, 0.40)
    plus = minus + 2e-6 / np.linspace(90e-6, 110e-6, copies)
    columns = np.array([[-1, *minus], [1, *plus]])
    conductances = fit_model.copy_conductances(columns)
    assert conductances[0] == pytest.approx(90e-6) and conductances[-1] == pytest.approx(110e-6)


def test_copy_conductances_garbled_fails():
    copies = fit_model.CORE_COPIES
    falling = np.array([[-1, *np.full(copies, 0.41)], [1, *np.full(copies, 0.40)]])
    swapped = np.array([[1, *np.full(copies, 0.40)], [-1, *np.full(copies, 0.41)]])
    short = np.array([[-1, 0.40], [1, 0.42]])
    for columns in (falling, swapped, short):
        with pytest.raises(MeasureError):
            fit_model.copy_conductances(columns)


def test_top_instances_rename_nets_and_keep_order():
    top = ".subckt needlebias vdd vss a\nxone vdd vss hi\n+ a one\n* comment\nxtwo vss a two\n.ends\n"
    assert fit_model.top_instances(top, ("xtwo", "xone"), {"vss": "0", "hi": "0"}) == ["xone vdd 0 0 a one", "xtwo 0 a two"]
    assert fit_model.top_instances(top, ("xone",), {"a": "a7"}, suffix="7") == ["xone7 vdd vss hi a7 one"]


def test_top_instances_of_the_real_top():
    lines = fit_model.top_instances(fit_model.runner.TOP.read_text(), fit_model.REFERENCE_BLOCKS, {"vss": "0", "hi": "0"})
    assert [line.split()[0] for line in lines] == list(fit_model.REFERENCE_BLOCKS)
    assert "xreference vdd 0 pgf 0 nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference" in lines


def test_top_instances_missing_or_twice_fails():
    top = "xone vdd vss one\n"
    with pytest.raises(MeasureError):
        fit_model.top_instances(top, ("xone", "xtwo"), {})
    with pytest.raises(MeasureError):
        fit_model.top_instances(top + top, ("xone",), {})


def test_loop_nets_of_the_real_top_are_each_copys_own():
    nets = fit_model.loop_nets(fit_model.runner.TOP.read_text())
    assert set(nets) == {"pg", "nb", "b", "release", "gmtest"}
    assert not set(nets) & fit_model.SHARED_NETS


def test_loop_nets_follow_a_new_net_and_fail_without_blocks():
    top = ".subckt needlebias vdd vss\nxcore vdd vss pg nb b trim_0 trim_1 trim_2 trim_3 extra core\n" \
          "xota vdd vss b nb pg pg b bypass ota\nxstartup vdd vss nb pg nmir release extra startup\n" \
          "xreplica vdd vss pg extra gmtest replica\n.ends needlebias\n"
    assert fit_model.loop_nets(top) == ["pg", "nb", "b", "extra", "release", "gmtest"]
    with pytest.raises(MeasureError):
        fit_model.loop_nets(".subckt needlebias vdd vss\nxcore vdd vss core\n.ends needlebias\n")
