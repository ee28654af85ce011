#!/usr/bin/env python3
"""Output-to-output mismatch of out0 against out3 at code 12, low range, after trim."""

import re
import sys

import runner
import trim
from measure import MeasureError

CODE = 12


def currents(corner, code):
    """out0 and out3 currents (A) at CODE in the low range with the given trim code."""
    lines = runner.head("needlebias out0 against out3", corner)
    lines += runner.static_drive(runner.code_levels(CODE, 0, code), corner.vdd)
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1", "save i(vout0) i(vout3)",
              "op",
              "let ifirst = -i(vout0)",
              "let ilast = -i(vout3)",
              "let delta = 100 * (ifirst - ilast) / ((ifirst + ilast) / 2)",
              "echo outputs $&ifirst $&ilast $&delta",
              ".endc"]
    log = runner.run(lines, "match", corner.folder)
    runner.check_operating_point(log, "the match run")
    found = re.search(r"(?m)^outputs (\S+) (\S+) (\S+)\s*$", log)
    if not found:
        raise runner.SimulationError("the match run printed no currents")
    return float(found[1]), float(found[2]), float(found[3])


def main():
    try:
        corner = runner.Corner()
        code, _ = trim.search(corner)
        first, last, delta = currents(corner, code)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    if not 10e-6 < first < 40e-6:
        return runner.fail(f"out0 carries {first * 1e6:.3f} uA at code {CODE}, far from 20 uA")
    print(f"trim_code = {code}")
    print(f"i_out0_ua = {first * 1e6:.4f}")
    print(f"i_out3_ua = {last * 1e6:.4f}")
    print(f"delta_pct = {delta:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
