#!/usr/bin/env python3
"""Output current ripple per 100 mV of supply ripple, outputs held at 0.6 V."""

import sys

import runner
import supply
import trim
from measure import MeasureError, read_columns

OUTPUTS = runner.OUTPUTS
STATES = [(0, 12), (0, 31), (1, 12), (1, 31)]
# (name, lowest and highest frequency in Hz); 10 MHz lies in both
BANDS = [("low", 1e3, 10e6), ("high", 10e6, 1e9)]
POINTS_PER_DECADE = 10


def deck(corner, hi, code, trim_code, name):
    """An operating point for the DC currents, then ac 1 on the source behind the grid."""
    lines = supply.deck_start(f"needlebias supply rejection, hi {hi}, code {code}", corner)
    lines += supply.supply_lines(corner.vdd, ac=True)
    lines += supply.tied_state(hi, code, trim_code)
    lines += supply.held_outputs()
    lines.append(supply.SHUNT)
    dc = [f"let idc{output} = -i(vout{output})" for output in range(OUTPUTS)]
    ripple = " ".join(f"mag(i(vout{output}))" for output in range(OUTPUTS))
    lines += [".control", "set num_threads=1",
              f"save v(vdd) {supply.output_currents()}",
              "op", *dc, "print " + " ".join(f"idc{output}" for output in range(OUTPUTS)),
              f"ac dec {POINTS_PER_DECADE} {BANDS[0][1]:g} {BANDS[-1][2]:g}",
              "set wr_singlescale",
              f"wrdata {name}.txt mag(v(vdd)) {ripple}",
              ".endc"]
    return lines


def state_figures(columns, currents):
    """{band: (worst %, output, frequency)} of one state, from its AC record and DC currents."""
    if columns.ndim != 2 or columns.shape[1] != 2 + OUTPUTS:
        raise MeasureError("expected frequency, the ripple at the vdd pin and four output currents")
    frequency, pin = columns[:, 0], columns[:, 1]
    figures = {}
    for band, low, high in BANDS:
        found = {}
        for output in range(OUTPUTS):
            percent = supply.ripple_percent(columns[:, 2 + output], pin, currents[output])
            found[output] = supply.band_worst(frequency, percent, low, high)
        output, _ = supply.worst({output: value for output, (value, _) in found.items()})
        figures[band] = (found[output][0], output, found[output][1])
    return figures


def run_state(corner, hi, code, trim_code):
    name = f"psrr_{supply.state_name(hi, code)}"
    log = runner.run(deck(corner, hi, code, trim_code, name), name, corner.folder)
    runner.check_operating_point(log, f"the operating point of {name}")
    currents = supply.dc_currents(log)
    for output, current in currents.items():
        supply.check_current(current, supply.nominal(hi, code), f"out{output} of {name}")
    return state_figures(read_columns(corner.folder / f"{name}.txt", 2 + OUTPUTS), currents)


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        figures = {state: run_state(corner, *state, trim_code) for state in STATES}
        worst = {band: supply.worst({state: found[band][0] for state, found in figures.items()})
                 for band, _, _ in BANDS}
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for (hi, code), found in figures.items():
        name = supply.state_name(hi, code)
        for band, (value, output, frequency) in found.items():
            print(f"psrr_{band}_{name}_pct = {value:.4f}")
            print(f"psrr_{band}_{name}_output = {output}")
            print(f"psrr_{band}_{name}_hz = {frequency:.4g}")
    for band, (state, value) in worst.items():
        print(f"psrr_{band}_pct = {value:.4f}")
        print(f"psrr_{band}_hz = {figures[state][band][2]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
