#!/usr/bin/env python3
"""Draws the mirror array of needlebias (build/gds/mirror_array.gds) and prints its placement."""

import argparse
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

OUTPUTS = 4
GROUP_UNITS = [4, 1, 2, 4, 8, 16]
REFERENCE_SLICES = 8
ROWS = 10
COLUMNS = 15

# unit, um from the lower left corner of its Activ
UNIT_W = 8.0
UNIT_L = 5.0
SD = 0.45
ACTIVE_X = UNIT_L + 2 * SD
PITCH_X = 6.5
PITCH_Y = 10.4
TIE = 0.6
# gap from a tie's edge to a unit's Activ is 0.7 um, both ways
UNIT_OFFSET = 1.3

# routing
# The busiest rows need 18 tracks (14 drain nets and 4 shields), which fit under the nmir line
# only with the first track low and a pitch of 0.45 um.
TRACK_FIRST = 0.15
TRACK_PITCH = 0.45
TRACK_WIDTH = 0.22
TRACKS = 18
TRUNK_WIDTH = 0.24
CUT = 0.16
VIA = 0.19

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL3: (30, 25)}


def drain_nets():
    """Drain net and unit count of every group, in the schematic's names."""
    nets = {f"r{k}": 1 for k in range(REFERENCE_SLICES)}
    for output in range(OUTPUTS):
        for group, count in enumerate(GROUP_UNITS):
            nets[f"d{output}_{group}"] = count
    return nets


def owner(net):
    """Output of a drain net, or r for the reference slices."""
    return "r" if net.startswith("r") else net.split("_")[0]


def shielded(nets):
    """The nets in their order, with a vss shield wherever the output changes."""
    order = []
    for net in nets:
        if order and owner(order[-1]) != owner(net):
            order.append("vss")
        order.append(net)
    return order


