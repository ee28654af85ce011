#!/usr/bin/env python3
"""Settling of the four outputs after each range step of bench/rangesw.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_columns, settle_time

OUTPUTS = 4
# (step time, end of its window) in s, as the PWL source of bench/rangesw.sp sets them
STEPS = {"up": (20e-6, 30e-6), "down": (30e-6, 40e-6)}


def step_settling(columns, start, stop):
    """Slowest settling (s) of the outputs after a step, to 1% of the mean of the window's last 0.5 us."""
    if columns.ndim != 2 or columns.shape[1] != 1 + OUTPUTS:
        raise MeasureError("expected time and four output currents")
    time = columns[:, 0]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"too few points after the step at {start * 1e6:g} us")
    worst = 0.0
    for output in range(OUTPUTS):
        current = -columns[inside, 1 + output]
        final = float(np.mean(current[time[inside] >= stop - 0.5e-6]))
        worst = max(worst, settle_time(time[inside], current, start=start, final=final))
    return worst


def main():
    try:
        columns = read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "rangesw.txt")
        figures = {name: step_settling(columns, *window) for name, window in STEPS.items()}
    except (MeasureError, OSError) as error:
        print(f"rangesw: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"settle_{name}_us = {value * 1e6:.4f}")
    print(f"settle_us = {max(figures.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
