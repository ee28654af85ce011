import math
import re

import pytest

import regloop
from conftest import ROOT
from measure import MeasureError

SINK = (ROOT / "circuit" / "sink.spice").read_text()
REGULATOR = (ROOT / "circuit" / "cas_reg.spice").read_text()
TOP = (ROOT / "circuit" / "needlebias.spice").read_text()
XREG = re.search(r"(?m)^xreg\s.*$", SINK)[0]


def words_of(lines):
    return [line.split() for line in lines]


# sink copy

def test_sink_copy_moves_only_the_regulator_output():
    copy = regloop.sink_copy(SINK, REGULATOR)
    ports, body = regloop.subcircuit(SINK, "sink")
    assert copy[0].split() == [".subckt", "sink_loop", *ports, "probe_a", "vcas_own"]
    assert copy[-1] == ".ends sink_loop"
    regulators = [words for words in words_of(copy) if words[-1:] == ["cas_reg"]]
    assert regulators == [["xreg", "vdd", "vss", "pg", "reg_ref", "d0", "probe_a", "cas_reg"]]
    assert [words for words in words_of(copy) if words[:1] == ["voffset"]] == [["voffset", "ref", "reg_ref", "dc", "0"]]
    untouched = [line for line in copy[1:-1] if not line.startswith(("xreg ", "voffset "))]
    assert untouched == [line for line in body if not line.startswith("xreg ")]
    # every cascode gate and switch stays on vcas_own
    assert sum("vcas_own" in words for words in words_of(copy[1:-1])) == sum("vcas_own" in line.split() for line in body) - 1


def test_sink_copy_follows_a_changed_sink():
    trimmed = "\n".join(line for line in SINK.splitlines() if not line.startswith("xcas0_3 "))
    copy = regloop.sink_copy(trimmed, REGULATOR)
    assert not any(line.startswith("xcas0_3 ") for line in copy)
    assert len(copy) == len(regloop.sink_copy(SINK, REGULATOR)) - 1
    moved = SINK.replace(XREG, XREG.replace(" vcas_own ", " vcas_reg "))
    copy = regloop.sink_copy(moved, REGULATOR)
    assert copy[0].split()[-2:] == ["probe_a", "vcas_reg"]


def test_sink_copy_without_one_regulator_fails():
    with pytest.raises(MeasureError, match="0 cas_reg"):
        regloop.sink_copy(SINK.replace(XREG, "* no regulator"), REGULATOR)
    with pytest.raises(MeasureError, match="2 cas_reg"):
        regloop.sink_copy(SINK.replace(XREG, XREG + "\n" + XREG.replace("xreg", "xreg_twin", 1)), REGULATOR)
    with pytest.raises(MeasureError, match="ports"):
        regloop.sink_copy(SINK.replace(XREG, XREG.replace(" vcas_own ", " ")), REGULATOR)
    with pytest.raises(MeasureError):
        regloop.sink_copy("* no sink here\n", REGULATOR)


def test_sink_copy_with_regulator_output_as_port_fails():
    header = re.search(r"(?m)^\.subckt sink .*$", SINK)[0]
    with pytest.raises(MeasureError, match="already a port"):
        regloop.sink_copy(SINK.replace(header, header + " vcas_own"), REGULATOR)
    with pytest.raises(MeasureError, match="already has a net"):
        regloop.sink_copy(SINK.replace(header, header + " probe_a"), REGULATOR)


def test_regulator_without_gate_port_fails():
    with pytest.raises(MeasureError, match="no port gate"):
        regloop.sink_copy(SINK, REGULATOR.replace("ref sense gate", "ref sense drive"))


# top copy

def test_top_copy_moves_only_xsink0():
    copy = regloop.top_copy(TOP)
    ports, body = regloop.subcircuit(TOP, "needlebias")
    assert copy[0].split() == [".subckt", "needlebias_reg", *ports, "probe_a", "probe_x"]
    assert copy[-1] == ".ends needlebias_reg"
    changed = [(old, new) for old, new in zip(body, copy[1:-1]) if old != new]
    assert len(copy) == len(body) + 2 and len(changed) == 1
    old, new = (line.split() for line in changed[0])
    assert new[0] == "xsink0" and new == old[:-1] + ["probe_a", "probe_x", "sink_loop"]


