#!/usr/bin/env python3
"""Output-to-output mismatch at code 12, low range, after trim."""

import itertools
import math
import re
import sys

import runner
import trim
from measure import MeasureError

CODE = 12
NOMINAL = (4 + CODE) * 1.25e-6
# Each sample prints one difference, so sample n judges pair (n - 1) mod 6 and 30
# samples judge every pair five times. signoff takes one value a sample for a sigma.
PAIRS = list(itertools.combinations(range(runner.OUTPUTS), 2))


def pair_for(seed):
    """The pair of outputs that the sample with this seed judges (seed 1 is the first sample)."""
    text = str(seed).strip()
    if not text:
        return PAIRS[0]
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise MeasureError(f"the sample seed {text!r} is not a positive whole number")
    return PAIRS[(int(text) - 1) % len(PAIRS)]


def delta_pct(currents, pair):
    """(first - second) over their mean, in percent.

    Every output must carry between half and twice its nominal current, so a dead
    output fails the sample rather than giving a large difference."""
    values = list(currents)
    if len(values) != runner.OUTPUTS or not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureError(f"expected {runner.OUTPUTS} finite currents")
    for output, value in enumerate(values):
        if not 0.5 * NOMINAL < value < 2 * NOMINAL:
            raise MeasureError(f"out{output} carries {value * 1e6:.3f} uA at code {CODE}, far from {NOMINAL * 1e6:g} uA")
    first, second = values[pair[0]], values[pair[1]]
    return 100 * (first - second) / ((first + second) / 2)


def currents(corner, trim_code):
    """The four output currents (A) at CODE in the low range with the given trim code."""
    lines = runner.head("needlebias output match", corner)
    lines += runner.static_drive(runner.code_levels(CODE, 0, trim_code), corner.vdd)
    saved = " ".join(f"i(vout{output})" for output in range(runner.OUTPUTS))
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1", f"save {saved}",
              "op"]
    lines += [f"let current{output} = -i(vout{output})" for output in range(runner.OUTPUTS)]
    lines += ["echo outputs " + " ".join(f"$&current{output}" for output in range(runner.OUTPUTS)), ".endc"]
    log = runner.run(lines, "match", corner.folder)
    runner.check_operating_point(log, "the match run")
    found = re.search(r"(?m)^outputs" + r"\s+(\S+)" * runner.OUTPUTS + r"\s*$", log)
    if not found:
        raise runner.SimulationError("the match run printed no currents")
    try:
        return [float(value) for value in found.groups()]
    except ValueError:
        raise runner.SimulationError("the match run printed a current that is not a number") from None


def main():
    try:
        corner = runner.Corner()
        pair = pair_for(corner.seed)
        trim_code, _ = trim.search(corner)
        values = currents(corner, trim_code)
        delta = delta_pct(values, pair)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    for output, value in enumerate(values):
        print(f"i_out{output}_ua = {value * 1e6:.4f}")
    print(f"pair_first = {pair[0]}")
    print(f"pair_second = {pair[1]}")
    print(f"delta_pct = {delta:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
