"""Supply benches: the supply through the grid, inputs tied to the IP's vdd, and their measurements."""

import math

import numpy as np

import runner
from measure import MeasureError, _finite_array, figures_from_log, window_mean

OUTPUTS = runner.OUTPUTS
UNIT = 1.25e-6
GRID_OHM = 1.0
GRID_HENRY = 1e-9
SUPPLY_LOW = 1.08
SUPPLY_HIGH = 1.32
SUPPLY_NOMINAL = 1.2
# sweep ends may come back from ngspice a few ulp off
SUPPLY_TOLERANCE = 1e-6
RIPPLE_STEP = 0.1
BAND_TOLERANCE = 1e-6
# 10 GOhm from every node to ground gives Newton a path at the nodes that carry only nA, such as
# the bypass gate of ref_filter. Without it the ripple deck's operating point at ss_cold needed
# the transient fallback. It moves the line figure by about 0.01 points and psrr by 0.002 at tt.
SHUNT = ".options rshunt=1e10"


def state_name(hi, code):
    return f"{'hi' if hi else 'lo'}_c{code}"


def nominal(hi, code):
    return (4 + code) * UNIT * (4 if hi else 1)


# deck parts

def supply_lines(dc, ac=False, sine=None):
    """The source vsupply on node supply, through the grid to the IP's vdd pin (node vdd).

    `sine` is (peak, frequency, delay) of a sine on top of `dc`."""
    source = f"vsupply supply 0 dc {dc:g}"
    if ac:
        source += " ac 1"
    if sine:
        peak, frequency, delay = sine
        source += f" sin({dc:g} {peak:g} {frequency:g} {delay:g})"
    return [source, f"rgrid supply grid {GRID_OHM:g}", f"lgrid grid vdd {GRID_HENRY:g}"]


def deck_start(title, corner, transient=False):
    """Head of a supply deck, with the DUT first so the sample draws the trim search's die."""
    return runner.head(title, corner, transient) + ["itest 0 gmtest dc 0", runner.dut_line()]


def tied_state(hi, code, trim_code):
    """Every input through 1 kOhm to the IP's vdd or to ground, as the serializer's logic drives them."""
    return runner.tied_inputs(runner.code_levels(code, hi, trim_code))


def held_loads():
    """The CML pair of every output, with inp held 75 mV under inn, so the pair stays in one state."""
    lines = runner.cml_loads(switching=range(OUTPUTS))
    held = f"vcml_data cml_data cml_cm dc {-runner.CML_SWING / 2:g}"
    found = [index for index, line in enumerate(lines) if line.startswith("vcml_data ")]
    if len(found) != 1:
        raise runner.SimulationError("the CML loads have no single data source to hold")
    lines[found[0]] = held
    return lines


def held_outputs():
    """Every output held at 0.6 V through 100 Ohm, read through vout<k>."""
    lines = []
    for output in range(OUTPUTS):
        lines += [f"vout{output} out{output}_src 0 dc {runner.OUTPUT_VOLT:g}",
                  f"rout{output} out{output}_src out{output} {runner.OUTPUT_OHM:g}"]
    return lines


def output_currents():
    return " ".join(f"i(vout{output})" for output in range(OUTPUTS))


# line

def line_change(supply, current, low=SUPPLY_LOW, high=SUPPLY_HIGH, nominal_supply=SUPPLY_NOMINAL):
    """Largest change of `current` between any two supplies from `low` to `high`, in % of its value at `nominal_supply`.

    For a current that moves one way this is its change from `low` to `high`."""
    supply = _finite_array(supply, "supply", least=3)
    current = _finite_array(current, "current", supply.size)
    if np.any(np.diff(supply) <= 0):
        raise MeasureError("the supply must rise through the sweep")
    if supply[0] > low + SUPPLY_TOLERANCE or supply[-1] < high - SUPPLY_TOLERANCE:
        raise MeasureError(f"the sweep does not span {low:g} to {high:g} V")
    reference = float(np.interp(nominal_supply, supply, current))
    if reference <= 0:
        raise MeasureError(f"the output carries no current at {nominal_supply:g} V")
    inside = current[(supply >= low - SUPPLY_TOLERANCE) & (supply <= high + SUPPLY_TOLERANCE)]
    return 100 * float(inside.max() - inside.min()) / reference