def test_top_copy_without_one_xsink0_fails():
    line = re.search(r"(?m)^xsink0\s.*$", TOP)[0]
    with pytest.raises(MeasureError, match="0 instances"):
        regloop.top_copy(TOP.replace(line, "* no sink 0"))
    with pytest.raises(MeasureError, match="2 instances"):
        regloop.top_copy(TOP.replace(line, line + "\n" + line))
    with pytest.raises(MeasureError, match="not a sink"):
        regloop.top_copy(TOP.replace(line, line.replace(" sink", " other_sink")))


def test_output_nets_follow_the_ports():
    assert regloop.output_nets(TOP, SINK, REGULATOR) == [("d0_0", "r0"), ("d1_0", "r0"), ("d2_0", "r0"), ("d3_0", "r0")]
    line = re.search(r"(?m)^xsink2\s.*$", TOP)[0]
    assert regloop.output_nets(TOP.replace(line, line.replace(" r0 ", " r2 ")), SINK, REGULATOR)[2] == ("d2_0", "r2")
    with pytest.raises(MeasureError, match="not a port"):
        regloop.output_nets(TOP, SINK.replace(XREG, XREG.replace(" d0 ", " d0_inner ")), REGULATOR)


def test_deck_places_dut_first_with_the_copies_ports(tmp_path):
    corner = regloop.runner.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                                    "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    nets = regloop.output_nets(TOP, SINK, REGULATOR)
    lines = regloop.deck(corner, 1, 31, 8, "x", nets)
    regloop.runner.check_dut_first(lines)
    header = next(line for line in lines if line.startswith(".subckt needlebias_reg")).split()
    dut = next(line for line in lines if line.startswith("xdut ")).split()
    assert dut[-3:] == ["probe_a", "probe_x", "needlebias_reg"] and len(dut[1:-1]) == len(header[2:])
    assert "alter v.xdut.xsink0.voffset dc = $&applied" in lines
    assert "let applied = normal_sense0 - normal_ref" in lines
    assert "vcode0_4 code0_4_src 0 dc 1.2" in lines and "vhi hi_src 0 dc 1.2" in lines


# offset arithmetic

def test_offsets_known_answers_both_signs():
    values = regloop.offsets([0.1445, 0.1460, 0.1450], 0.1450)
    assert values == pytest.approx([-0.5e-3, 1.0e-3, 0.0], abs=1e-12)
    assert regloop.worst_offset(values) == pytest.approx(1.0e-3)
    assert regloop.worst_offset([-2e-3, 1e-3]) == pytest.approx(-2e-3)
    assert regloop.worst_offset([1e-3, -2e-3]) == pytest.approx(-2e-3)


@pytest.mark.parametrize("senses, ref", [([], 0.1), ([0.1, math.nan], 0.1), ([0.1], "0.1"), ([0.1], math.inf)])
def test_offsets_garbled_fail(senses, ref):
    with pytest.raises(MeasureError):
        regloop.offsets(senses, ref)


def test_current_shift_known_answers():
    assert regloop.current_shift_pct(20.02e-6, 20e-6) == pytest.approx(0.1)
    assert regloop.current_shift_pct(19.98e-6, 20e-6) == pytest.approx(0.1)
    assert regloop.current_shift_pct(20e-6, 19.6e-6) == pytest.approx(2.0408163, rel=1e-6)
    for normal, removed in [(0.0, 20e-6), (20e-6, -20e-6), (math.nan, 20e-6)]:
        with pytest.raises(MeasureError):
            regloop.current_shift_pct(normal, removed)


def test_landing_catches_a_wrong_source():
    regloop.check_landing(-0.55e-3, -0.55e-3, 0.2e-6)
    with pytest.raises(MeasureError, match="held"):
        regloop.check_landing(-0.55e-3, 0.55e-3, 0.2e-6)
    with pytest.raises(MeasureError, match="held"):
        regloop.check_landing(-0.55e-3, -1.1e-3, 0.2e-6)
    with pytest.raises(MeasureError, match="from r0"):
        regloop.check_landing(-0.55e-3, -0.55e-3, -1.1e-3)