def placement():
    """Net of every unit position (row, column) of the inner grid, None for a spare dummy.

    Units go in point-symmetric pairs, so every net of two or more units has its
    centroid on the array's centre. The group-1 singles take the positions nearest
    the centre. The other pairs are dealt from the centre outwards, each to the net
    furthest behind its share, so every group is spread from the middle to the edge."""
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)

    def distance(position):
        return math.hypot((position[0] - centre[0]) * PITCH_Y, (position[1] - centre[1]) * PITCH_X)

    pairs = []
    for row in range(ROWS // 2):
        for column in range(COLUMNS):
            position = (row, column)
            mirror = (ROWS - 1 - row, COLUMNS - 1 - column)
            pairs.append((distance(position), position, mirror))
    pairs.sort()

    # singles at the centre
    placed = {}
    singles = [f"d{output}_1" for output in range(OUTPUTS)]
    for index in range(0, len(singles), 2):
        _, position, mirror = pairs.pop(0)
        placed[position], placed[mirror] = singles[index], singles[index + 1]

    # the reference slices pair up so that the two that stay on in the high range share a centre
    owners = [(f"r{k}", f"r{k + 1}") for k in range(0, REFERENCE_SLICES, 2)]
    shares = {owner: 1 for owner in owners}
    for output in range(OUTPUTS):
        for group, count in enumerate(GROUP_UNITS):
            if count > 1:
                owner = (f"d{output}_{group}",) * 2
                owners.append(owner)
                shares[owner] = count // 2
    dealt = {owner: 0 for owner in owners}
    for _, position, mirror in pairs:
        waiting = [owner for owner in owners if dealt[owner] < shares[owner]]
        if not waiting:
            placed[position] = placed[mirror] = None
            continue
        owner = min(waiting, key=lambda each: ((dealt[each] + 0.5) / shares[each], owners.index(each)))
        dealt[owner] += 1
        placed[position], placed[mirror] = owner
    return placed


def centroid_offsets(placed):
    """Offset (columns, rows) of each net's centroid from the array's centre, and of the reference set."""
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    members = {}
    for (row, column), net in placed.items():
        if net is not None:
            members.setdefault(net, []).append((row, column))
            if net.startswith("r"):
                members.setdefault("reference", []).append((row, column))
    offsets = {}
    for net, positions in members.items():
        rows = sum(row for row, _ in positions) / len(positions)
        columns = sum(column for _, column in positions) / len(positions)
        offsets[net] = (columns - centre[1], rows - centre[0])
    return offsets


def placement_map(placed):
    lines = []
    for row in reversed(range(ROWS)):
        lines.append(" ".join(f"{placed[row, column] or '--':>5}" for column in range(COLUMNS)))
    return "\n".join(lines)


def snap(value):
    return round(value / 0.005) * 0.005


def draw(placed):
    import gdstk

    cell = gdstk.Cell("mirror_array")

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(layer, x, y, size):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(layer, text, x0, y0, x1, y1):
        box(PIN[layer], x0, y0, x1, y1)
        cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    grid_rows, grid_columns = ROWS + 2, COLUMNS + 2
    left = UNIT_OFFSET
    right = left + (grid_columns - 1) * PITCH_X + ACTIVE_X + (UNIT_OFFSET - TIE)
    top = grid_rows * PITCH_Y

    def origin(row, column):
        return left + column * PITCH_X, row * PITCH_Y + UNIT_OFFSET

    # substrate ties
    # Every row of units has a tie below it and the ladder closes at both sides, so no N+
    # lies more than about 5 um from a tie (LU.b allows 20 um).
    ties = [(0, row * PITCH_Y, right + TIE, row * PITCH_Y + TIE) for row in range(grid_rows + 1)]
    ties += [(0, 0, TIE, top + TIE), (right, 0, right + TIE, top + TIE)]
    for x0, y0, x1, y1 in ties:
        box(ACTIV, x0, y0, x1, y1)
        box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        box(METAL1, x0, y0, x1, y1)
    for row in range(grid_rows + 1):
        x = 1.0
        while x < right - 0.4:
            square(CONT, x, row * PITCH_Y + TIE / 2, CUT)
            x += 1.0
    for x in (TIE / 2, right + TIE / 2):
        for row in range(grid_rows):
            y = row * PITCH_Y + TIE + 0.5
            while y < (row + 1) * PITCH_Y - 0.4:
                square(CONT, x, y, CUT)
                y += 1.0

    # units
    contacts = int((UNIT_W - 0.2 - CUT) // 0.36) + 1
    first = (UNIT_W - (contacts - 1) * 0.36) / 2
    gate_x = SD + UNIT_L / 2
    gate_y = UNIT_W + 0.28
    drains = {}
    for row in range(grid_rows):
        for column in range(grid_columns):
            x, y = origin(row, column)
            inner = 0 < row < grid_rows - 1 and 0 < column < grid_columns - 1
            net = placed[row - 1, column - 1] if inner else None
            box(ACTIV, x, y, x + ACTIVE_X, y + UNIT_W)
            box(GATPOLY, x + SD, y - 0.18, x + SD + UNIT_L, y + UNIT_W + 0.45)
            for side in (SD / 2, ACTIVE_X - SD / 2):
                for k in range(contacts):
                    square(CONT, x + side, y + first + k * 0.36, CUT)
            for k in range(-3, 4):
                square(CONT, x + gate_x + 0.5 * k, y + gate_y, CUT)
            top_of_strips = UNIT_W if net else UNIT_W + 0.43
            box(METAL1, x + 0.07, y - (UNIT_OFFSET - TIE / 2), x + 0.38, y + top_of_strips)
            box(METAL1, x + ACTIVE_X - 0.38, y, x + ACTIVE_X - 0.07, y + top_of_strips)
            if net:
                box(METAL1, x + 1.3, y + UNIT_W + 0.13, x + ACTIVE_X - 1.3, y + UNIT_W + 0.43)
                square(VIA1, x + gate_x, y + gate_y, VIA)
                drains.setdefault((row, net), []).append(x + ACTIVE_X - SD / 2)
            else:
                # dummy: gate, drain and source on vss, so LVS drops it
                box(METAL1, x + 0.07, y + UNIT_W + 0.13, x + ACTIVE_X - 0.07, y + UNIT_W + 0.43)

    # vertical trunks, one a net and a vss shield between outputs, spread over the inner columns
    names = ["nmir"] + shielded(drain_nets())
    span_left = origin(0, 1)[0]
    span = COLUMNS * PITCH_X
    columns = [(name, snap(span_left + (k + 0.5) * span / len(names))) for k, name in enumerate(names)]
    trunks = {name: x for name, x in columns if name != "vss"}

    # horizontal tracks, one a net in every row, grouped by output with vss shields between
    # The shields run the full width onto the side ties.
    reach = {name: [] for name in trunks}
    shields = []
    for row in range(1, grid_rows - 1):
        _, y = origin(row, 0)
        tracks = shielded(sorted({net for (each, net) in drains if each == row}))
        assert len(tracks) <= TRACKS
        for track, net in enumerate(tracks):
            track_y = y + TRACK_FIRST + track * TRACK_PITCH
            if net == "vss":
                box(METAL2, 0, track_y - TRACK_WIDTH / 2, right + TIE, track_y + TRACK_WIDTH / 2)
                for x in (TIE / 2, right + TIE / 2):
                    square(VIA1, x, track_y, VIA)
                shields.append(track_y)
                continue
            xs = drains[row, net]
            for drain_x in xs:
                square(VIA1, drain_x, track_y, VIA)
            ends = xs + [trunks[net]]
            box(METAL2, min(ends) - 0.3, track_y - TRACK_WIDTH / 2, max(ends) + 0.3, track_y + TRACK_WIDTH / 2)
            square(VIA2, trunks[net], track_y, VIA)
            reach[net].append(track_y)
        nmir_y = y + gate_y
        box(METAL2, origin(row, 1)[0], nmir_y - 0.15, origin(row, grid_columns - 2)[0] + ACTIVE_X, nmir_y + 0.15)
        square(VIA2, trunks["nmir"], nmir_y, VIA)
        reach["nmir"].append(nmir_y)

    # trunks up to the ports at the top edge, shields down onto every track shield
    for name, x in columns:
        if name == "vss":
            box(METAL3, x - TRUNK_WIDTH / 2, min(shields) - 0.3, x + TRUNK_WIDTH / 2, top + TIE)
            for shield_y in shields:
                square(VIA2, x, shield_y, VIA)
            continue
        bottom = min(reach[name]) - 0.3
        box(METAL3, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top + TIE)
        label(METAL3, name, x - TRUNK_WIDTH / 2, top, x + TRUNK_WIDTH / 2, top + TIE)
    label(METAL1, "vss", 0, top / 2 - 1, TIE, top / 2 + 1)

    library = gdstk.Library("needlebias", unit=1e-6, precision=5e-9)
    library.add(cell)
    return library, (right + TIE, top + TIE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "mirror_array.gds")
    args = parser.parse_args()

    placed = placement()
    print(placement_map(placed))
    print()
    offsets = centroid_offsets(placed)
    for net in ["reference"] + list(drain_nets()):
        dx, dy = offsets[net]
        print(f"{net:>9}: centroid {dx:+.2f} columns, {dy:+.2f} rows from the centre")

    library, (width, height) = draw(placed)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"\n{args.out}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
