#!/usr/bin/env python3
"""Quiescent supply current at code 31, high range, with the outputs excluded."""

import sys

import runner
import trim
from measure import MeasureError, read_columns, window_mean

CODE = 31
RAMP = 1e-6
STOP = 20e-6
WINDOW = 1e-6


def deck(corner, trim_code, name):
    """The inputs and the loads have supplies of their own, so i(vsupply) carries none of their current."""
    levels = runner.code_levels(CODE, 1, trim_code)
    lines = runner.head("needlebias quiescent supply current", corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]
    lines += [f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})",
              f"vhigh high 0 pwl(0 0 {RAMP:g} {corner.vdd:g})",
              f"vload load 0 pwl(0 0 {RAMP:g} {corner.vdd:g})"]
    lines += [f"r{pin} {'high' if levels[pin] else '0'} {pin} {runner.INPUT_OHM:g}" for pin in runner.pins()]
    lines += runner.cml_loads("load")
    lines += [".control", "set num_threads=1", runner.PRECISION,
              "save i(vsupply) i(vout0)",
              f"tran 10n {STOP:g} 0 50n",
              "set wr_singlescale",
              f"wrdata {name}.txt i(vsupply) i(vout0)",
              ".endc"]
    return lines


def supply_current(columns):
    """Supply current and out0's current (A), time-averaged over the last microsecond."""
    if columns.ndim != 2 or columns.shape[1] != 3:
        raise MeasureError("expected time, supply current and out0 current")
    time = columns[:, 0]
    start, stop = time[-1] - WINDOW, time[-1]
    return -window_mean(time, columns[:, 1], start, stop), -window_mean(time, columns[:, 2], start, stop)


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        runner.run(deck(corner, trim_code, "iq"), "iq", corner.folder)
        supply, output = supply_current(read_columns(corner.folder / "iq.txt", 3))
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    if supply <= 0:
        return runner.fail(f"the supply delivers {supply * 1e6:.3f} uA")
    print(f"trim_code = {trim_code}")
    print(f"iout0_ua = {output * 1e6:.3f}")
    print(f"idd_ua = {supply * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
