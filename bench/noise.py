#!/usr/bin/env python3
"""Output noise of out0 at 1 MHz, at the code nearest 40 uA in each range after trim."""

import math
import sys

import numpy as np

import dnl
import runner
import trim
from measure import MeasureError, read_columns

TARGET = 40e-6
AT_HZ = 1e6
SENSE_OHM = 100


def nearest_code(currents, target=TARGET):
    """The code whose current lies nearest the target; the lower code wins a tie."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size != dnl.CODES or not np.all(np.isfinite(values)):
        raise MeasureError(f"expected {dnl.CODES} finite currents")
    if np.any(values <= 0):
        raise MeasureError("an output sinks no current")
    return min(range(values.size), key=lambda code: (abs(values[code] - target), code))


def deck(corner, code, hi, trim_code, name):
    """out0's noise current, read as the voltage across its 100 Ohm sense resistor.

    The bench's own resistors are noiseless (noisy=0), because the sense resistor alone
    adds 12.9 pA/rtHz and the inputs' source resistors are not part of the IP."""
    levels = runner.code_levels(code, hi, trim_code)
    lines = runner.head(f"needlebias output noise, code {code}, hi {hi}", corner)
    lines += [f"vsupply vdd 0 {corner.vdd:g}", f"vhigh high 0 {corner.vdd:g}"]
    for pin in runner.pins():
        lines.append(f"r{pin} {'high' if levels[pin] else '0'} {pin} {runner.INPUT_OHM:g} noisy=0")
    for output in range(runner.OUTPUTS):
        stimulus = " ac 1" if output == 0 else ""
        lines += [f"vout{output} out{output}_src 0 dc {runner.OUTPUT_VOLT}{stimulus}",
                  f"rout{output} out{output}_src out{output} {SENSE_OHM} noisy=0"]
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1",
              "noise v(out0, out0_src) vout0 dec 10 100k 10meg",
              "setplot noise1",
              "set wr_singlescale",
              f"wrdata {name}.txt onoise_spectrum",
              ".endc"]
    return lines


def noise_at(columns, frequency=AT_HZ, sense_ohm=SENSE_OHM):
    """Noise current (A/rtHz) at `frequency` from (frequency, V/rtHz) columns, interpolated in log-log."""
    if columns.ndim != 2 or columns.shape[1] != 2:
        raise MeasureError("expected columns of frequency and noise voltage")
    hertz, volts = columns[:, 0], columns[:, 1]
    if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
        raise MeasureError("frequency must be positive and rise")
    if not hertz[0] <= frequency <= hertz[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the noise run")
    if np.any(volts <= 0):
        raise MeasureError("the noise spectrum holds a value that is not positive")
    return 10 ** float(np.interp(math.log10(frequency), np.log10(hertz), np.log10(volts))) / sense_ohm


def worst_range(figures):
    """The larger noise of the two ranges, from {range: (code, current, noise)}."""
    if set(figures) != {0, 1}:
        raise MeasureError("both ranges need a noise figure")
    return max(noise for _, _, noise in figures.values())


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        table = dnl.run_sweep(corner, trim_code, "noise_codes")
        figures = {}
        for hi in (0, 1):
            code = nearest_code(table[(0, hi)])
            name = f"noise_{'hi' if hi else 'lo'}"
            log = runner.run(deck(corner, code, hi, trim_code, name), name, corner.folder)
            runner.check_operating_point(log, f"the noise run of the {'high' if hi else 'low'} range")
            figures[hi] = (code, table[(0, hi)][code], noise_at(read_columns(corner.folder / f"{name}.txt", 2)))
        worst = worst_range(figures)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for hi, (code, current, noise) in figures.items():
        label = "high" if hi else "low"
        print(f"{label}_code = {code}")
        print(f"{label}_current_ua = {current * 1e6:.3f}")
        print(f"{label}_pa = {noise * 1e12:.3f}")
    print(f"out_pa = {worst * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
