#!/usr/bin/env python3
"""Compliance of out0 at the trim code nearest 175 uA, from the sweep of bench/comply.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_columns

TARGET = 175e-6
CODES = 16
POINT = 0.6


def curves(columns):
    """{trim code: (out0 voltages, currents in A)}."""
    if columns.ndim != 2 or columns.shape[1] != 3:
        raise MeasureError("expected columns of out0 voltage, trim code and current")
    found = {}
    for code in range(CODES):
        rows = columns[np.isclose(columns[:, 1], code)]
        if rows.shape[0] < 3 or np.any(np.diff(rows[:, 0]) <= 0):
            raise MeasureError(f"trim code {code} has no rising sweep of out0")
        found[code] = (rows[:, 0], -rows[:, 2])
    return found


def compliance(voltage, current):
    """(max - min) over the sweep, in percent of the current at its top voltage."""
    top = current[np.argmax(voltage)]
    if top <= 0:
        raise MeasureError("out0 sinks no current at the top of the sweep")
    return 100 * (np.max(current) - np.min(current)) / top, top


def check_log(text):
    """Raise when the sweep's operating point needed the transient fallback."""
    if "Transient op started" in text:
        raise MeasureError("the sweep needed the transient fallback for its operating point")
    if not re.search(r"(?m)^\s*Doing analysis at TEMP", text):
        raise MeasureError("the log shows no analysis")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log((folder / "run.log").read_text(errors="replace"))
        found = curves(read_columns(folder / "comply.txt"))
        at_point = {code: float(np.interp(POINT, *found[code])) for code in found}
        code = min(at_point, key=lambda one: (abs(at_point[one] - TARGET), one))
        change, top = compliance(*found[code])
    except (MeasureError, OSError) as error:
        print(f"comply: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"current_ua = {top * 1e6:.3f}")
    print(f"change_pct = {change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
