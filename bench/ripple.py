#!/usr/bin/env python3
"""Shift of every output's mean current under a 50 mV sine on the supply at 10 MHz."""

import sys

import runner
import supply
import trim
from measure import MeasureError, read_columns, window_mean
from startup import BYPASS_OPEN

OUTPUTS = runner.OUTPUTS
HI = 0
CODE = 12
PEAK = 0.05
FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
# The sine starts after one quiet window. Every mean spans WINDOW, ten whole periods.
WINDOW = 10 * PERIOD
START = WINDOW
# The rectified shift reaches the outputs through the filter's 80 kOhm and 10 pF, with about
# 0.85 us a time constant at tt, so the ripple runs for 6 us and the last two windows must agree.
STOP = START + 60 * PERIOD
MAX_STEP = 1e-9
# two windows agree within 0.015% of the current, a twentieth of the row's 0.3%
SETTLED = 0.15e-3
# time, four output currents and the bypass gate
COLUMNS = 2 + OUTPUTS


def deck(corner, trim_code, name):
    """A transient from the operating point: quiet, then the sine on the source behind the grid."""
    lines = supply.deck_start(f"needlebias mean output current under supply ripple, hi {HI}, code {CODE}",
                              corner, transient=True)
    lines += supply.supply_lines(corner.vdd, sine=(PEAK, FREQUENCY, START))
    lines += supply.tied_state(HI, CODE, trim_code)
    lines += supply.held_loads()
    lines.append(supply.SHUNT)
    saved = f"{supply.output_currents()} v(xdut.bypass)"
    lines += [".control", "set num_threads=1", runner.PRECISION,
              f"save {saved}",
              f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
              "set wr_singlescale",
              f"wrdata {name}.txt {saved}",
              ".endc"]
    return lines


def check_bypass(time, gate, before=START):
    """Raise unless the filter's bypass gate stays under BYPASS_OPEN through the quiet part.

    A gate above it means the operating point is not the settled state after start-up."""
    quiet = gate[time <= before]
    if quiet.size < 2:
        raise MeasureError("the record has no quiet part")
    if quiet.max() >= BYPASS_OPEN:
        raise MeasureError(f"the filter's bypass gate sits at {quiet.max():.3f} V before the ripple")


def shifts(columns):
    """{output: (shift, drift)} of the four outputs, both fractions of the quiet mean."""
    if columns.ndim != 2 or columns.shape[1] != COLUMNS:
        raise MeasureError("expected time, four output currents and the bypass gate")
    time = columns[:, 0]
    check_bypass(time, columns[:, -1])
    found = {}
    for output in range(OUTPUTS):
        current = -columns[:, 1 + output]
        found[output] = supply.ripple_shift(time, current, START, PERIOD, WINDOW, SETTLED)
        quiet = window_mean(time, current, START - WINDOW, START)
        supply.check_current(quiet, supply.nominal(HI, CODE), f"out{output}")
    return found


def worst_shift(found):
    """(output, largest shift in magnitude) of {output: (shift, drift)}."""
    return supply.worst({output: abs(shift) for output, (shift, _) in found.items()})


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        name = "ripple"
        log = runner.run(deck(corner, trim_code, name), name, corner.folder)
        runner.check_operating_point(log, "the ripple transient")
        columns = read_columns(corner.folder / f"{name}.txt", COLUMNS)
        found = shifts(columns)
        output, worst = worst_shift(found)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for index, (shift, drift) in found.items():
        print(f"ripple_out{index}_pct = {100 * shift:.4f}")
        print(f"ripple_out{index}_drift_pct = {100 * drift:.5f}")
    print(f"ripple_shift_output = {output}")
    print(f"ripple_shift_pct = {100 * worst:.4f}")
    print(f"bypass_peak_mv = {1e3 * columns[:, -1].max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
