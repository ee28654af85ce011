#!/usr/bin/env python3
"""Return ratio of the OTA loop, settled and in its start-up state, at the production trim code and at codes 0 and 15."""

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
# the filter's bypass gate, which also switches on the OTA's start-up pair
HOLD_NET = "bypass"


def instances(body, block=None):
    """Instance lines in the top's body, split into words, of subcircuit `block` or of any."""
    lines = [line.split() for line in body.splitlines()]
    return [words for words in lines if words and words[0].lower().startswith("x")
            and block in (None, words[-1].lower())]


def check_hold_net(body):
    """Raise unless the OTA's boost and the filter's gate are both on the net bypass."""
    nets = {word.lower() for words in instances(body) for word in words[1:-1]}
    if HOLD_NET not in nets:
        raise MeasureError(f"the top has no net {HOLD_NET}")

    # boost is the OTA's eighth port and gate the filter's sixth
    ota, filters = instances(body, "ota"), instances(body, "ref_filter")
    if len(ota) != 1 or len(ota[0]) != 10 or len(filters) != 1 or len(filters[0]) != 8:
        raise MeasureError("the top does not have one OTA and one ref_filter with their ports")
    if ota[0][8].lower() != HOLD_NET or filters[0][6].lower() != HOLD_NET:
        raise MeasureError(f"the OTA's boost and the filter's gate are not both on {HOLD_NET}")


def probe_copy(top_text, hold=False):
    """The top as subcircuit needlebias_loop, with the OTA's output on probe_a and pg brought out.

    With `hold`, the net bypass is brought out last, so that a deck can hold the loop in its
    start-up state. Every other line is the top's own, so the copy follows the top as it changes."""
    text = re.sub(r"\n\+", " ", top_text)
    match = re.search(r"(?ims)^\.subckt\s+needlebias\s+(.*?)$(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise MeasureError("the top has no subcircuit needlebias")
    ports = match[1].split()
    added = PROBE_PORTS + [HOLD_NET] if hold else PROBE_PORTS
    if any(port.lower() in added for port in ports):
        raise MeasureError(f"the top already has a port named {' or '.join(added)}")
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
    if hold:
        check_hold_net(match[2])
    return [f".subckt needlebias_loop {' '.join(ports + added)}", *body, ".ends needlebias_loop"]


def deck(corner, trim_code, name, hold=False):
    state = ", held in its start-up state" if hold else ""
    lines = runner.head(f"needlebias OTA loop, trim code {trim_code}{state}", corner)
    lines += probe_copy(runner.TOP.read_text(), hold)
    lines += runner.static_drive(runner.code_levels(CODE, 0, trim_code), corner.vdd)
    held = " vdd" if hold else ""
    dut = runner.dut_line().replace(" gmtest needlebias", f" gmtest probe_a probe_x{held} needlebias_loop")
    if hold:
        lines.append("* bypass held at vdd, as for 1 to 25 us after release")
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


def startup_lines(by_code):
    """Printed phase margins of the loop in its start-up state, by code and the worst."""
    pm, _ = worst(by_code)
    lines = [f"pm_startup_trim{code}_deg = {figures['pm_deg']:.2f}" for code, figures in by_code.items()]
    return lines + [f"pm_startup_deg = {pm:.2f}"]


def main():
    try:
        corner = runner.Corner()
        production, _ = trim.search(corner)
        by_code, startup, curves = {}, {}, {}
        for code in dict.fromkeys((production, *EDGE_CODES)):
            suffix = "" if code == production else f"_trim{code}"
            name = f"loop{suffix}"
            log = runner.run(deck(corner, code, name), name, corner.folder)
            runner.check_operating_point(log, f"the loop at trim code {code}")
            frequency, ratio, by_code[code] = figures_of(corner.folder, name)
            curves[code] = (frequency, ratio)

            name = f"loop_startup{suffix}"
            log = runner.run(deck(corner, code, name, hold=True), name, corner.folder)
            runner.check_operating_point(log, f"the loop in its start-up state at trim code {code}")
            _, _, startup[code] = figures_of(corner.folder, name)
        pm, negative = worst(by_code)
        printed_startup = startup_lines(startup)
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
    print("\n".join(printed_startup))
    return 0


if __name__ == "__main__":
    sys.exit(main())
