#!/usr/bin/env python3
"""Return ratio of the OTA loop from the two runs of bench/loop.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, fit_poles_zero, loop_figures, read_columns, return_ratio


def complex_column(path):
    """Frequency and the complex vector of a wrdata file (frequency, real, imaginary)."""
    columns = read_columns(path, 3)
    return columns[:, 0], columns[:, 1] + 1j * columns[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, va = complex_column(folder / "loop_voltage.txt")
        frequency_current, through = complex_column(folder / "loop_current.txt")
        if not np.allclose(frequency, frequency_current):
            raise MeasureError("the two runs have other frequencies")
        # i(vtian) flows from probe_x to probe_a, the reverse of the current a to x
        ratio = return_ratio(va, -through)
        figures = loop_figures(frequency, ratio)
    except (MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
    print(f"negative = {figures['negative']}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")
    if math.isfinite(figures["ugf_hz"]):
        print(f"ugf_mhz = {figures['ugf_hz'] / 1e6:.4f}")
        try:
            _, second, zero = fit_poles_zero(frequency, ratio, 10 * figures["ugf_hz"])
        except (MeasureError, np.linalg.LinAlgError) as error:
            print(f"loop: no pole and zero fit ({error})", file=sys.stderr)
        else:
            print(f"pole_b_mhz = {second / 1e6:.4f}")
            print(f"zero_mhz = {zero / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
