import numpy as np
import pytest

import line
import psrr
import ripple
import runner
import supply
from measure import MeasureError

CURRENT = 20e-6


class Corner:
    vdd = 1.2
    temp = 27.0
    header = "h.spice"
    netlist = "n.spice"

    def __init__(self, folder="."):
        self.folder = folder


# line

def sweep(slope=0.07, points=13, current=CURRENT):
    """Supply from 1.08 to 1.32 V and a current that rises by `slope` of itself per volt."""
    supply_volts = np.linspace(1.08, 1.32, points)
    return supply_volts, current * (1 + slope * (supply_volts - 1.2))


def test_line_change_known_answer():
    # 7% per volt over 0.24 V
    assert supply.line_change(*sweep()) == pytest.approx(1.68, rel=1e-6)


def test_line_change_falling_current_reads_the_same_size():
    assert supply.line_change(*sweep(slope=-0.07)) == pytest.approx(1.68, rel=1e-6)
    assert supply.line_change(*sweep(slope=0.035)) == pytest.approx(0.84, rel=1e-6)


def test_line_change_takes_the_largest_change_inside_the_span():
    # a current that peaks 1% above its 1.2 V value and ends where it began
    supply_volts = np.linspace(1.0, 1.4, 41)
    current = CURRENT * (1 + 0.01 * np.sin(np.pi * (supply_volts - 1.08) / 0.24) - 0.5 * (supply_volts > 1.32))
    assert supply.line_change(supply_volts, current) == pytest.approx(1 / 1.01, rel=1e-3)


def test_line_change_reference_between_points():
    supply_volts = np.array([1.08, 1.16, 1.24, 1.32])
    current = CURRENT * np.array([1.0, 1.0, 1.02, 1.02])
    # 1.2 V lies halfway between 1.16 and 1.24 V, so the reference is 1.01 x 20 uA
    assert supply.line_change(supply_volts, current) == pytest.approx(100 * 0.02 / 1.01, rel=1e-9)


@pytest.mark.parametrize("supply_volts, current", [
    (np.linspace(1.1, 1.32, 12), np.full(12, CURRENT)),
    (np.linspace(1.08, 1.3, 12), np.full(12, CURRENT)),
    (np.linspace(1.32, 1.08, 13), np.full(13, CURRENT)),
    (np.linspace(1.08, 1.32, 13), np.full(12, CURRENT)),
    (np.linspace(1.08, 1.32, 13), np.where(np.arange(13) == 3, np.nan, CURRENT)),
    (np.linspace(1.08, 1.32, 13), np.zeros(13)),
    (np.linspace(1.08, 1.32, 13), ["a"] * 13),
])
def test_line_change_bad_sweeps_fail(supply_volts, current):
    with pytest.raises(MeasureError):
        supply.line_change(supply_volts, current)


def line_columns(slopes):
    supply_volts = np.linspace(1.08, 1.32, 13)
    return np.column_stack([supply_volts] + [-sweep(slope)[1] for slope in slopes])


def test_sweep_changes_each_output_in_both_orders():
    for slopes in ([0.02, 0.07, -0.03, 0.01], [0.07, 0.02, 0.01, -0.03]):
        changes = supply.sweep_changes(line_columns(slopes))
        assert [changes[output] for output in range(4)] == pytest.approx([100 * abs(s) * 0.24 for s in slopes])
        output, value = supply.worst(changes)
        assert output == slopes.index(0.07) and value == pytest.approx(1.68)


def test_sweep_changes_missing_column_fails():
    with pytest.raises(MeasureError):
        supply.sweep_changes(line_columns([0.01, 0.02, 0.03, 0.04])[:, :4])


def test_worst_picks_the_largest_in_both_orders():
    assert supply.worst({"a": 0.4, "b": 1.7}) == ("b", 1.7)
    assert supply.worst({"b": 1.7, "a": 0.4}) == ("b", 1.7)
    assert supply.worst({"a": -0.2, "b": -0.5}) == ("a", -0.2)


@pytest.mark.parametrize("figures", [{}, {"a": 0.4, "b": float("nan")}, {"a": "0.4"}])
def test_worst_empty_or_garbled_fails(figures):
    with pytest.raises(MeasureError):
        supply.worst(figures)


