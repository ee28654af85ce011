#!/usr/bin/env python3
"""Crosstalk between outputs: out0, out1 and out2 step together while out3 holds code 12, then out0 steps alone."""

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
# The joint step comes first, since out1 and out2 then start at code 0 and need only one
# more step (to code 12) before out0 steps alone with all three as victims.
JOINT = (0, 1, 2)
JOINT_UP = 34e-6
JOINT_DOWN = 37e-6
PREPARE = 40e-6
STEP_UP = 43e-6
STEP_DOWN = 47e-6
DATA_START = 51e-6
STOP = 52e-6
# The filter's bypass opens 1 to 25 us after the start-up lets go, and pgf still moves while it
# does, so the first step waits for it. A range whose bypass is still closed a microsecond before
# the first step runs again with the whole timeline DELAY later, then 3 x DELAY later (the bypass
# opened 33.3 us into the run at the crossing ss_cold_high), and the bench fails after that.
FIRST_STEP = JOINT_UP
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
# step name: (start, end of its window, victims)
STEPS = {"joint_up": (JOINT_UP, JOINT_DOWN, (3,)),
         "joint_down": (JOINT_DOWN, PREPARE, (3,)),
         "up": (STEP_UP, STEP_DOWN, (1, 2, 3)),
         "down": (STEP_DOWN, DATA_START, (1, 2, 3))}
SINGLE = ("up", "down")
JOINT_STEPS = ("joint_up", "joint_down")


def code_timeline(output):
    """(time, code) steps of out0, or of out1 and out2, which all start at code 0."""
    single = [(STEP_UP, 31), (STEP_DOWN, 0)] if output == 0 else []
    settled = [] if output == 0 else [(PREPARE, VICTIM_CODE)]
    return [(JOINT_UP, 31), (JOINT_DOWN, 0)] + settled + single


def deck(corner, hi, trim_code, name, delay=0.0):
    """The crosstalk deck of one range, its steps, data and end `delay` later than the first run's."""
    lines = runner.head(f"needlebias crosstalk, hi {hi}", corner, transient=True)

    # DUT first, so the sample draws the same die as the trim search
    lines += ["itest 0 gmtest dc 0", runner.dut_line()]
    lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:g} {corner.vdd:g})")

    # out0's code bits, and those of out1 and out2, which share their sources
    for node, outputs in (("bit", (0,)), ("joint", (1, 2))):
        timeline = code_timeline(outputs[0])
        for bit in range(runner.CODE_BITS):
            levels = [(time + delay, (code >> bit) & 1) for time, code in timeline]
            lines.append(main_bench.step_source(f"v{node}{bit}", f"{node}{bit}", levels, corner.vdd))
            lines += [f"rcode{output}_{bit} {node}{bit} code{output}_{bit} {runner.INPUT_OHM:g}" for output in outputs]

    # out3, the range and the trim, tied through the supply
    levels = runner.code_levels(VICTIM_CODE, hi, trim_code)
    stepped = tuple(f"rcode{output}_" for output in JOINT)
    lines += [line for line in runner.tied_inputs(levels) if not line.startswith(stepped)]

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


def bypass_open(time, gate, before=FIRST_STEP - REFERENCE):
    """True when the filter's bypass gate has fallen under BYPASS_OPEN by `before`, for good."""
    if time[-1] < before:
        raise MeasureError("the record ends before the first step")
    opened = last_fall(time, gate, BYPASS_OPEN, "the bypass gate")
    return opened is not None and opened <= before


def check_bypass(time, gate, before=FIRST_STEP - REFERENCE):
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
    """{(output, step): (peak, settle)} of every step's victims, and {output: data shift}, on a timeline `delay` late."""
    if columns.ndim != 2 or columns.shape[1] != 2 + OUTPUTS:
        raise MeasureError("expected time, bypass gate and four output currents")
    time = columns[:, 0]
    check_bypass(time, columns[:, 1], FIRST_STEP + delay - REFERENCE)
    responses, shifts = {}, {}
    for name, (step, stop, outputs) in STEPS.items():
        for output in outputs:
            responses[(output, name)] = step_response(time, -columns[:, 2 + output], step + delay, stop + delay)
    for output in range(1, OUTPUTS):
        shifts[output] = data_shift(time, -columns[:, 2 + output], start=DATA_START + delay)
    return responses, shifts


def worst(responses, shifts):
    """Worst peak and settling of the victims for each step, and their largest data shift."""
    if not responses or not shifts:
        raise MeasureError("no victim was measured")
    steps = sorted({step for _, step in responses})
    peaks = {step: max(value[0] for (_, name), value in responses.items() if name == step) for step in steps}
    settles = {step: max(value[1] for (_, name), value in responses.items() if name == step) for step in steps}
    return peaks, settles, max(abs(value) for value in shifts.values())


def summary(figures):
    """Printed figures in their units from {hi: (peaks, settles, shift)}.

    peak_pct and settle_us are the worst of the single and the joint steps in both ranges."""
    found = {}
    for steps, suffix in ((SINGLE, "single"), (JOINT_STEPS, "joint")):
        try:
            found[f"peak_{suffix}_pct"] = 100 * max(peaks[step] for peaks, _, _ in figures.values() for step in steps)
            found[f"settle_{suffix}_us"] = 1e6 * max(settles[step] for _, settles, _ in figures.values() for step in steps)
        except (KeyError, ValueError):
            raise MeasureError(f"a range lacks the {suffix} steps") from None
    found["peak_pct"] = max(found["peak_single_pct"], found["peak_joint_pct"])
    found["settle_us"] = max(found["settle_single_us"], found["settle_joint_us"])
    found["data_pct"] = 100 * max(shift for _, _, shift in figures.values())
    return found


def run_range(corner, hi, trim_code):
    """Worst figures of one range, and the delay of the run that gave them.

    A run whose bypass is still closed before the first step runs again later, LONGER_RUNS times at most."""
    name = f"xtalk_hi{hi}"
    for run in range(LONGER_RUNS + 1):
        delay = DELAY * (2 ** run - 1)
        runner.run(deck(corner, hi, trim_code, name, delay), name, corner.folder)
        columns = read_columns(corner.folder / f"{name}.txt", 2 + OUTPUTS)
        if bypass_open(columns[:, 0], columns[:, 1], FIRST_STEP + delay - REFERENCE):
            return worst(*victims(columns, delay)), delay
    raise MeasureError(f"hi {hi}: the filter's bypass had not opened "
                       f"{(FIRST_STEP + delay - REFERENCE) * 1e6:g} us into the last run")


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        figures, delays = {}, {}
        for hi in (0, 1):
            figures[hi], delays[hi] = run_range(corner, hi, trim_code)
        totals = summary(figures)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for hi, (peaks, settles, shift) in figures.items():
        range_name = "hi" if hi else "lo"
        for step in SINGLE + JOINT_STEPS:
            print(f"peak_{range_name}_{step}_pct = {100 * peaks[step]:.3f}")
            print(f"settle_{range_name}_{step}_us = {1e6 * settles[step]:.4f}")
        print(f"data_{range_name}_pct = {100 * shift:.4f}")
        print(f"delay_{range_name}_us = {1e6 * delays[hi]:g}")
    for name, value in totals.items():
        print(f"{name} = {value:.4f}" if name.startswith(("settle", "data")) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
