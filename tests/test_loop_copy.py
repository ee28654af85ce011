import re

import pytest

import loop
from conftest import ROOT
from measure import MeasureError

TOP = (ROOT / "circuit" / "needlebias.spice").read_text()


def instance_lines(lines):
    return sorted(" ".join(line.split()).lower() for line in lines if line.strip() and line.strip()[0] not in "*;")


def test_copy_moves_only_the_ota_output():
    copy = loop.probe_copy(TOP)
    header = copy[0].split()
    ports = re.search(r"(?ims)^\.subckt\s+needlebias\s+(.*?)$", TOP.replace("\n+", " "))[1].split()
    assert header[:2] == [".subckt", "needlebias_loop"]
    assert header[2:] == ports + ["probe_a", "pg"]
    assert copy[-1] == ".ends needlebias_loop"
    top_body = re.search(r"(?ims)^\.subckt\s+needlebias\b.*?$(.*?)^\.ends", TOP.replace("\n+", " "))[1]
    expected = []
    for line in top_body.splitlines():
        words = line.split()
        if words[-1:] == ["ota"]:
            words[5] = "probe_a"
        expected.append(" ".join(words))
    assert instance_lines(copy[1:-1]) == instance_lines(expected)
    ota = [line for line in copy if line.split()[-1:] == ["ota"]]
    assert len(ota) == 1 and ota[0].split()[5] == "probe_a" and ota[0].split()[6] == "pg"


def test_copy_follows_a_removed_line():
    trimmed = "\n".join(line for line in TOP.splitlines() if not line.startswith("xwire_vcas"))
    copy = loop.probe_copy(trimmed)
    assert not any(line.startswith("xwire_vcas") for line in copy)
    assert len(copy) == len(loop.probe_copy(TOP)) - 1


def test_copy_without_ota_on_pg_fails():
    line = re.search(r"(?m)^x\S*\s.*\sota\s*$", TOP)[0]
    words = line.split()
    moved = " ".join(words[:5] + ["elsewhere"] + words[6:])
    with pytest.raises(MeasureError):
        loop.probe_copy(TOP.replace(line, moved))
    with pytest.raises(MeasureError):
        loop.probe_copy(TOP.replace(line, "* no ota"))
    with pytest.raises(MeasureError):
        loop.probe_copy(TOP.replace(line, line + "\n" + line.replace(words[0], words[0] + "_twin", 1)))
    with pytest.raises(MeasureError):
        loop.probe_copy("* no top here\n")


# copy held in the start-up state

def body_lines(copy):
    return [" ".join(line.split()) for line in copy[1:-1]]


def test_hold_copy_brings_out_only_bypass():
    settled, held = loop.probe_copy(TOP), loop.probe_copy(TOP, hold=True)
    assert held[0].split() == settled[0].split() + ["bypass"]
    assert held[-1] == settled[-1] == ".ends needlebias_loop"
    assert body_lines(held) == body_lines(settled)
    ota = [line.split() for line in held if line.split()[-1:] == ["ota"]]
    filters = [line.split() for line in held if line.split()[-1:] == ["ref_filter"]]
    assert ota[0][8] == "bypass" and filters[0][6] == "bypass"


def test_hold_copy_follows_a_removed_line():
    trimmed = "\n".join(line for line in TOP.splitlines() if not line.startswith("xwire_vcas"))
    copy = loop.probe_copy(trimmed, hold=True)
    assert not any(line.startswith("xwire_vcas") for line in copy)
    assert len(copy) == len(loop.probe_copy(TOP, hold=True)) - 1


def renamed_on(block, net):
    """The top with the bypass net renamed on the instance of `block` only."""
    line = re.search(rf"(?m)^x\S*\s.*\s{block}\s*$", TOP)[0]
    return TOP.replace(line, line.replace(" bypass ", f" {net} "))


def test_hold_copy_without_bypass_fails():
    with pytest.raises(MeasureError, match="no net bypass"):
        loop.probe_copy(TOP.replace(" bypass ", " gate_hold "), hold=True)
    # the settled copy does not need the net
    assert loop.probe_copy(TOP.replace(" bypass ", " gate_hold "))


@pytest.mark.parametrize("block", ["ota", "ref_filter"])
def test_hold_copy_with_split_net_fails(block):
    with pytest.raises(MeasureError, match="not both on bypass"):
        loop.probe_copy(renamed_on(block, "bypass_split"), hold=True)


def test_hold_copy_with_bypass_port_fails():
    top = TOP.replace("trim_3 gmtest", "trim_3 gmtest bypass", 1)
    with pytest.raises(MeasureError, match="already has a port"):
        loop.probe_copy(top, hold=True)


def test_hold_copy_without_filter_fails():
    line = re.search(r"(?m)^x\S*\s.*\sref_filter\s*$", TOP)[0]
    with pytest.raises(MeasureError):
        loop.probe_copy(TOP.replace(line, "* no filter"), hold=True)


@pytest.mark.parametrize("hold, tail", [(False, ["probe_a", "probe_x", "needlebias_loop"]),
                                        (True, ["probe_a", "probe_x", "vdd", "needlebias_loop"])])
def test_deck_ties_bypass_to_vdd(tmp_path, hold, tail):
    corner = loop.runner.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                                 "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    lines = loop.deck(corner, 8, "x", hold=hold)
    header = next(line for line in lines if line.startswith(".subckt needlebias_loop")).split()
    dut = next(line for line in lines if line.startswith("xdut ")).split()
    assert dut[-len(tail):] == tail
    assert len(dut[1:-1]) == len(header[2:])
    assert sum(line.startswith(".subckt") for line in lines) == 1


# worst start-up margin over codes

def test_startup_worst_both_orders():
    good = {"pm_deg": 80.0, "negative": 1}
    poor = {"pm_deg": 59.65, "negative": 1}
    first = loop.startup_lines({8: good, 0: poor, 15: good})
    second = loop.startup_lines({8: poor, 0: good, 15: good})
    assert first == ["pm_startup_trim8_deg = 80.00", "pm_startup_trim0_deg = 59.65",
                     "pm_startup_trim15_deg = 80.00", "pm_startup_deg = 59.65"]
    assert second[-1] == "pm_startup_deg = 59.65"
    assert second[0] == "pm_startup_trim8_deg = 59.65"


def test_startup_latched_loop_is_worst():
    good = {"pm_deg": 80.0, "negative": 1}
    latched = {"pm_deg": -180.0, "negative": 0}
    assert loop.startup_lines({8: latched, 0: good})[-1] == "pm_startup_deg = -180.00"
    assert loop.startup_lines({8: good, 0: latched})[-1] == "pm_startup_deg = -180.00"


def test_startup_without_runs_fails():
    with pytest.raises(MeasureError):
        loop.startup_lines({})
