#!/usr/bin/env python3
"""Worst DNL of the four outputs in both ranges, at this die's own production trim code."""

import sys

import numpy as np

import runner
import trim
from measure import MeasureError, dnl, read_columns

CODES = 32
OUTPUTS = runner.OUTPUTS


def sweep_lines(corner, trim_code, name):
    """Every code on all four outputs, in both ranges, as one nested DC sweep.

    Bit k of v(code) drives each code pin behind 1 kOhm. The code steps by whole codes,
    because ramping the bits between codes took twice the Newton iterations."""
    lines = runner.head("needlebias output current over every code of both ranges", corner)
    lines += [".func bit(c, w) {floor((c + 0.25) / w) - 2 * floor((c + 0.25) / (2 * w))}",
              "vcode code 0 dc 0"]
    for bit in range(runner.CODE_BITS):
        lines.append(f"bbit{bit} bit{bit} 0 v = {corner.vdd:g} * bit(v(code), {2 ** bit})")
    lines += ["vrange range 0 dc 0", f"bhi hi_src 0 v = {corner.vdd:g} * v(range)"]
    driven = [pin for pin in runner.pins() if pin.startswith("code") or pin == "hi"]
    lines += [line for line in runner.static_drive(runner.code_levels(0, 0, trim_code), corner.vdd, driven)
              if not line.startswith("rcode")]
    for output in range(OUTPUTS):
        lines += [f"rcode{output}_{bit} bit{bit} code{output}_{bit} {runner.INPUT_OHM:g}" for bit in range(runner.CODE_BITS)]
    currents = " ".join(f"i(vout{output})" for output in range(OUTPUTS))
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              "* A point that will not converge goes to gmin stepping after 10 iterations, not 50.",
              "* No KLU: with the extracted array's coupling capacitors in the matrix it took 15 to 50 times longer.",
              "* rshunt puts 10 GOhm from every node to ground, which gives Newton a path at nodes that",
              "* carry only nA, such as the bypass gate of ref_filter. A mismatch sample at ss_cold took",
              "* over 13 minutes of gmin stepping without it and 44 s with it. It moves the currents by under 0.06 %.",
              ".options itl2=10 rshunt=1e10",
              ".control", "set num_threads=1",
              f"save v(code) v(range) {currents}",
              "dc vcode 0 31 1 vrange 0 1 1",
              "set wr_singlescale",
              f"wrdata {name}.txt v(range) {currents}",
              ".endc"]
    return lines


def run_sweep(corner, trim_code, name):
    """{(output, range): currents in A over the 32 codes} at this trim code."""
    log = runner.run(sweep_lines(corner, trim_code, name), name, corner.folder)
    runner.check_operating_point(log, "the code sweep")
    return curves(read_columns(corner.folder / f"{name}.txt"))


def curves(columns):
    """Output currents (A) by (output, range), each over the 32 codes.

    The columns are code, range and the four i(vout); only whole codes are kept,
    so a finer sweep also works."""
    if columns.ndim != 2 or columns.shape[1] != 2 + OUTPUTS:
        raise MeasureError("expected columns of code, range and four currents")
    columns = columns[np.isclose(columns[:, 0], np.round(columns[:, 0]))]
    if columns.shape != (2 * CODES, 2 + OUTPUTS):
        raise MeasureError(f"expected {2 * CODES} points of code, range and four currents")
    found = {}
    for range_bit in (0, 1):
        block = columns[range_bit * CODES:(range_bit + 1) * CODES]
        if not (np.allclose(block[:, 0], np.arange(CODES)) and np.allclose(block[:, 1], range_bit)):
            raise MeasureError("the sweep points are out of order")
        for output in range(OUTPUTS):
            found[(output, range_bit)] = -block[:, 2 + output]
    return found


def worst_by_curve(found):
    return {key: float(np.max(np.abs(dnl(curve)))) for key, curve in found.items()}


def print_worst(worst):
    """The worst |DNL| of every (output, range) curve, then of them all."""
    for (output, range_bit), value in sorted(worst.items()):
        print(f"dnl_out{output}_{'hi' if range_bit else 'lo'}_lsb = {value:.4f}")
    print(f"dnl_lsb = {max(worst.values()):.4f}")


def main():
    try:
        corner = runner.Corner()
        trim_code, _ = trim.search(corner)
        worst = worst_by_curve(run_sweep(corner, trim_code, "dnl"))
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    print_worst(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
