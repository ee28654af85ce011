#!/usr/bin/env python3
"""Start-up on a 10 us supply ramp at both ends of the code in both ranges."""

import sys

import numpy as np

import runner
import trim
from measure import MeasureError, crossing_time, read_columns, settle_time

RAMP = 10e-6
STOP = 30e-6
SUPPLY_GOOD = 1.08
UNIT = 1.25e-6
CASES = [(0, 0), (0, 31), (1, 0), (1, 31)]


def deck(corner, hi, code, trim_code, name):
    """Inputs are tied high or low through 1 kOhm, so the high ones follow the supply ramp."""
    levels = runner.code_levels(code, hi, trim_code)
    lines = runner.head(f"needlebias start-up, hi {hi}, code {code}", corner, transient=True)
    lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})")
    for pin in runner.pins():
        lines.append(f"r{pin} {'vdd' if levels[pin] else '0'} {pin} {runner.INPUT_OHM:g}")
    for output in range(runner.OUTPUTS):
        lines += [f"vout{output} out{output}_src 0 dc {runner.OUTPUT_VOLT}",
                  f"rout{output} out{output}_src out{output} {runner.OUTPUT_OHM:g}"]
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1",
              "save v(vdd) i(vout0) i(vout1) i(vout2) i(vout3)",
              f"tran 10n {STOP:g} 0 50n",
              "set wr_singlescale",
              f"wrdata {name}.txt v(vdd) i(vout0) i(vout1) i(vout2) i(vout3)",
              ".endc"]
    return lines


def settling(columns, expected):
    """Slowest settling (s) of the four outputs after the supply reaches 1.08 V.

    An output whose final current lies outside half to twice the nominal one is
    dead or latched, and gets the whole time after that point."""
    time, supply = columns[:, 0], columns[:, 1]
    start = crossing_time(time, supply, SUPPLY_GOOD)
    worst = 0.0
    for output in range(runner.OUTPUTS):
        current = -columns[:, 2 + output]
        final = float(np.mean(current[time >= time[-1] - 1e-6]))
        if not 0.5 * expected < final < 2 * expected:
            worst = max(worst, time[-1] - start)
            continue
        worst = max(worst, settle_time(time, current, start=start, final=final))
    return worst


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        figures = {}
        for hi, code in CASES:
            name = f"startup_hi{hi}_code{code}"
            runner.run(deck(corner, hi, code, trim_code, name), name, corner.folder)
            columns = read_columns(corner.folder / f"{name}.txt", 6)
            figures[(hi, code)] = settling(columns, (4 + code) * UNIT * (4 if hi else 1))
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for (hi, code), value in figures.items():
        print(f"settle_{'hi' if hi else 'lo'}_code{code}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(figures.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
