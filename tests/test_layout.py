import importlib.util
import math
import re

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("mirror_array_layout", ROOT / "layout" / "mirror_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def placed():
    return layout.placement()


def schematic_counts():
    counts = {}
    for line in (ROOT / "circuit" / "mirror_array.spice").read_text().splitlines():
        if re.match(r"x\S+\s", line):
            words = line.split()
            assert words[2:6] == ["nmir", "vss", "vss", "sg13_lv_nmos"], line
            counts[words[1]] = counts.get(words[1], 0) + 1
    return counts


def test_units_per_net_match_schematic(placed):
    drawn = {}
    for net in placed.values():
        if net is not None:
            drawn[net] = drawn.get(net, 0) + 1
    expected = schematic_counts()
    assert sum(expected.values()) == 148
    assert drawn == expected
    assert len(placed) == layout.ROWS * layout.COLUMNS


def test_groups_centred(placed):
    offsets = layout.centroid_offsets(placed)
    for net, count in layout.drain_nets().items():
        if count > 1:
            dx, dy = offsets[net]
            assert abs(dx) <= 1 and abs(dy) <= 1, net


def test_reference_set_centred(placed):
    dx, dy = layout.centroid_offsets(placed)["reference"]
    assert dx == pytest.approx(0) and dy == pytest.approx(0)
    # the two slices that stay on in the high range share the centre too
    slices = [position for position, net in placed.items() if net in ("r0", "r1")]
    centre = ((layout.ROWS - 1) / 2, (layout.COLUMNS - 1) / 2)
    assert sum(row for row, _ in slices) / 2 == pytest.approx(centre[0])
    assert sum(column for _, column in slices) / 2 == pytest.approx(centre[1])


def test_reference_slices_spread(placed):
    offsets = layout.centroid_offsets(placed)
    reach = [math.hypot(*offsets[f"r{k}"]) for k in range(8)]
    assert max(reach) > 3


def test_singles_nearest_centre(placed):
    centre = ((layout.ROWS - 1) / 2, (layout.COLUMNS - 1) / 2)

    def distance(position):
        return math.hypot((position[0] - centre[0]) * layout.PITCH_Y, (position[1] - centre[1]) * layout.PITCH_X)

    singles = [distance(position) for position, net in placed.items() if net and net.endswith("_1")]
    others = [distance(position) for position, net in placed.items() if net and not net.endswith("_1")]
    assert len(singles) == 4
    assert max(singles) <= min(others)


def test_every_row_fits_its_tracks(placed):
    for row in range(layout.ROWS):
        nets = {placed[row, column] for column in range(layout.COLUMNS)} - {None}
        assert len(nets) <= layout.TRACKS


def test_unequal_offsets_found():
    # a hand-made placement with d0_5 pulled to one side must read off centre
    placed = layout.placement()
    spare = [position for position, net in placed.items() if net is None]
    moved = next(position for position, net in placed.items() if net == "d0_5" and position[1] > 7)
    placed[spare[0]], placed[moved] = "d0_5", None
    dx, _ = layout.centroid_offsets(placed)["d0_5"]
    assert dx != pytest.approx(0)
