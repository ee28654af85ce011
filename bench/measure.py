"""Measurements shared by the benches: settling, DNL, loop figures and ngspice output."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_array(values, name, length=None, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} needs at least {least} samples")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} samples, not {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# settling

def settle_time(time, signal, start=0.0, band=0.01, final=None):
    """Time from `start` to the last exit of `signal` from +-band around `final`.

    `final` defaults to the last sample. Overshoot counts, so a signal that
    passes through the band and leaves it again is timed from its last exit.
    A signal still outside the band at the end gives the whole remaining time."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record")
    final = signal[-1] if final is None else float(final)
    if not math.isfinite(final) or final == 0:
        raise MeasureError("the final value must be finite and nonzero")
    limit = band * abs(final)
    outside = np.abs(signal - final) > limit
    if outside[-1]:
        return time[-1] - start
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    error_out, error_in = abs(signal[last] - final), abs(signal[last + 1] - final)
    share = (error_out - limit) / (error_out - error_in) if error_out != error_in else 1.0
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return max(exit_time - start, 0.0)


def window_mean(time, signal, start, stop):
    """Time average of `signal` from `start` to `stop`, by the trapezoid rule.

    ngspice crowds its points around every edge, so a plain mean of the samples
    would weight the edges far more than the flat parts between them."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if inside.sum() < 2:
        raise MeasureError(f"the record has too few points from {start:g} to {stop:g} s")
    knots = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(knots, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(knots)) / 2 / (stop - start))


def _integral_to(time, signal, at):
    """Integral of the linear interpolant of `signal` from time[0] to each point of `at`.

    ngspice writes a piecewise-linear signal, so this is exact between its own points.
    A limit that rounding put just outside the record is taken at its end."""
    at = np.clip(np.asarray(at, dtype=float), time[0], time[-1])
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) * steps / 2)])
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    into = at - time[index]
    slope = (signal[index + 1] - signal[index]) / steps[index]
    return cumulative[index] + into * (signal[index] + slope * into / 2)


def period_mean(time, signal, period):
    """Running mean of `signal` over one whole period, centred, at the record's own points.

    Returns (centres, mean). The centres are the record's points that lie at least
    half a period from either end, and the two ends of that span. Each mean is the
    exact integral of the piecewise-linear record from half a period before its
    centre to half a period after, so fast edges count at their true width. A ripple
    of that period averages out, and a step is smeared by half a period either way."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not (math.isfinite(period) and period > 0) or time[-1] - time[0] < 2 * period:
        raise MeasureError("the record must span at least two periods")
    first, last = time[0] + period / 2, time[-1] - period / 2
    centres = np.concatenate([[first], time[(time > first) & (time < last)], [last]])
    integral = _integral_to(time, signal, np.concatenate([centres - period / 2, centres + period / 2]))
    mean = (integral[centres.size:] - integral[:centres.size]) / period
    return centres, mean


