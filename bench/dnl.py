#!/usr/bin/env python3
"""Worst DNL of the four outputs in both ranges, from the sweep of bench/dnl.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, dnl, read_columns

CODES = 32


def curves(columns):
    """Output currents (A) by (output, range), each over the 32 codes.

    Only whole codes are kept, so a finer sweep also works."""
    if columns.ndim != 2 or columns.shape[1] != 6:
        raise MeasureError("expected columns of code, range and four currents")
    columns = columns[np.isclose(columns[:, 0], np.round(columns[:, 0]))]
    if columns.shape != (2 * CODES, 6):
        raise MeasureError(f"expected {2 * CODES} points of code, range and four currents")
    found = {}
    for range_bit in (0, 1):
        block = columns[range_bit * CODES:(range_bit + 1) * CODES]
        if not (np.allclose(block[:, 0], np.arange(CODES)) and np.allclose(block[:, 1], range_bit)):
            raise MeasureError("the sweep points are out of order")
        for output in range(4):
            found[(output, range_bit)] = -block[:, 2 + output]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if log.exists() and "Transient op started" in log.read_text(errors="replace"):
            raise MeasureError("a point of the sweep needed the transient fallback for its operating point")
        found = curves(read_columns(folder / "dnl.txt"))
        worst = {key: float(np.max(np.abs(dnl(curve)))) for key, curve in found.items()}
    except (MeasureError, OSError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for (output, range_bit), value in sorted(worst.items()):
        print(f"dnl_out{output}_{'hi' if range_bit else 'lo'}_lsb = {value:.4f}")
    print(f"dnl_lsb = {max(worst.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