def test_line_picks_the_worst_state(monkeypatch, tmp_path, capsys):
    # code 31 in the high range moves most, code 0 in the low range most of the code-0 states
    slopes = {(0, 12): 0.05, (0, 31): 0.06, (1, 12): 0.04, (1, 31): 0.07, (0, 0): 0.03, (1, 0): 0.02}

    def write(lines, name, folder):
        state = next(key for key in slopes if name == f"line_{supply.state_name(*key)}")
        columns = line_columns([slopes[state], 0.01, slopes[state] / 2, 0.0])
        columns[:, 1:] *= supply.nominal(*state) / CURRENT
        np.savetxt(folder / f"{name}.txt", columns)
        return ""

    start_bench(monkeypatch, tmp_path, write)
    assert line.main() == 0
    printed = capsys.readouterr().out
    assert "line_pct = 1.6800" in printed
    assert "line_code0_pct = 0.7200" in printed
    assert "line_hi_c12_pct = 0.9600" in printed
    assert "trim_code = 8" in printed


def test_line_dead_output_fails(monkeypatch, tmp_path):
    # every state's outputs at 20 uA, which is far from code 31's current in either range
    def write(lines, name, folder):
        np.savetxt(folder / f"{name}.txt", line_columns([0.01] * 4))
        return ""

    start_bench(monkeypatch, tmp_path, write)
    assert line.main() == 1


# psrr

def test_ripple_percent_known_answer():
    # 1 uA per volt of a 20 uA output is 0.5% per 100 mV
    assert supply.ripple_percent([1e-6], [1.0], CURRENT) == pytest.approx([0.5])
    # the same current ripple on half the pin ripple reads twice as large
    assert supply.ripple_percent([1e-6, 1e-6], [1.0, 0.5], CURRENT) == pytest.approx([0.5, 1.0])


@pytest.mark.parametrize("output, pin, current", [
    ([1e-6], [0.0], CURRENT),
    ([1e-6], [1.0], 0.0),
    ([1e-6], [1.0], -CURRENT),
    ([1e-6, 2e-6], [1.0], CURRENT),
    ([np.nan], [1.0], CURRENT),
    ([1e-6], [1.0], float("nan")),
])
def test_ripple_percent_bad_inputs_fail(output, pin, current):
    with pytest.raises(MeasureError):
        supply.ripple_percent(output, pin, current)


FREQUENCY = np.logspace(3, 9, 61)
# the sweep's point nearest 0.5 MHz
NEAR_HALF_MHZ = FREQUENCY[27]


def peaked(at, size, floor=0.1):
    """A curve of `floor` with a peak of `size` at the frequency `at`."""
    return floor + size * np.exp(-np.log10(FREQUENCY / at) ** 2 / 0.02)


def test_band_worst_finds_the_peak_and_its_frequency():
    value, frequency = supply.band_worst(FREQUENCY, peaked(NEAR_HALF_MHZ, 2.6), 1e3, 1e7)
    assert value == pytest.approx(2.7) and frequency == pytest.approx(NEAR_HALF_MHZ)


def test_band_worst_both_orders_and_band_edges():
    low_peak, high_peak = peaked(1e4, 1.0) + peaked(1e8, 0.5, 0), peaked(1e4, 0.5) + peaked(1e8, 1.0, 0)
    assert supply.band_worst(FREQUENCY, low_peak, 1e3, 1e9)[1] == pytest.approx(1e4)
    assert supply.band_worst(FREQUENCY, high_peak, 1e3, 1e9)[1] == pytest.approx(1e8)
    # a peak outside the band does not count
    assert supply.band_worst(FREQUENCY, high_peak, 1e3, 1e7) == pytest.approx((0.6, 1e4))
    # 10 MHz belongs to both bands
    edge = np.where(np.isclose(FREQUENCY, 1e7), 5.0, 0.1)
    assert supply.band_worst(FREQUENCY, edge, 1e3, 1e7) == pytest.approx((5.0, 1e7))
    assert supply.band_worst(FREQUENCY, edge, 1e7, 1e9) == pytest.approx((5.0, 1e7))


@pytest.mark.parametrize("frequency, percent", [
    (FREQUENCY[1:], np.ones(60)),
    (FREQUENCY[:-1], np.ones(60)),
    (FREQUENCY[::-1], np.ones(61)),
    (FREQUENCY, np.ones(60)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.inf, 1.0)),
])
def test_band_worst_bad_sweeps_fail(frequency, percent):
    with pytest.raises(MeasureError):
        supply.band_worst(frequency, percent, 1e3, 1e9)


LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
idc0 = 1.941e-05
idc1 = 1.942e-05
idc2 = 1.943e-05
idc3 = 1.944e-05
"""


def test_dc_currents_known_answer():
    assert supply.dc_currents(LOG) == pytest.approx({0: 1.941e-5, 1: 1.942e-5, 2: 1.943e-5, 3: 1.944e-5})


@pytest.mark.parametrize("log", [
    LOG.replace("idc2 = 1.943e-05\n", ""),
    LOG + "idc1 = 1.942e-05\n",
    LOG.replace("idc3 = 1.944e-05", "idc3 = -1.944e-05"),
    LOG.replace("idc0 = 1.941e-05", "idc0 = 1.941e-05 uA"),
    "",
])
def test_dc_currents_missing_or_garbled_fail(log):
    with pytest.raises(MeasureError):
        supply.dc_currents(log)


def psrr_columns(peaks):
    """AC record: frequency, the pin ripple of 1, and four currents with a peak each at (frequency, %)."""
    columns = [FREQUENCY, np.ones(FREQUENCY.size)]
    for at, size in peaks:
        columns.append(peaked(at, size) * CURRENT / (100 * supply.RIPPLE_STEP))
    return np.column_stack(columns)


def test_psrr_state_figures_pick_output_and_frequency_in_both_orders():
    currents = {output: CURRENT for output in range(4)}
    peaks = [(NEAR_HALF_MHZ, 2.6), (2e5, 1.0), (1e9, 1.2), (1e6, 0.3)]
    for order in (peaks, peaks[::-1]):
        figures = psrr.state_figures(psrr_columns(order), currents)
        assert figures["low"][0] == pytest.approx(2.7)
        assert figures["low"][1] == order.index((NEAR_HALF_MHZ, 2.6))
        assert figures["low"][2] == pytest.approx(NEAR_HALF_MHZ)
        assert figures["high"][0] == pytest.approx(1.3)
        assert figures["high"][1] == order.index((1e9, 1.2)) and figures["high"][2] == pytest.approx(1e9)


def test_psrr_state_figures_use_each_output_dc_current():
    currents = {0: CURRENT, 1: CURRENT, 2: CURRENT / 2, 3: CURRENT}
    figures = psrr.state_figures(psrr_columns([(NEAR_HALF_MHZ, 1.0)] * 4), currents)
    assert figures["low"][0] == pytest.approx(2.2) and figures["low"][1] == 2


def test_psrr_state_figures_missing_column_fails():
    with pytest.raises(MeasureError):
        psrr.state_figures(psrr_columns([(5e5, 1.0)] * 4)[:, :5], {output: CURRENT for output in range(4)})


def psrr_log(hi, code):
    return "\n".join(f"idc{output} = {supply.nominal(hi, code):g}" for output in range(4))


def test_psrr_prints_the_worst_state(monkeypatch, tmp_path, capsys):
    sizes = {(0, 12): 2.6, (0, 31): 2.0, (1, 12): 1.5, (1, 31): 1.2}

    def write(lines, name, folder):
        state = next(key for key in sizes if name == f"psrr_{supply.state_name(*key)}")
        current = supply.nominal(*state)
        columns = psrr_columns([(NEAR_HALF_MHZ, sizes[state]), (1e8, 0.4), (1e3, 0.2), (1e4, 0.1)])
        columns[:, 2:] *= current / CURRENT
        np.savetxt(folder / f"{name}.txt", columns)
        return psrr_log(*state)

    start_bench(monkeypatch, tmp_path, write)
    assert psrr.main() == 0
    printed = capsys.readouterr().out
    assert "psrr_low_pct = 2.7000" in printed
    assert "psrr_low_hz = 5.012e+05" in printed
    assert "psrr_high_lo_c31_pct = 0.5000" in printed


def test_psrr_dead_output_fails(monkeypatch, tmp_path):
    def write(lines, name, folder):
        np.savetxt(folder / f"{name}.txt", psrr_columns([(5e5, 1.0)] * 4))
        return psrr_log(0, 12).replace("idc1 = 2e-05", "idc1 = 2e-09")

    start_bench(monkeypatch, tmp_path, write)
    assert psrr.main() == 1


# ripple

def ripple_record(shift=-0.0055, tau=0.85e-6, wave=0.05, stop=ripple.STOP, uneven=True):
    """Quiet current, then a ripple of `wave` at 10 MHz and a mean that moves by `shift` with `tau`."""
    time = np.linspace(0, stop, round(stop / 1e-9) + 1)
    if uneven:
        # crowd the points near each crest, as ngspice does around fast parts
        extra = np.arange(ripple.START, stop, ripple.PERIOD)[:, None] + np.linspace(0, 5e-9, 40)[None, :]
        time = np.unique(np.concatenate([time, extra.ravel()]))
        time = time[time <= stop]
    on = time >= ripple.START
    current = np.full(time.size, CURRENT)
    after = time[on] - ripple.START
    current[on] *= 1 + shift * (1 - np.exp(-after / tau)) + wave * np.sin(2 * np.pi * ripple.FREQUENCY * after)
    return time, current


def test_ripple_shift_known_answer_and_sign():
    for shift in (-0.0055, 0.003):
        time, current = ripple_record(shift=shift, tau=0.3e-6)
        found, drift = supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)
        assert found == pytest.approx(shift, rel=1e-4)
        assert abs(drift) < 1e-7


def test_ripple_shift_whole_periods_remove_a_large_ripple():
    time, current = ripple_record(shift=0.0, wave=0.2)
    found, _ = supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)
    assert abs(found) < 1e-6


def test_ripple_shift_ends_on_a_whole_period():
    # a record that stops 0.3 periods past its last whole period still reads the true mean
    time, current = ripple_record(shift=0.0, wave=0.2, stop=ripple.STOP + 0.3 * ripple.PERIOD)
    found, _ = supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)
    assert abs(found) < 1e-6


def test_ripple_shift_unsettled_mean_fails():
    time, current = ripple_record(tau=3e-6)
    with pytest.raises(MeasureError, match="still moves"):
        supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)


def test_ripple_shift_settles_at_the_bench_timeline():
    # a tail of 0.85 us, as the filter gives at tt, settles well inside the bench's run
    time, current = ripple_record(tau=0.85e-6)
    found, drift = supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)
    assert abs(drift) < ripple.SETTLED / 5
    assert found == pytest.approx(-0.0055, rel=0.01)


@pytest.mark.parametrize("start, period, window, stop", [
    (ripple.START, ripple.PERIOD, 9.5 * ripple.PERIOD, ripple.STOP),
    (ripple.START, 0.0, ripple.WINDOW, ripple.STOP),
    (ripple.START / 2, ripple.PERIOD, ripple.WINDOW, ripple.STOP),
    (ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.START + 1.5 * ripple.WINDOW),
])
def test_ripple_shift_bad_timelines_fail(start, period, window, stop):
    time, current = ripple_record(stop=stop)
    with pytest.raises(MeasureError):
        supply.ripple_shift(time, current, start, period, window, ripple.SETTLED)


def test_ripple_shift_garbled_record_fails():
    time, current = ripple_record()
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError):
        supply.ripple_shift(time, current, ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)
    with pytest.raises(MeasureError):
        supply.ripple_shift(time[::-1], current[::-1], ripple.START, ripple.PERIOD, ripple.WINDOW, ripple.SETTLED)


def ripple_columns(shifts=(-0.0055,) * 4, gate=0.0, currents=(CURRENT,) * 4):
    columns = None
    for output, (shift, level) in enumerate(zip(shifts, currents)):
        time, current = ripple_record(shift=shift, tau=0.3e-6, uneven=False)
        if columns is None:
            columns = [time]
        columns.append(-current * level / CURRENT)
    columns.append(np.full(columns[0].size, gate))
    return np.column_stack(columns)


def test_ripple_shifts_and_worst_in_both_orders():
    for shifts in ((-0.002, -0.0055, 0.001, 0.004), (0.004, 0.001, -0.0055, -0.002)):
        found = ripple.shifts(ripple_columns(shifts))
        assert [found[output][0] for output in range(4)] == pytest.approx(shifts, rel=1e-4)
        output, worst = ripple.worst_shift(found)
        assert output == shifts.index(-0.0055) and worst == pytest.approx(0.0055, rel=1e-4)


def test_ripple_open_bypass_or_dead_output_fails():
    with pytest.raises(MeasureError, match="bypass"):
        ripple.shifts(ripple_columns(gate=0.6))
    with pytest.raises(MeasureError, match="out2"):
        ripple.shifts(ripple_columns(currents=(CURRENT, CURRENT, 1e-9, CURRENT)))
    with pytest.raises(MeasureError):
        ripple.shifts(ripple_columns()[:, :-1])


def test_ripple_prints_the_worst_output(monkeypatch, tmp_path, capsys):
    def write(lines, name, folder):
        np.savetxt(folder / f"{name}.txt", ripple_columns((-0.002, -0.0055, 0.001, 0.004)))
        return ""

    start_bench(monkeypatch, tmp_path, write)
    assert ripple.main() == 0
    printed = capsys.readouterr().out
    assert "ripple_shift_pct = 0.5500" in printed
    assert "ripple_out1_pct = -0.5500" in printed
    assert "ripple_shift_output = 1" in printed


# benches

def start_bench(monkeypatch, folder, write):
    """Run a bench's main without signoff or ngspice: a fixed trim code, and `write` for runner.run."""
    monkeypatch.setattr(runner, "Corner", lambda: Corner(folder))
    monkeypatch.setattr(line.trim, "search", lambda corner: (8, [100e-6] * 16))
    monkeypatch.setattr(runner, "run", write)


