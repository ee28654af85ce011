#!/usr/bin/env python3
"""Start-up on a supply ramp at both ends of the code in both ranges."""

import argparse
import sys

import runner
import trim
from measure import MeasureError, crossing_time, period_mean, read_columns, settle_time, window_mean

RAMP = 10e-6
AFTER_RAMP = 20e-6
SUPPLY_GOOD = 1.08
UNIT = 1.25e-6
CASES = [(0, 0), (0, 31), (1, 0), (1, 31)]
FINAL_WINDOW = 1e-6


def deck(corner, hi, code, trim_code, name, ramp=RAMP):
    """Inputs are tied high or low through 1 kOhm, so the high ones follow the supply ramp."""
    lines = runner.head(f"needlebias start-up, hi {hi}, code {code}", corner, transient=True)
    lines.append(f"vsupply vdd 0 pwl(0 0 {ramp:g} {corner.vdd:g})")
    lines += runner.tied_inputs(runner.code_levels(code, hi, trim_code))
    lines += runner.cml_loads()
    currents = " ".join(f"i(vout{output})" for output in range(runner.OUTPUTS))
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1",
              f"save v(vdd) {currents}",
              f"tran 10n {ramp + AFTER_RAMP:g} 0 50n",
              "set wr_singlescale",
              f"wrdata {name}.txt v(vdd) {currents}",
              ".endc"]
    return lines


def settling(columns, expected, period=runner.DATA_PERIOD):
    """Slowest settling (s) of the four outputs after the supply reaches 1.08 V.

    Each current is averaged over one data period first, so the loads' edges do not
    read as unsettled current. An output whose final current lies outside half to
    twice the nominal one is dead or latched, and gets the whole time after that point."""
    if columns.ndim != 2 or columns.shape[1] != 2 + runner.OUTPUTS:
        raise MeasureError("expected time, supply and four output currents")
    time, supply = columns[:, 0], columns[:, 1]
    start = crossing_time(time, supply, SUPPLY_GOOD)
    worst = 0.0
    for output in range(runner.OUTPUTS):
        current = -columns[:, 2 + output]
        final = window_mean(time, current, time[-1] - FINAL_WINDOW, time[-1])
        if not 0.5 * expected < final < 2 * expected:
            worst = max(worst, time[-1] - start)
            continue
        grid, mean = period_mean(time, current, period)
        if start < grid[0]:
            raise MeasureError("the supply reaches 1.08 V within the first data period")
        worst = max(worst, settle_time(grid, mean, start=start, final=final))
    return worst


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", type=float, default=RAMP * 1e6, help="supply ramp from 0 V in us (default 10)")
    options = parser.parse_args(argv)
    if not options.ramp > 0:
        parser.error("the ramp must be positive")
    return options.ramp * 1e-6


def main(argv=None):
    ramp = arguments(argv)
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        figures = {}
        for hi, code in CASES:
            name = f"startup_hi{hi}_code{code}"
            runner.run(deck(corner, hi, code, trim_code, name, ramp), name, corner.folder)
            columns = read_columns(corner.folder / f"{name}.txt", 2 + runner.OUTPUTS)
            figures[(hi, code)] = settling(columns, (4 + code) * UNIT * (4 if hi else 1))
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"ramp_us = {ramp * 1e6:g}")
    print(f"trim_code = {trim_code}")
    for (hi, code), value in figures.items():
        print(f"settle_{'hi' if hi else 'lo'}_code{code}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(figures.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
