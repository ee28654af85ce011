#!/usr/bin/env python3
"""Settling of the four outputs after the range bit steps up and back, at code 12."""

import sys

import runner
import trim
from measure import MeasureError, period_mean, read_columns, settle_time, window_mean

OUTPUTS = runner.OUTPUTS
CODE = 12
RAMP = 10e-6
# (step time, end of its window) in s
STEPS = {"up": (20e-6, 30e-6), "down": (30e-6, 40e-6)}
FINAL_WINDOW = 0.5e-6


def deck(corner, trim_code, name):
    rise, fall = STEPS["up"][0], STEPS["down"][0]
    edge = runner.DATA_EDGE
    lines = runner.head(f"needlebias range switch settling, code {CODE}", corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]
    lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})")
    lines.append(f"vrange range 0 pwl(0 0 {rise:g} 0 {rise + edge:g} {corner.vdd:g} "
                 f"{fall:g} {corner.vdd:g} {fall + edge:g} 0)")
    lines.append(f"rhi range hi {runner.INPUT_OHM:g}")
    lines += [line for line in runner.tied_inputs(runner.code_levels(CODE, 0, trim_code)) if not line.startswith("rhi ")]
    lines += runner.cml_loads()
    currents = " ".join(f"i(vout{output})" for output in range(OUTPUTS))
    lines += [".control", "set num_threads=1", runner.PRECISION,
              f"save {currents}",
              f"tran 5n {STEPS['down'][1]:g} 0 20n",
              "set wr_singlescale",
              f"wrdata {name}.txt {currents}",
              ".endc"]
    return lines


def step_settling(columns, start, stop, period=runner.DATA_PERIOD):
    """Slowest settling (s) of the outputs after a step at `start`.

    Each current is averaged over one data period, and the final value is the
    time average of the window's last 0.5 us."""
    if columns.ndim != 2 or columns.shape[1] != 1 + OUTPUTS:
        raise MeasureError("expected time and four output currents")
    time = columns[:, 0]
    inside = (time >= start - period) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"too few points after the step at {start * 1e6:g} us")
    worst = 0.0
    for output in range(OUTPUTS):
        current = -columns[inside, 1 + output]
        final = window_mean(time[inside], current, stop - FINAL_WINDOW, stop)
        grid, mean = period_mean(time[inside], current, period)
        worst = max(worst, settle_time(grid, mean, start=start, final=final))
    return worst


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        runner.run(deck(corner, trim_code, "rangesw"), "rangesw", corner.folder)
        columns = read_columns(corner.folder / "rangesw.txt", 1 + OUTPUTS)
        figures = {name: step_settling(columns, *window) for name, window in STEPS.items()}
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for name, value in figures.items():
        print(f"settle_{name}_us = {value * 1e6:.4f}")
    print(f"settle_us = {max(figures.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
