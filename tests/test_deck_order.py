import subprocess

import pytest

import dnl
import gm
import iq
import main as main_bench
import match
import noise
import rangesw
import runner
import startup
import trim
import xtalk


class Corner:
    vdd = 1.2
    temp = 27.0
    seed = "1"
    header = "h.spice"
    netlist = "n.spice"

    def __init__(self, folder):
        self.folder = folder


class Stop(Exception):
    pass


def captured_deck(monkeypatch, call):
    """The lines that `call` hands to runner.run, without running ngspice."""
    decks = []

    def capture(lines, name, folder):
        decks.append(lines)
        raise Stop

    monkeypatch.setattr(runner, "run", capture)
    with pytest.raises(Stop):
        call()
    return decks[0]


def instances(lines):
    """Top-level instance lines of subcircuits and devices, in deck order."""
    found, inside = [], False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] in (".control", ".subckt"):
            inside = True
        elif words[0] in (".endc", ".ends"):
            inside = False
        elif not inside and words[0][0] in "xmnqdj":
            found.append(line)
    return found


def bench_decks(folder):
    corner = Corner(folder)
    return {"main": main_bench.deck(corner, 8, "x"),
            "startup": startup.deck(corner, 1, 31, 8, "x"),
            "rangesw": rangesw.deck(corner, 8, "x"),
            "iq": iq.deck(corner, 8, "x"),
            "dnl": dnl.sweep_lines(corner, 8, "x"),
            "noise": noise.deck(corner, 4, 1, 8, "x"),
            "gm": gm.replica_deck(corner, 8, "x", ["op"]),
            "xtalk": xtalk.deck(corner, 1, 8, "x")}


def test_every_deck_draws_the_trim_search_die(monkeypatch, tmp_path):
    corner = Corner(tmp_path)
    search = instances(captured_deck(monkeypatch, lambda: trim.search(corner)))
    assert search[0] == runner.dut_line()
    decks = bench_decks(tmp_path)
    decks["match"] = captured_deck(monkeypatch, lambda: match.currents(corner, 8))
    for name, lines in decks.items():
        assert instances(lines)[0] == search[0], name
        runner.check_dut_first(lines)


def test_transient_decks_have_loads_after_the_dut(tmp_path):
    decks = bench_decks(tmp_path)
    for name in ("main", "startup", "rangesw", "iq"):
        found = instances(decks[name])
        assert [line.split()[0] for line in found] == ["xdut"] + [f"xload{output}" for output in range(4)], name


# guard in runner.run

def refuse_ngspice(monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(subprocess, "run", no_run)


def quiet_ngspice(monkeypatch):
    def done(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="", stderr="")

    monkeypatch.setattr(subprocess, "run", done)


DUT = "xdut vdd 0 out0 needlebias"
LOAD = "xload0 vdd 0 tail0 inp inn cml_load"


@pytest.mark.parametrize("before", [
    [LOAD],
    ["XLOAD0 vdd 0", "+ tail0 inp inn cml_load"],
    ["xm1 d g 0 0 sg13_lv_nmos w=1u l=1u"],
    ["nfet d g 0 0 psp"],
    ["vsupply vdd 0 1.2", "rpull vdd a 1k", "xwire a 0 cparasitic c=5f"],
])
def test_guard_refuses_an_instance_before_the_dut(monkeypatch, tmp_path, before):
    refuse_ngspice(monkeypatch)
    with pytest.raises(runner.SimulationError):
        runner.run(["* deck", *before, DUT, ".control", "op", ".endc"], "x", tmp_path)


@pytest.mark.parametrize("deck", [
    ["* deck", "vsupply vdd 0 1.2", "rpull vdd a 1k", "bsrc b 0 v = 1", DUT, LOAD],
    ["* deck", ".subckt copy a b", "xinner a b cml_load", ".ends copy", "* note", "XDUT vdd 0 out0 needlebias", LOAD],
    ["* deck", "xcell a b cell", ".control", "op", ".endc"],
])
def test_guard_passes_the_dut_first(monkeypatch, tmp_path, deck):
    quiet_ngspice(monkeypatch)
    assert runner.run(deck, "x", tmp_path) == ""
