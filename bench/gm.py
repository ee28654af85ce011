#!/usr/bin/env python3
"""Replica gm at the corner temperature after the 27 C production trim."""

import re
import sys

import runner
import trim
from measure import MeasureError


def replica_deck(corner, code, title, control):
    """The whole circuit at the trim code with gmtest left open, and the given control lines."""
    lines = runner.head(title, corner)
    lines += runner.static_drive(runner.code_levels(12, 0, code), corner.vdd)
    return lines + ["itest 0 gmtest dc 0", runner.dut_line(), ".control", "set num_threads=1", *control, ".endc"]


def replica_gm(corner, code):
    """Replica gm (S) at the corner temperature with the given trim code.

    gm is read from a fresh operating point. The middle point of a sweep from -1 uA kept
    0.4 mV of gmtest's convergence error at the default reltol and read gm 0.2 to 0.3% high."""
    probe = runner.replica_probe(corner.netlist.read_text())
    lines = replica_deck(corner, code, "needlebias replica gm",
                         [f"save v(gmtest) {probe}", "op", f"let gmrep = {probe}", "echo replicagm $&gmrep"])
    log = runner.run(lines, "replica_gm", corner.folder)
    runner.check_operating_point(log, "the gm run")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not temperatures or any(abs(value - corner.temp) > 0.01 for value in temperatures):
        raise runner.SimulationError(f"the gm run did not run at {corner.temp:g} C")
    found = re.search(r"(?m)^replicagm (\S+)\s*$", log)
    if not found:
        raise runner.SimulationError("the gm run printed no gm")
    return float(found[1])


def gm_over_temperature(corner, code, name="gm_temp"):
    """Replica gm from 0 to 85 C at the trim code, written to `name`.txt for the datasheet plot.

    Each temperature gets its own operating point, because a DC sweep of temp read the
    replica 0.3% off the gm run at the same temperature."""
    probe = runner.replica_probe(corner.netlist.read_text())
    temperatures = sorted(set(range(0, 90, 5)) | {27})
    lines = replica_deck(corner, code, "needlebias replica gm over temperature",
                         [f"save {probe}",
                          f"foreach temperature {' '.join(str(value) for value in temperatures)}",
                          "  option temp=$temperature",
                          "  op",
                          f"  let gmrep = {probe}",
                          "  echo gmtemp $temperature $&gmrep",
                          "end"])
    log = runner.run(lines, name, corner.folder)
    runner.check_operating_point(log, "the gm runs over temperature")
    found = [(float(value), float(gm)) for value, gm in re.findall(r"(?m)^gmtemp (\S+) (\S+)\s*$", log)]
    if [value for value, _ in found] != temperatures:
        raise runner.SimulationError("the gm runs over temperature did not print every temperature")
    (corner.folder / f"{name}.txt").write_text("".join(f"{value:g} {gm:.6e}\n" for value, gm in found))


def main():
    try:
        corner = runner.Corner()
        code, conductances = trim.search(corner)
        gm = replica_gm(corner, code)
        # the curve is for the datasheet's nominal dies, and a mismatch sample would only wait for it
        if not corner.seed:
            gm_over_temperature(corner, code)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    for number, value in enumerate(conductances):
        print(f"search code {number}: G {value * 1e6:.2f} uS")
    print(f"trim_code = {code}")
    print(f"gm_us = {gm * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
