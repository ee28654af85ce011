#!/usr/bin/env python3
"""Start-up on a supply ramp at both ends of the code in both ranges."""

import argparse
import sys

import runner
import trim
from measure import MeasureError, crossing_time, last_fall, period_mean, read_columns, settle_time, window_mean

RAMP = 10e-6
AFTER_RAMP = 20e-6
# A case whose bypass has not opened is run again, each time twice as long after the ramp.
LONGER_RUNS = 2
SUPPLY_GOOD = 1.08
UNIT = 1.25e-6
CASES = [(0, 0), (0, 31), (1, 0), (1, 31)]
FINAL_WINDOW = 1e-6
# The filter's bypass gate is let down to vss after release. The switch from pg to pgf turns
# off first, since its source sits near pg, and the OTA's start-up pair last, since its tail
# switch's source sits near vss. The bypass counts as open once the gate is within 50 mV of vss,
# where that switch passes about 50 nA at ff, 85 C, against 0.6 uA at 0.15 V.
BYPASS_OPEN = 0.05
# time, v(vdd), the four output currents and v(xdut.bypass)
COLUMNS = 3 + runner.OUTPUTS


def deck(corner, hi, code, trim_code, name, ramp=RAMP, after=AFTER_RAMP):
    """Inputs are tied high or low through 1 kOhm, so the high ones follow the supply ramp."""
    lines = runner.head(f"needlebias start-up, hi {hi}, code {code}", corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]

    lines.append(f"vsupply vdd 0 pwl(0 0 {ramp:g} {corner.vdd:g})")
    lines += runner.tied_inputs(runner.code_levels(code, hi, trim_code))
    lines += runner.cml_loads()
    saved = "v(vdd) " + " ".join(f"i(vout{output})" for output in range(runner.OUTPUTS)) + " v(xdut.bypass)"
    lines += [".control", "set num_threads=1", runner.PRECISION,
              f"save {saved}",
              f"tran 10n {ramp + after:g} 0 50n",
              "set wr_singlescale",
              f"wrdata {name}.txt {saved}",
              ".endc"]
    return lines


def check_record(columns):
    if columns.ndim != 2 or columns.shape[1] != COLUMNS:
        raise MeasureError("expected time, supply, four output currents and the bypass gate")


def bypass_open_time(columns):
    """Time at which the bypass gate last falls below BYPASS_OPEN, or None while it is still above.

    A gate that never rises above the level is no bypass gate, since the start-up sets it high."""
    check_record(columns)
    return last_fall(columns[:, 0], columns[:, -1], BYPASS_OPEN, "the bypass gate")


def bypass_open_in_time(columns):
    """True when the bypass opened before the final window, so that the window holds the final current."""
    opened = bypass_open_time(columns)
    return opened is not None and opened <= columns[-1, 0] - FINAL_WINDOW


def settling(columns, expected, period=runner.DATA_PERIOD):
    """Slowest settling (s) of the four outputs after the supply reaches 1.08 V.

    Each current is averaged over one data period first, so the loads' edges do not
    read as unsettled current. An output whose final current lies outside half to
    twice the nominal one is dead or latched, and gets the whole time after that point."""
    check_record(columns)
    time, supply = columns[:, 0], columns[:, 1]
    start = crossing_time(time, supply, SUPPLY_GOOD)
    worst = 0.0
    for output in range(runner.OUTPUTS):
        current = -columns[:, 2 + output]
        final = window_mean(time, current, time[-1] - FINAL_WINDOW, time[-1])
        if not 0.5 * expected < final < 2 * expected:
            worst = max(worst, time[-1] - start)
            continue
        centres, mean = period_mean(time, current, period)
        if start < centres[0]:
            raise MeasureError("the supply reaches 1.08 V within the first data period")
        worst = max(worst, settle_time(centres, mean, start=start, final=final))
    return worst


def run_case(corner, hi, code, trim_code, ramp):
    """Settling (s) of one case and the time run after the ramp.

    The final current is read only once the bypass has opened, so a case whose bypass
    is still closed before the final window runs again for longer, LONGER_RUNS times at most."""
    name = f"startup_hi{hi}_code{code}"
    expected = (4 + code) * UNIT * (4 if hi else 1)
    for run in range(LONGER_RUNS + 1):
        after = AFTER_RAMP * 2 ** run
        runner.run(deck(corner, hi, code, trim_code, name, ramp, after), name, corner.folder)
        columns = read_columns(corner.folder / f"{name}.txt", COLUMNS)
        if bypass_open_in_time(columns):
            return settling(columns, expected), after
    raise MeasureError(f"hi {hi}, code {code}: the bypass had not opened {FINAL_WINDOW * 1e6:g} us before "
                       f"the end of a run {after * 1e6:g} us past the ramp")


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
        figures = {case: run_case(corner, *case, trim_code, ramp) for case in CASES}
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"ramp_us = {ramp * 1e6:g}")
    print(f"trim_code = {trim_code}")
    for (hi, code), (value, after) in figures.items():
        print(f"settle_{'hi' if hi else 'lo'}_code{code}_us = {value * 1e6:.3f}")
        print(f"after_ramp_{'hi' if hi else 'lo'}_code{code}_us = {after * 1e6:g}")
    print(f"settle_us = {max(value for value, _ in figures.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