def state_log(sense0=0.1447, removed0=0.14528, applied=None, normal_current=43.475e-6, removed_current=43.49e-6):
    applied = sense0 - 0.14528 if applied is None else applied
    lines = [f"normal_sense{output} = {value:.12e}" for output, value in enumerate([sense0, 0.1449, 0.1458, 0.1450])]
    lines += [f"normal_ref = {0.14528:.12e}", f"normal_current = {normal_current:.12e}"]
    lines += [f"removed_sense0 = {removed0:.12e}", f"removed_ref = {0.14528:.12e}",
              f"removed_current = {removed_current:.12e}", f"applied_dc = {applied:.6e}"]
    return "\n".join(lines) + "\n"


def test_offset_figures_from_a_log():
    offset, shift = regloop.offset_figures(state_log(), 4)
    assert offset == pytest.approx(-0.58e-3, abs=1e-9)
    assert shift == pytest.approx((1 - 43.475 / 43.49) * 100, rel=1e-6)
    offset, shift = regloop.offset_figures(state_log(sense0=0.1455, applied=0.22e-3), 4)
    assert offset == pytest.approx(0.52e-3, abs=1e-9)


def test_offset_figures_of_a_loop_not_negative():
    offset, shift = regloop.offset_figures(state_log(sense0=0.0, removed0=0.0), 4, negative=False)
    assert offset == pytest.approx(-0.14528) and shift is None
    with pytest.raises(MeasureError, match="from r0"):
        regloop.offset_figures(state_log(sense0=0.0, removed0=0.0), 4)


@pytest.mark.parametrize("edit", [lambda log: log.replace("normal_ref", "normal_rf"),
                                  lambda log: log.replace("removed_current = ", "removed_current = x"),
                                  lambda log: log + "normal_sense2 = 0.1\n",
                                  lambda log: log.replace("applied_dc", "applied")])
def test_offset_figures_garbled_log_fails(edit):
    with pytest.raises(MeasureError):
        regloop.offset_figures(edit(state_log()), 4)


# worst over states

def figures(pm, negative=1, shift=0.03, ugf=0.44e6):
    return {"pm_deg": pm, "negative": negative, "ugf_hz": ugf, "dc_gain_db": 60.0, "offset_v": -0.5e-3, "shift_pct": shift}


def test_worst_over_states_both_orders():
    first = {(0, 0): figures(62.0, shift=0.02), (0, 31): figures(51.5, shift=0.08), (1, 0): figures(70.0, shift=0.05)}
    second = {(0, 0): figures(51.5, shift=0.08), (0, 31): figures(62.0, shift=0.02), (1, 0): figures(70.0, shift=0.05)}
    assert regloop.worst(first) == regloop.worst(second) == (51.5, 1, 0.08)
    lines = regloop.printed(first)
    assert lines[-3:] == ["reg_pm_deg = 51.50", "reg_negative = 1", "reg_offset_pct = 0.08000"]
    assert "pm_low_c31_deg = 51.50" in lines and "ugf_high_c0_mhz = 0.4400" in lines
    assert "offset_low_c0_mv = -0.5000" in lines


def test_worst_with_a_positive_loop():
    latched = figures(-180.0, negative=0, shift=None, ugf=math.nan)
    for states in ({(0, 0): latched, (1, 31): figures(60.0)}, {(0, 0): figures(60.0), (1, 31): latched}):
        assert regloop.worst(states) == (-180.0, 0, None)
        lines = regloop.printed(states)
        assert lines[-2:] == ["reg_pm_deg = -180.00", "reg_negative = 0"]
        assert not any(line.startswith("reg_offset_pct") for line in lines)


def test_worst_without_states_or_with_nan_fails():
    with pytest.raises(MeasureError):
        regloop.worst({})
    with pytest.raises(MeasureError):
        regloop.worst({(0, 0): figures(math.nan)})
    with pytest.raises(MeasureError):
        regloop.worst({(0, 0): figures(60.0, shift=math.inf)})
