#!/usr/bin/env python3
"""Crosstalk between outputs: out0 steps from code 0 to 31 and back while out1 to out3 hold code 12."""

import sys

import numpy as np

import main as main_bench
import runner
import trim
from startup import BYPASS_OPEN
from measure import MeasureError, last_fall, read_columns, settle_time, window_mean

OUTPUTS = runner.OUTPUTS
VICTIM_CODE = 12
RAMP = 10e-6
# The filter's bypass opens 1 to 25 us after the start-up lets go, and pgf still moves while it
# does, so the first step waits for it. A range whose bypass is still closed a microsecond before
# the first step runs again with the whole timeline DELAY later, then 3 x DELAY later (the bypass
# opened 33.3 us into the run at the crossing ss_cold_high), and the bench fails after that.
STEP_UP = 34e-6
STEP_DOWN = 38e-6
DATA_START = 42e-6
STOP = 43e-6
REFERENCE = 1e-6
# the reference window ends this far ahead of a step, clear of the code edges
GUARD = 10e-9
BAND = 0.01
# out0's pair switching at 100 MHz for the data crosstalk, with edges of 0.5 ns
DATA_PERIOD = 10e-9
DATA_EDGE = 0.5e-9
DATA_SETTLE = 0.3e-6
DELAY = 30e-6
LONGER_RUNS = 2


def deck(corner, hi, trim_code, name, delay=0.0):
    """The crosstalk deck of one range, its steps, data and end `delay` later than the first run's."""
    lines = runner.head(f"needlebias crosstalk, hi {hi}", corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]
    lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})")

    # out0's code bits, stepped together
    for bit in range(runner.CODE_BITS):
        lines.append(main_bench.step_source(f"vbit{bit}", f"bit{bit}", [(STEP_UP + delay, 1), (STEP_DOWN + delay, 0)],
                                            corner.vdd))
        lines.append(f"rcode0_{bit} bit{bit} code0_{bit} {runner.INPUT_OHM:g}")

    # the other outputs, the range and the trim, tied through the supply
    levels = runner.code_levels(VICTIM_CODE, hi, trim_code)
    lines += [line for line in runner.tied_inputs(levels) if not line.startswith("rcode0_")]

    # out0's pair switches once the steps are done; the others stay still, so a deviation of
    # their current is the coupling alone
    lines += runner.cml_loads(switching=(0,), period=DATA_PERIOD, edge=DATA_EDGE, start=DATA_START + delay)
    currents = " ".join(f"i(vout{output})" for output in range(OUTPUTS))
    lines += [".control", "set num_threads=1", runner.PRECISION,
              f"save v(xdut.bypass) {currents}",
              f"tran 1n {STOP + delay:g} 0 20n",
              "set wr_singlescale",
              f"wrdata {name}.txt v(xdut.bypass) {currents}",
              ".endc"]
    return lines


def bypass_open(time, gate, before=STEP_UP - REFERENCE):
    """True when the filter's bypass gate has fallen under BYPASS_OPEN by `before`, for good."""
    if time[-1] < before:
        raise MeasureError("the record ends before the first step")
    opened = last_fall(time, gate, BYPASS_OPEN, "the bypass gate")
    return opened is not None and opened <= before


def check_bypass(time, gate, before=STEP_UP - REFERENCE):
    """Raise unless the filter's bypass gate is under BYPASS_OPEN from `before` to the end."""
    if not bypass_open(time, gate, before):
        raise MeasureError(f"the filter's bypass has not opened {before * 1e6:g} us into the run")


