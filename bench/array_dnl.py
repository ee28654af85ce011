#!/usr/bin/env python3
"""Worst DNL of the mirror array alone, built from the group currents of bench/array_dnl.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from dnl import print_worst
from measure import MeasureError, dnl, read_columns

OUTPUTS = 4
GROUP_UNITS = [4, 1, 2, 4, 8, 16]
CODES = 32
# the high range quarters the reference, so its groups carry about four times the low range's
RANGE_RATIO = (3.0, 5.0)


def group_currents(columns):
    """Group currents (A) by range, each an array of (output, group), from the columns of wrdata.

    The columns are the sweep, the range and the 24 load currents, output by output."""
    groups = len(GROUP_UNITS)
    if columns.ndim != 2 or columns.shape != (2, 2 + OUTPUTS * groups):
        raise MeasureError(f"expected two points of sweep, range and {OUTPUTS * groups} currents")
    found = {}
    for range_bit in (0, 1):
        row = columns[range_bit]
        if not (np.isclose(row[0], range_bit) and np.isclose(row[1], range_bit)):
            raise MeasureError("the range points are out of order")
        found[range_bit] = -row[2:].reshape(OUTPUTS, groups)
    for range_bit, currents in found.items():
        if np.any(currents <= 0):
            raise MeasureError(f"a group carries no current in range {range_bit}")
    ratio = found[1].sum() / found[0].sum()
    if not RANGE_RATIO[0] < ratio < RANGE_RATIO[1]:
        raise MeasureError(f"the high range carries {ratio:.2f} times the low range")
    return found


def code_currents(groups):
    """Current of every code, the base group plus the groups that its bits turn on."""
    groups = np.asarray(groups, dtype=float)
    if groups.shape != (len(GROUP_UNITS),):
        raise MeasureError(f"expected {len(GROUP_UNITS)} group currents")
    bits = (np.arange(CODES)[:, None] >> np.arange(len(GROUP_UNITS) - 1)) & 1
    return groups[0] + bits @ groups[1:]


def worst_dnl(found):
    """Worst |DNL| by (output, range)."""
    return {(output, range_bit): float(np.max(np.abs(dnl(code_currents(currents[output])))))
            for range_bit, currents in found.items() for output in range(OUTPUTS)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "Transient op started" in (folder / "run.log").read_text(errors="replace"):
            raise MeasureError("an operating point needed the transient fallback")
        found = group_currents(read_columns(folder / "array_dnl.txt"))
        worst = worst_dnl(found)
    except (MeasureError, OSError) as error:
        print(f"array_dnl: {error}", file=sys.stderr)
        return 1
    for range_bit, currents in found.items():
        unit = currents[:, 1:].sum() / (OUTPUTS * (sum(GROUP_UNITS) - GROUP_UNITS[0]))
        print(f"unit_{'hi' if range_bit else 'lo'}_ua = {unit * 1e6:.4f}")
    print_worst(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
