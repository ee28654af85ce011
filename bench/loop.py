#!/usr/bin/env python3
"""Return ratio of the OTA loop, at the production trim code and at codes 0 and 15."""

import math
import re
import sys

import numpy as np

import runner
import trim
from measure import MeasureError, fit_poles_zero, loop_figures, read_columns, return_ratio

# a die can land on either end of the trim
EDGE_CODES = (0, trim.CODES - 1)
CODE = 12
PROBE_PORTS = ["probe_a", "pg"]


def probe_copy(top_text):
    """The top as subcircuit needlebias_loop, with the OTA's output on probe_a and pg brought out.

    Every other line is the top's own, so the copy follows the top as it changes."""
    text = re.sub(r"\n\+", " ", top_text)
    match = re.search(r"(?ims)^\.subckt\s+needlebias\s+(.*?)$(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise MeasureError("the top has no subcircuit needlebias")
    ports = match[1].split()
    if any(port.lower() in PROBE_PORTS for port in ports):
        raise MeasureError("the top already has a port named probe_a or pg")
    body, found = [], 0
    for line in match[2].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "ota":
            # ota ports: vdd vss inp inn out pg cm boost; out is the fifth
            if len(words) != 10 or words[5].lower() != "pg":
                raise MeasureError("the OTA's output is not on pg")
            words[5] = "probe_a"
            line = " ".join(words)
            found += 1
        body.append(line)
    if found != 1:
        raise MeasureError(f"the top has {found} OTA instances, not one")
    return [f".subckt needlebias_loop {' '.join(ports + PROBE_PORTS)}", *body, ".ends needlebias_loop"]


def deck(corner, trim_code, name):
    lines = runner.head(f"needlebias OTA loop, trim code {trim_code}", corner)
    lines += probe_copy(runner.TOP.read_text())
    lines += runner.static_drive(runner.code_levels(CODE, 0, trim_code), corner.vdd)
    dut = runner.dut_line().replace(" gmtest needlebias", " gmtest probe_a probe_x needlebias_loop")
    lines += ["itest 0 gmtest dc 0", dut,
              "* probe: v(probe_x) = v(probe_a) + vtian, itian into probe_x",
              "vtian probe_x probe_a dc 0 ac 1",
              "itian 0 probe_x dc 0 ac 0",
              ".control", "set num_threads=1",
              "save v(probe_a) i(vtian)",
              "set wr_singlescale",
              "ac dec 40 1 1g",
              f"wrdata {name}_voltage.txt v(probe_a)",
              "alter vtian acmag = 0",
              "alter itian acmag = 1",
              "ac dec 40 1 1g",
              f"wrdata {name}_current.txt i(vtian)",
              ".endc"]
    return lines


def complex_column(path):
    """Frequency and the complex vector of a wrdata file (frequency, real, imaginary)."""
    columns = read_columns(path, 3)
    return columns[:, 0], columns[:, 1] + 1j * columns[:, 2]


def probe_ratio(va, i_vtian):
    """Return ratio from v(probe_a) of the voltage run and i(vtian) of the current run.

    ngspice counts i(vtian) from probe_x through the source to probe_a, the reverse
    of the current from a to x that return_ratio takes."""
    return return_ratio(va, -np.asarray(i_vtian, dtype=complex))


def figures_of(folder, name):
    frequency, va = complex_column(folder / f"{name}_voltage.txt")
    frequency_current, through = complex_column(folder / f"{name}_current.txt")
    if frequency.shape != frequency_current.shape or not np.allclose(frequency, frequency_current):
        raise MeasureError("the two runs have other frequencies")
    ratio = probe_ratio(va, through)
    return frequency, ratio, loop_figures(frequency, ratio)


def worst(by_code):
    """Least phase margin and least polarity over the codes run."""
    if not by_code:
        raise MeasureError("no loop was run")
    return min(figures["pm_deg"] for figures in by_code.values()), min(figures["negative"] for figures in by_code.values())


def main():
    try:
        corner = runner.Corner()
        production, _ = trim.search(corner)
        by_code, curves = {}, {}
        for code in dict.fromkeys((production, *EDGE_CODES)):
            name = "loop" if code == production else f"loop_trim{code}"
            log = runner.run(deck(corner, code, name), name, corner.folder)
            runner.check_operating_point(log, f"the loop at trim code {code}")
            frequency, ratio, by_code[code] = figures_of(corner.folder, name)
            curves[code] = (frequency, ratio)
        pm, negative = worst(by_code)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {production}")
    for code, figures in by_code.items():
        print(f"pm_trim{code}_deg = {figures['pm_deg']:.2f}")
        print(f"negative_trim{code} = {figures['negative']}")
    figures = by_code[production]
    print(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
    if math.isfinite(figures["ugf_hz"]):
        print(f"ugf_mhz = {figures['ugf_hz'] / 1e6:.4f}")
        try:
            _, second, zero = fit_poles_zero(*curves[production], 10 * figures["ugf_hz"])
        except (MeasureError, np.linalg.LinAlgError) as error:
            print(f"loop: no pole and zero fit ({error})", file=sys.stderr)
        else:
            print(f"pole_b_mhz = {second / 1e6:.4f}")
            print(f"zero_mhz = {zero / 1e6:.4f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"negative = {negative}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