@pytest.mark.parametrize("bench", [line, psrr, ripple])
def test_benches_fail_when_ngspice_fails(monkeypatch, tmp_path, bench):
    def broken(lines, name, folder):
        raise runner.SimulationError("ngspice failed")

    start_bench(monkeypatch, tmp_path, broken)
    assert bench.main() == 1


@pytest.mark.parametrize("bench", [line, psrr, ripple])
def test_benches_fail_without_a_record(monkeypatch, tmp_path, bench):
    start_bench(monkeypatch, tmp_path, lambda lines, name, folder: psrr_log(0, 12))
    assert bench.main() == 1


@pytest.mark.parametrize("bench", [line, psrr, ripple])
def test_benches_fail_on_a_transient_operating_point(monkeypatch, tmp_path, bench):
    def fallback(lines, name, folder):
        return "Transient op started\n" + psrr_log(0, 12)

    start_bench(monkeypatch, tmp_path, fallback)
    assert bench.main() == 1


# decks

def supply_decks():
    corner = Corner()
    return {"line": line.deck(corner, 1, 31, 8, "x"), "psrr": psrr.deck(corner, 0, 12, 8, "x"),
            "ripple": ripple.deck(corner, 8, "x")}


def test_decks_feed_the_supply_through_the_grid():
    for name, lines in supply_decks().items():
        assert "rgrid supply grid 1" in lines and "lgrid grid vdd 1e-09" in lines, name
        source = next(line for line in lines if line.startswith("vsupply "))
        assert source.split()[1:3] == ["supply", "0"], name
        # no other element reaches the source's node
        assert sum(" supply " in f" {line} " for line in lines if not line.startswith("*")) == 2, name


