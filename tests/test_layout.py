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
        assert len(layout.shielded(sorted(nets))) <= layout.TRACKS


def drawn_wires(placed):
    """Metal2 tracks and Metal3 trunks of the drawn array as (net, x0, y0, x1, y1).

    A trunk is named by its port label, or vss when it has none, and a track by the trunk
    that its Via2 lands on."""
    library, _ = layout.draw(placed)
    cell = library.cells[0]

    def boxes(layer):
        found = []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((x0, y0, x1, y1))
        return found

    labels = {round(each.origin[0], 3): each.text for each in cell.labels if (each.layer, each.texttype) == layout.TEXT[layout.METAL3]}
    trunks = [(labels.get(round((x0 + x1) / 2, 3), "vss"), x0, y0, x1, y1) for x0, y0, x1, y1 in boxes(layout.METAL3)]
    cuts = [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in boxes(layout.VIA2)]
    tracks = []
    for x0, y0, x1, y1 in boxes(layout.METAL2):
        nets = {name for x, y in cuts if x0 < x < x1 and y0 < y < y1
                for name, left, _, right, _ in trunks if left < x < right}
        assert len(nets) == 1, (x0, y0, nets)
        tracks.append((nets.pop(), x0, y0, x1, y1))
    return tracks, trunks


def drain_wires(wires):
    return [wire for wire in wires if re.fullmatch(r"d\d_\d|r\d", wire[0])]


def test_outputs_apart_on_tracks(placed):
    # two tracks of different outputs in one row have a vss shield between them over their common run
    tracks, _ = drawn_wires(placed)
    shields = [track for track in tracks if track[0] == "vss"]
    wires = drain_wires(tracks)
    assert shields and wires
    for index, (net, x0, y0, x1, y1) in enumerate(wires):
        for other, u0, v0, u1, v1 in wires[index + 1:]:
            if y0 // layout.PITCH_Y != v0 // layout.PITCH_Y or layout.owner(net) == layout.owner(other):
                continue
            (_, below), (above, _) = sorted([(y0, y1), (v0, v1)])
            start, stop = max(x0, u0), min(x1, u1)
            assert any(below <= s0 and s1 <= above and s_left <= start and stop <= s_right
                       for _, s_left, s0, s_right, s1 in shields), (net, other)


def test_outputs_apart_on_trunks(placed):
    _, trunks = drawn_wires(placed)
    shields = [trunk for trunk in trunks if trunk[0] == "vss"]
    wires = drain_wires(trunks)
    assert shields and wires
    for index, (net, x0, y0, x1, y1) in enumerate(wires):
        for other, u0, v0, u1, v1 in wires[index + 1:]:
            if layout.owner(net) == layout.owner(other):
                continue
            (_, left), (right, _) = sorted([(x0, x1), (u0, u1)])
            start, stop = max(y0, v0), min(y1, v1)
            assert any(left <= s0 and s1 <= right and s_bottom <= start and stop <= s_top
                       for _, s0, s_bottom, s1, s_top in shields), (net, other)


def test_shields_on_the_side_ties(placed):
    library, (width, _) = layout.draw(placed)
    cell = library.cells[0]
    cuts = {(round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))
            for (x0, y0), (x1, y1) in (polygon.bounding_box() for polygon in cell.polygons
                                       if (polygon.layer, polygon.datatype) == layout.VIA1)}
    tracks, _ = drawn_wires(placed)
    for _, x0, y0, x1, y1 in (track for track in tracks if track[0] == "vss"):
        y = round((y0 + y1) / 2, 3)
        assert (round(layout.TIE / 2, 3), y) in cuts
        assert (round(width - layout.TIE / 2, 3), y) in cuts


def test_unequal_offsets_found():
    # a hand-made placement with d0_5 pulled to one side must read off centre
    placed = layout.placement()
    spare = [position for position, net in placed.items() if net is None]
    moved = next(position for position, net in placed.items() if net == "d0_5" and position[1] > 7)
    placed[spare[0]], placed[moved] = "d0_5", None
    dx, _ = layout.centroid_offsets(placed)["d0_5"]
    assert dx != pytest.approx(0)