def step_response(time, current, step, stop, reference=REFERENCE, band=BAND):
    """Peak deviation (fraction) and settling time (s) of one current after a step elsewhere at `step`.

    Both are taken against the current's mean over `reference` before the step. Settling is the
    last exit from the band, so a current that never returns gets the whole time to `stop`."""
    before = window_mean(time, current, step - reference, step - GUARD)
    if before <= 0:
        raise MeasureError("the output carries no current before the step")
    # from the last sample at or before the step, so the settling starts inside the record
    first = max(int(np.searchsorted(time, step, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="right"))
    if last - first < 10:
        raise MeasureError(f"too few points after the step at {step * 1e6:g} us")
    deviation = float(np.max(np.abs(current[first:last] / before - 1)))
    settle = settle_time(time[first:last], current[first:last], start=step, band=band, final=before)
    return deviation, settle


def data_shift(time, current, start=DATA_START, settle=DATA_SETTLE, period=DATA_PERIOD):
    """Shift (fraction) of a current's mean while another output's pair switches, over whole periods."""
    stop = time[-1]
    periods = int((stop - start - settle) / period)
    if periods < 10:
        raise MeasureError("too few data periods in the record")
    quiet = window_mean(time, current, start - settle, start)
    busy = window_mean(time, current, stop - periods * period, stop)
    return busy / quiet - 1


def victims(columns, delay=0.0):
    """{(output, step): (peak, settle)} of out1 to out3, and {output: data shift}, on a timeline `delay` late."""
    if columns.ndim != 2 or columns.shape[1] != 2 + OUTPUTS:
        raise MeasureError("expected time, bypass gate and four output currents")
    time = columns[:, 0]
    check_bypass(time, columns[:, 1], STEP_UP + delay - REFERENCE)
    steps = {"up": (STEP_UP + delay, STEP_DOWN + delay), "down": (STEP_DOWN + delay, DATA_START + delay)}
    responses, shifts = {}, {}
    for output in range(1, OUTPUTS):
        current = -columns[:, 2 + output]
        for name, (step, stop) in steps.items():
            responses[(output, name)] = step_response(time, current, step, stop)
        shifts[output] = data_shift(time, current, start=DATA_START + delay)
    return responses, shifts


def worst(responses, shifts):
    """Worst peak and settling of the victims for each step, and their largest data shift."""
    if not responses or not shifts:
        raise MeasureError("no victim was measured")
    steps = sorted({step for _, step in responses})
    peaks = {step: max(value[0] for (_, name), value in responses.items() if name == step) for step in steps}
    settles = {step: max(value[1] for (_, name), value in responses.items() if name == step) for step in steps}
    return peaks, settles, max(abs(value) for value in shifts.values())


def run_range(corner, hi, trim_code):
    """Worst figures of one range, and the delay of the run that gave them.

    A run whose bypass is still closed before the first step runs again later, LONGER_RUNS times at most."""
    name = f"xtalk_hi{hi}"
    for run in range(LONGER_RUNS + 1):
        delay = DELAY * (2 ** run - 1)
        runner.run(deck(corner, hi, trim_code, name, delay), name, corner.folder)
        columns = read_columns(corner.folder / f"{name}.txt", 2 + OUTPUTS)
        if bypass_open(columns[:, 0], columns[:, 1], STEP_UP + delay - REFERENCE):
            return worst(*victims(columns, delay)), delay
    raise MeasureError(f"hi {hi}: the filter's bypass had not opened "
                       f"{(STEP_UP + delay - REFERENCE) * 1e6:g} us into the last run")


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        figures, delays = {}, {}
        for hi in (0, 1):
            figures[hi], delays[hi] = run_range(corner, hi, trim_code)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for hi, (peaks, settles, shift) in figures.items():
        range_name = "hi" if hi else "lo"
        for step in ("up", "down"):
            print(f"peak_{range_name}_{step}_pct = {100 * peaks[step]:.3f}")
            print(f"settle_{range_name}_{step}_us = {1e6 * settles[step]:.4f}")
        print(f"data_{range_name}_pct = {100 * shift:.4f}")
        print(f"delay_{range_name}_us = {1e6 * delays[hi]:g}")
    print(f"peak_pct = {100 * max(max(peaks.values()) for peaks, _, _ in figures.values()):.3f}")
    print(f"settle_us = {1e6 * max(max(settles.values()) for _, settles, _ in figures.values()):.4f}")
    print(f"data_pct = {100 * max(shift for _, _, shift in figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
