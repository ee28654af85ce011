#!/usr/bin/env python3
"""Whole circuit in one transient: start-up, then codes 0, 12 and 31 in both ranges."""

import sys

import numpy as np

import runner
import trim
from measure import MeasureError, read_columns, window_mean, worst_abs

UNIT = 1.25e-6
OUTPUTS = runner.OUTPUTS
RAMP = 10e-6
# (range, code, start of the state in s); each state lasts HOLD
STATES = [(0, 0, 16e-6), (0, 12, 24e-6), (0, 31, 32e-6), (1, 0, 40e-6), (1, 12, 48e-6), (1, 31, 56e-6)]
HOLD = 8e-6
WINDOW = 1e-6
STOP = STATES[-1][2] + HOLD


def nominal(hi, code):
    return (4 + code) * UNIT * (4 if hi else 1)


def step_source(name, node, levels, vdd, edge=runner.DATA_EDGE):
    """A PWL source that steps to each (time, level) with 1 ns edges, starting low."""
    points = ["0 0"]
    level = 0
    for time, new in levels:
        if new != level:
            points += [f"{time:g} {level * vdd:g}", f"{time + edge:g} {new * vdd:g}"]
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def deck(corner, trim_code, name):
    lines = runner.head("needlebias whole circuit, start-up then codes 0, 12 and 31 in both ranges",
                        corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]
    lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})")

    # code bits shared by the four outputs, and the range
    for bit in range(runner.CODE_BITS):
        levels = [(start, (code >> bit) & 1) for _, code, start in STATES]
        lines.append(step_source(f"vbit{bit}", f"bit{bit}", levels, corner.vdd))
        lines += [f"rcode{output}_{bit} bit{bit} code{output}_{bit} {runner.INPUT_OHM:g}" for output in range(OUTPUTS)]
    lines.append(step_source("vrange", "range", [(start, hi) for hi, _, start in STATES], corner.vdd))
    lines.append(f"rhi range hi {runner.INPUT_OHM:g}")
    levels = runner.code_levels(0, 0, trim_code)
    lines += [line for line in runner.tied_inputs(levels) if line.split()[0].startswith("rtrim")]

    lines += runner.cml_loads()
    currents = " ".join(f"i(vout{output})" for output in range(OUTPUTS))
    voltages = " ".join(f"v(out{output})" for output in range(OUTPUTS))
    lines += [".control", "set num_threads=1", runner.PRECISION,
              f"save {currents} {voltages}",
              f"tran 10n {STOP:g} 0 50n",
              "set wr_singlescale",
              f"wrdata {name}.txt {currents} {voltages}",
              ".endc"]
    return lines


def state_currents(columns):
    """{(output, hi, code): current in A}, time-averaged over the last microsecond of each state.

    The window holds whole data periods, so the loads' switching averages out."""
    if columns.ndim != 2 or columns.shape[1] != 1 + 2 * OUTPUTS:
        raise MeasureError("expected time, four output currents and four output voltages")
    time = columns[:, 0]
    found = {}
    for hi, code, start in STATES:
        for output in range(OUTPUTS):
            found[(output, hi, code)] = -window_mean(time, columns[:, 1 + output], start + HOLD - WINDOW, start + HOLD)
    return found


def output_span(columns):
    """Lowest and highest output voltage over the measuring windows.

    Raises when an output leaves 0.3 to 1.0 V, since the sink is then outside its range."""
    time = columns[:, 0]
    inside = np.zeros(time.size, dtype=bool)
    for _, _, start in STATES:
        inside |= (time >= start + HOLD - WINDOW) & (time <= start + HOLD)
    if not inside.any():
        raise MeasureError("no points in the measuring windows")
    voltages = columns[inside][:, 1 + OUTPUTS:]
    low, high = float(voltages.min()), float(voltages.max())
    if low < runner.OUTPUT_LOW or high > runner.OUTPUT_HIGH:
        raise MeasureError(f"an output left {runner.OUTPUT_LOW:g} to {runner.OUTPUT_HIGH:g} V "
                           f"({low:.3f} to {high:.3f} V)")
    return low, high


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
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        runner.run(deck(corner, trim_code, "main"), "main", corner.folder)
        columns = read_columns(corner.folder / "main.txt", 1 + 2 * OUTPUTS)
        currents = state_currents(columns)
        low, high = output_span(columns)
        absolute, ratio = errors(currents)
        range_ratio = np.mean([currents[(output, 1, 12)] / currents[(output, 0, 12)] for output in range(OUTPUTS)])
    except (runner.SimulationError, MeasureError, OSError, ZeroDivisionError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for (output, hi, code), value in sorted(currents.items()):
        print(f"i_out{output}_c{code}_{'hi' if hi else 'lo'}_ua = {value * 1e6:.4f}")
    print(f"out_low_v = {low:.3f}")
    print(f"out_high_v = {high:.3f}")
    print(f"range_ratio = {range_ratio:.5f}")
    print(f"iout_err_pct = {absolute:.3f}")
    print(f"ratio_err_pct = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
