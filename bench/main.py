#!/usr/bin/env python3
"""Output currents of the whole-circuit transient of bench/main.sp against code and range."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_columns, worst_abs

UNIT = 1.25e-6
OUTPUTS = 4
# (range, code, start of the state in s), as the PWL sources of bench/main.sp set them
STATES = [(0, 0, 16e-6), (0, 12, 24e-6), (0, 31, 32e-6), (1, 0, 40e-6), (1, 12, 48e-6), (1, 31, 56e-6)]
HOLD = 8e-6
WINDOW = 1e-6


def nominal(hi, code):
    return (4 + code) * UNIT * (4 if hi else 1)


def state_currents(columns):
    """{(output, hi, code): current in A}, averaged over the last microsecond of each state."""
    if columns.ndim != 2 or columns.shape[1] != 1 + OUTPUTS:
        raise MeasureError("expected time and four output currents")
    time = columns[:, 0]
    found = {}
    for hi, code, start in STATES:
        window = (time >= start + HOLD - WINDOW) & (time < start + HOLD)
        if window.sum() < 3:
            raise MeasureError(f"the record has too few points at {(start + HOLD) * 1e6:g} us")
        for output in range(OUTPUTS):
            found[(output, hi, code)] = -float(np.mean(columns[window, 1 + output]))
    return found


def errors(currents):
    """Errors in percent: against nominal, and against each output's own code-12 low-range current."""
    absolute, ratio = [], []
    for (output, hi, code), value in currents.items():
        absolute.append(100 * (value / nominal(hi, code) - 1))
        own = currents[(output, 0, 12)] * nominal(hi, code) / nominal(0, 12)
        ratio.append(100 * (value / own - 1))
    return worst_abs(absolute), worst_abs(ratio)


def main():
    try:
        currents = state_currents(read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "main.txt"))
        absolute, ratio = errors(currents)
        range_ratio = np.mean([currents[(output, 1, 12)] / currents[(output, 0, 12)] for output in range(OUTPUTS)])
    except (MeasureError, OSError, ZeroDivisionError) as error:
        print(f"main: {error}", file=sys.stderr)
        return 1
    for (output, hi, code), value in sorted(currents.items()):
        print(f"i_out{output}_c{code}_{'hi' if hi else 'lo'}_ua = {value * 1e6:.4f}")
    print(f"range_ratio = {range_ratio:.5f}")
    print(f"iout_err_pct = {absolute:.3f}")
    print(f"ratio_err_pct = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
