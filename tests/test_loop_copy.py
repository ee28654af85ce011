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
