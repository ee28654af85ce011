import re

from conftest import ROOT


def subcircuit(path, name):
    """Port list and instance lines of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    assert match, f"{path} has no subcircuit {name}"
    lines = [" ".join(line.split()).lower() for line in match[2].splitlines()]
    return match[1].lower().split(), sorted(line for line in lines if line and line[0] not in "*;")


def test_loop_copy_matches_top():
    top_ports, top = subcircuit(ROOT / "circuit" / "needlebias.spice", "needlebias")
    loop_ports, loop = subcircuit(ROOT / "bench" / "loop.sp", "needlebias_loop")
    assert loop_ports == top_ports + ["probe_a", "pg"]
    expected = []
    for line in top:
        words = line.split()
        if words[0] == "xota":
            # the OTA's output (its fifth port) moves to the probe's driver side
            assert words[5] == "pg"
            words[5] = "probe_a"
        expected.append(" ".join(words))
    assert loop == sorted(expected)