def crossing_time(time, signal, level):
    """First time at which `signal` rises through `level`, interpolated."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal", time.size)
    above = np.nonzero(signal >= level)[0]
    if above.size == 0:
        raise MeasureError(f"the signal never reaches {level:g}")
    index = above[0]
    if index == 0:
        return time[0]
    low, high = signal[index - 1], signal[index]
    return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])



def last_fall(time, signal, level, name="the signal"):
    """Time at which `signal` last falls below `level`, interpolated, or None while its last point is still at or above it.

    A signal that never reaches `level` has no fall to find, and raises."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal", time.size)
    above = np.nonzero(signal >= level)[0]
    if above.size == 0:
        raise MeasureError(f"{name} never rises to {level:g}")
    last = above[-1]
    if last == time.size - 1:
        return None
    share = (signal[last] - level) / (signal[last] - signal[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


# linearity

def dnl(currents):
    """DNL of one curve in LSB, with the LSB taken from its own end points."""
    currents = _finite_array(currents, "currents")
    if currents.size < 3:
        raise MeasureError("a DNL needs at least three codes")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise MeasureError("the curve does not rise from its first code to its last")
    return np.diff(currents) / lsb - 1.0


def worst_dnl(curves):
    """Largest |DNL| over several curves."""
    curves = list(curves)
    if not curves:
        raise MeasureError("no curves")
    return max(float(np.max(np.abs(dnl(curve)))) for curve in curves)


def worst_abs(values):
    """Largest magnitude of a list of errors."""
    return float(np.max(np.abs(_finite_array(values, "values", least=1))))


# loop from a Tian probe

def return_ratio(va_voltage_run, i_current_run):
    """Return ratio T from the two runs of a Tian probe.

    The probe is a voltage source from the driver side a to the load side x
    (v(x) = v(a) + 1 in the voltage run) and a current source of 1 into x in the
    current run. `va_voltage_run` is v(a) of the voltage run and `i_current_run`
    the current from a to x through the voltage source in the current run.
    T is positive at low frequency for a negative loop."""
    va = np.asarray(va_voltage_run, dtype=complex)
    current = np.asarray(i_current_run, dtype=complex)
    if va.shape != current.shape or va.ndim != 1 or va.size < 2:
        raise MeasureError("the two Tian runs must be vectors of one length")
    if not (np.all(np.isfinite(va)) and np.all(np.isfinite(current))):
        raise MeasureError("the Tian data hold a value that is not finite")
    t_voltage = -va / (va + 1)
    t_current = -current / (current + 1)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


FAILING_PM_DEG = -180.0


def loop_figures(frequency, ratio):
    """DC gain, polarity, unity-gain frequency and phase margin of a return ratio.

    The loop counts as negative only when T at the lowest frequency is positive and
    above one. A core latched by a positive loop sits with its OTA against a rail,
    and its small-signal T there is small and of either sign, so it reads 0.
    A loop without a unity crossing, or one that is not negative, gets FAILING_PM_DEG."""
    frequency = _finite_array(frequency, "frequency")
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.shape != frequency.shape or not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio must be finite and match the frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and rise")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    figures = {"dc_gain_db": 20 * math.log10(magnitude[0]) if magnitude[0] > 0 else -math.inf,
               "negative": 1 if ratio[0].real > 0 and magnitude[0] > 1 else 0,
               "ugf_hz": math.nan, "pm_deg": FAILING_PM_DEG}
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        return figures
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    figures["ugf_hz"] = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    if figures["negative"]:
        figures["pm_deg"] = 180.0 + phase_at
    return figures


def fit_poles_zero(frequency, ratio, top_hz):
    """Fit T = T0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) to the data below top_hz.

    Sanathanan-Koerner iterations of the linear Levy fit, in s scaled to top_hz.
    Returns p1, p2 and z in Hz. A positive z is a left-half-plane zero and a
    negative one lies in the right half plane. Poles come back sorted, and a
    complex pair is returned as its natural frequency twice."""
    frequency = _finite_array(frequency, "frequency")
    ratio = np.asarray(ratio, dtype=complex)
    keep = frequency <= top_hz
    if keep.sum() < 6:
        raise MeasureError("too few points below the fit's top frequency")
    s = 2j * np.pi * frequency[keep] / (2 * np.pi * top_hz)
    values = ratio[keep]
    weight = np.ones(values.size)
    for _ in range(8):
        # T (1 + a1 s + a2 s^2) = b0 + b1 s, solved for a1 a2 b0 b1
        matrix = np.column_stack([values * s, values * s ** 2, -np.ones_like(s), -s]) / weight[:, None]
        target = -values / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        a1, a2, b0, b1 = solution
        weight = np.abs(1 + a1 * s + a2 * s ** 2)
    if a2 == 0 or b1 == 0 or b0 == 0:
        raise MeasureError("the fit found no second pole or no zero")
    roots = np.roots([a2, a1, 1.0])
    poles = sorted(float(abs(root)) * top_hz for root in roots)
    zero = float((b0 / b1).real) * top_hz
    return poles[0], poles[1], zero


# ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures_from_log(text):
    """{name: [values]} of the lines `name = number` in a log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def read_columns(path, count=None):
    """The numeric columns of a file written by wrdata, as a 2-D array (one row a sample).

    wrdata writes a header line with set wr_vecnames; it is skipped."""
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not re.fullmatch(NUMBER, words[0]):
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}: a line is not numeric") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows) or (count is not None and width != count):
        raise MeasureError(f"{path} does not have {count or width} columns in every line")
    array = np.array(rows)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return array
