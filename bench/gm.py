#!/usr/bin/env python3
"""Replica gm at the corner temperature after the 27 C production trim."""

import re
import sys

import runner
import trim
from measure import MeasureError


def replica_gm(corner, code):
    """Replica gm (S) at the corner temperature with the given trim code."""
    probe = runner.replica_probe(corner.netlist.read_text())
    lines = runner.head("needlebias replica gm", corner)
    lines += runner.static_drive(runner.code_levels(12, 0, code), corner.vdd)
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1", f"save v(gmtest) {probe}",
              f"dc itest {-trim.FORCE:g} {trim.FORCE:g} {trim.FORCE:g}",
              f"let gmrep = {probe}[1]",
              "echo replicagm $&gmrep",
              ".endc"]
    log = runner.run(lines, "replica_gm", corner.folder)
    runner.check_operating_point(log, "the gm run")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not temperatures or any(abs(value - corner.temp) > 0.01 for value in temperatures):
        raise runner.SimulationError(f"the gm run did not run at {corner.temp:g} C")
    found = re.search(r"(?m)^replicagm (\S+)\s*$", log)
    if not found:
        raise runner.SimulationError("the gm run printed no gm")
    return float(found[1])


def main():
    try:
        corner = runner.Corner()
        code, conductances = trim.search(corner)
        gm = replica_gm(corner, code)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    for number, value in enumerate(conductances):
        print(f"search code {number}: G {value * 1e6:.2f} uS")
    print(f"trim_code = {code}")
    print(f"gm_us = {gm * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