def test_deck_inputs_follow_the_ip_supply():
    lines = line.deck(Corner(), 1, 12, 8, "x")
    tied = {line.split()[2]: line.split()[1] for line in lines
            if line.startswith("r") and line.split()[1] in ("vdd", "0") and line.split()[2] in runner.pins()}
    assert len(tied) == len(runner.pins())
    # code 12 is bits 2 and 3; trim 8 is bit 3
    high = sorted(pin for pin, node in tied.items() if node == "vdd")
    assert high == sorted(["hi", "trim_3"] + [f"code{output}_{bit}" for output in range(4) for bit in (2, 3)])


def test_decks_hold_or_load_the_outputs():
    decks = supply_decks()
    for name in ("line", "ripple"):
        assert "vcml_data cml_data cml_cm dc -0.075" in decks[name], name
        assert sum(line.startswith("xload") for line in decks[name]) == 4, name
        assert all(f"rcml_inp{output} cml_data cml_inp{output} 1000" in decks[name] for output in range(4)), name
    assert not any(line.startswith("xload") for line in decks["psrr"])
    assert all(f"vout{output} out{output}_src 0 dc 0.6" in decks["psrr"] for output in range(4))


def test_deck_analyses():
    decks = supply_decks()
    assert "dc vsupply 1.08 1.32 0.02" in decks["line"]
    for lines in decks.values():
        assert ".options rshunt=1e10" in lines
    assert not any("klu" in line.lower() for lines in decks.values() for line in lines if line.startswith(".option"))
    assert next(line for line in decks["psrr"] if line.startswith("vsupply")).endswith("ac 1")
    assert "ac dec 10 1000 1e+09" in decks["psrr"]
    assert next(line for line in decks["ripple"] if line.startswith("vsupply")).endswith("sin(1.2 0.05 1e+07 1e-06)")
    tran = next(line for line in decks["ripple"] if line.startswith("tran ")).split()
    # from the operating point (no uic), with a step of 1 ns at most
    assert float(tran[4]) <= 1e-9 and "uic" not in tran
    assert float(tran[2]) == pytest.approx(ripple.STOP)


def test_supply_decks_put_the_dut_first():
    for name, lines in supply_decks().items():
        runner.check_dut_first(lines)
        first = next(line for line in lines if line[0].lower() in "xmnqdj")
        assert first == runner.dut_line(), name


def test_held_loads_hold_one_state():
    lines = supply.held_loads()
    assert lines.count("vcml_data cml_data cml_cm dc -0.075") == 1
    assert not any("pulse" in line for line in lines)