def sweep_changes(columns):
    """{output: line change in %} of a sweep record of the supply and the four i(vout)."""
    if columns.ndim != 2 or columns.shape[1] != 1 + OUTPUTS:
        raise MeasureError("expected the supply and four output currents")
    return {output: line_change(columns[:, 0], -columns[:, 1 + output]) for output in range(OUTPUTS)}


def worst(figures):
    """(key, value) of the largest figure."""
    if not figures:
        raise MeasureError("no figures to pick from")
    for key, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"the figure of {key} is not finite")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# psrr

def ripple_percent(output_magnitude, pin_magnitude, dc_current, step=RIPPLE_STEP):
    """Output current change per `step` volts of ripple at the IP's vdd pin, in % of the DC current."""
    output_magnitude = _finite_array(output_magnitude, "output ripple", least=1)
    pin_magnitude = _finite_array(pin_magnitude, "pin ripple", output_magnitude.size, least=1)
    if not (math.isfinite(dc_current) and dc_current > 0):
        raise MeasureError("the output's DC current must be positive")
    if np.any(pin_magnitude <= 0):
        raise MeasureError("the ripple at the vdd pin must be above zero")
    return 100 * step * output_magnitude / pin_magnitude / dc_current


def band_worst(frequency, percent, low, high):
    """(worst value, its frequency) of `percent` from `low` to `high`, both ends included."""
    frequency = _finite_array(frequency, "frequency")
    percent = _finite_array(percent, "percent", frequency.size)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise MeasureError(f"the sweep does not span {low:g} to {high:g} Hz")
    inside = np.nonzero((frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE)))[0]
    if inside.size < 2:
        raise MeasureError(f"too few points from {low:g} to {high:g} Hz")
    index = inside[np.argmax(percent[inside])]
    return float(percent[index]), float(frequency[index])


def dc_currents(log, prefix="idc"):
    """{output: DC current in A} from the log's lines `idc<k> = value`, each exactly once and positive."""
    found = figures_from_log(log)
    currents = {}
    for output in range(OUTPUTS):
        values = found.get(f"{prefix}{output}", [])
        if len(values) != 1:
            raise MeasureError(f"the log holds {len(values)} values of {prefix}{output}, not one")
        if not values[0] > 0:
            raise MeasureError(f"out{output} carries no current at the operating point")
        currents[output] = values[0]
    return currents


# ripple

def check_current(current, expected, what):
    """Raise when `current` lies outside half to twice `expected`, as in a dead or latched state."""
    if not 0.5 * expected < current < 2 * expected:
        raise MeasureError(f"{what} carries {current * 1e6:.3f} uA against {expected * 1e6:.3f} uA expected")


def ripple_shift(time, current, start, period, window, tolerance):
    """Shift (fraction) of the mean of `current` under a ripple that starts at `start`.

    Means span `window`, a whole number of periods. The quiet mean ends at `start`. The
    ripple's last window ends on the last whole period in the record, and the window
    before it must agree with it within `tolerance` (fraction of the quiet mean),
    or the mean has not settled and this raises. Returns (shift, drift between the windows)."""
    if not (math.isfinite(period) and period > 0 and math.isfinite(window) and window > 0):
        raise MeasureError("the period and the window must be positive")
    periods = window / period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("the window must be a whole number of periods")
    time = _finite_array(time, "time")
    if start - window < time[0]:
        raise MeasureError("the record has no whole quiet window before the ripple")
    stop = min(start + math.floor((time[-1] - start) / period * (1 + 1e-12)) * period, time[-1])
    if stop - 2 * window < start:
        raise MeasureError("the record holds fewer than two windows of ripple")
    quiet = window_mean(time, current, start - window, start)
    if quiet <= 0:
        raise MeasureError("the output carries no current before the ripple")
    late = window_mean(time, current, stop - window, stop)
    earlier = window_mean(time, current, stop - 2 * window, stop - window)
    drift = (late - earlier) / quiet
    if abs(drift) > tolerance:
        raise MeasureError(f"the mean still moves by {100 * drift:.4f}% from one window to the next")
    return late / quiet - 1, drift
