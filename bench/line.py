#!/usr/bin/env python3
"""Output current against a DC sweep of the supply, each output driving its CML pair."""

import sys

import numpy as np

import runner
import supply
import trim
from measure import MeasureError, read_columns

OUTPUTS = runner.OUTPUTS
STATES = [(0, 12), (0, 31), (1, 12), (1, 31)]
CODE0_STATES = [(0, 0), (1, 0)]
SWEEP_STEP = 0.02


def deck(corner, hi, code, trim_code, name):
    lines = supply.deck_start(f"needlebias line, hi {hi}, code {code}", corner)
    lines += supply.supply_lines(corner.vdd)
    lines += supply.tied_state(hi, code, trim_code)
    lines += supply.held_loads()
    lines += ["* No KLU, since the extracted array's coupling capacitors slowed its DC sweeps 15 to 50 times.",
              ".options itl2=10", supply.SHUNT,
              ".control", "set num_threads=1",
              f"save {supply.output_currents()}",
              f"dc vsupply {supply.SUPPLY_LOW:g} {supply.SUPPLY_HIGH:g} {SWEEP_STEP:g}",
              "set wr_singlescale",
              f"wrdata {name}.txt {supply.output_currents()}",
              ".endc"]
    return lines


def run_state(corner, hi, code, trim_code):
    """{output: line change in %} of one state."""
    name = f"line_{supply.state_name(hi, code)}"
    log = runner.run(deck(corner, hi, code, trim_code, name), name, corner.folder)
    runner.check_operating_point(log, f"the supply sweep of {name}")
    columns = read_columns(corner.folder / f"{name}.txt", 1 + OUTPUTS)
    changes = supply.sweep_changes(columns)
    for output in range(OUTPUTS):
        current = float(np.interp(supply.SUPPLY_NOMINAL, columns[:, 0], -columns[:, 1 + output]))
        supply.check_current(current, supply.nominal(hi, code), f"out{output} of {name}")
    return changes


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        changes = {(hi, code): run_state(corner, hi, code, trim_code) for hi, code in STATES + CODE0_STATES}
        state_worst = {state: supply.worst(figures) for state, figures in changes.items()}
        _, line = supply.worst({state: state_worst[state][1] for state in STATES})
        _, line_code0 = supply.worst({state: state_worst[state][1] for state in CODE0_STATES})
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for (hi, code), (output, value) in state_worst.items():
        name = supply.state_name(hi, code)
        print(f"line_{name}_pct = {value:.4f}")
        print(f"line_{name}_output = {output}")
    print(f"line_pct = {line:.4f}")
    print(f"line_code0_pct = {line_code0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
