"""Production trim at 27 C, as a tester does it through the gmtest pin."""

import math
import re

import runner
from measure import MeasureError, read_columns

# The tester sees G = 2 uA / dV at the replica's drain, which is gm plus the drain
# conductances of the replica's two devices. K_REPLICA is G/gm - 1 of the replica (W 3.7 um,
# L 2 um) in the whole circuit at 27 C and the corner's own code: 0.0325 at tt, 0.0324 at
# ss_cold and 0.0332 at ff_hot, from the gm bench's search and its gm at 27 C read from a
# fresh operating point.
K_REPLICA = 0.0327
GM_TARGET = 100e-6
FORCE = 1e-6
CODES = 16
BITS = 4
SEARCH_TEMP = 27.0


def conductance(v_plus, v_minus, force=FORCE):
    """G = 2 I / (V+ - V-) from the voltages at +I and -I forced into gmtest."""
    if not (math.isfinite(v_plus) and math.isfinite(v_minus)):
        raise MeasureError("a gmtest voltage is not finite")
    if v_plus <= v_minus:
        raise MeasureError(f"gmtest did not rise with the forced current ({v_minus:g} V to {v_plus:g} V)")
    return 2 * force / (v_plus - v_minus)


def target(gm=GM_TARGET, k=K_REPLICA):
    return gm * (1 + k)


def pick_code(conductances, goal=None):
    """The code whose G lies nearest the goal; the lower code wins a tie."""
    goal = target() if goal is None else goal
    values = list(conductances)
    if len(values) != CODES:
        raise MeasureError(f"the search needs {CODES} codes, got {len(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("every code needs a positive, finite conductance")
    return min(range(CODES), key=lambda code: (abs(values[code] - goal), code))


def bits(code, width=BITS):
    """Bit levels of a code, bit 0 first."""
    if not 0 <= code < 2 ** width:
        raise MeasureError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


# search in ngspice

def search_lines(vdd, probe="itest", data="trim_search.txt"):
    """Bench lines for the search: trim bits from one swept code, and the control lines.

    The code is swept as the outer loop of a nested DC sweep, with the forced current
    inside, so every point starts from the solution before it. A fresh operating point
    of the whole top for each code needs source stepping and takes seconds."""
    sources = ["vtrimcode trimcode 0 dc 0"]
    for bit in range(BITS):
        level = f"floor((v(trimcode) + 0.25) / {2 ** bit}) - 2 * floor((v(trimcode) + 0.25) / {2 ** (bit + 1)})"
        sources.append(f"btrim_{bit} trim_{bit}_src 0 v = {vdd:g} * ({level})")
    control = [f"option temp={SEARCH_TEMP:g}",
               f"dc {probe} {-FORCE:g} {FORCE:g} {2 * FORCE:g} vtrimcode 0 {CODES - 1} 1",
               "set wr_singlescale",
               f"wrdata {data} v(trimcode) v(gmtest)"]
    return sources, control


def parse_search(columns):
    """Conductances by code from the search's columns (forced current, code, gmtest voltage)."""
    if len(columns) != 2 * CODES or any(len(row) != 3 for row in columns):
        raise MeasureError(f"the search must give {2 * CODES} points of 3 columns")
    conductances = []
    for code in range(CODES):
        minus, plus = columns[2 * code], columns[2 * code + 1]
        if not (math.isclose(minus[0], -FORCE, rel_tol=1e-3) and math.isclose(plus[0], FORCE, rel_tol=1e-3)):
            raise MeasureError(f"code {code}: the forced currents are not -{FORCE:g} and +{FORCE:g}")
        if not (abs(minus[1] - code) < 1e-6 and abs(plus[1] - code) < 1e-6):
            raise MeasureError(f"the search points are out of order at code {code}")
        conductances.append(conductance(plus[2], minus[2]))
    return conductances


def search_temperatures_ok(text):
    """True when every analysis of a log ran at 27 C."""
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    return bool(temperatures) and all(abs(value - SEARCH_TEMP) < 0.01 for value in temperatures)


def search(corner, name="trim_search"):
    """Run the search in this corner's sample; return (code, conductances by code)."""
    sources, control = search_lines(corner.vdd, data=f"{name}.txt")
    driven = [f"trim_{bit}" for bit in range(BITS)]
    lines = runner.head("needlebias trim search at 27 C", corner)
    lines += runner.static_drive(runner.code_levels(12, 0, 0), corner.vdd, driven) + sources
    lines += ["itest 0 gmtest dc 0", runner.dut_line(),
              ".control", "set num_threads=1", "save v(gmtest) v(trimcode)", *control, ".endc"]
    log = runner.run(lines, name, corner.folder)
    runner.check_operating_point(log, "the trim search")
    if not search_temperatures_ok(log):
        raise runner.SimulationError("the trim search did not run at 27 C")
    conductances = parse_search(read_columns(corner.folder / f"{name}.txt", 3).tolist())
    return pick_code(conductances), conductances
