import pytest

import trim
import trim_spread
from trim_spread import SpreadError


def log(conductances_us, code, gm_us):
    lines = [f"search code {number}: G {value:.2f} uS" for number, value in enumerate(conductances_us)]
    return "\n".join(lines + [f"trim_code = {code}", f"gm_us = {gm_us}"]) + "\n"


def ramp(start_us, step_pct=2.0):
    return [start_us * (1 + step_pct / 100) ** code for code in range(trim.CODES)]


def test_read_sample_known_answer():
    conductances, code, gm = trim_spread.read_sample(log(ramp(80), 7, 99.5))
    assert conductances[0] == pytest.approx(80e-6)
    assert conductances[15] == pytest.approx(80e-6 * 1.02 ** 15, rel=1e-4)
    assert (code, gm) == (7, pytest.approx(99.5e-6))


def test_read_sample_garbled_fails():
    text = log(ramp(80), 7, 99.5)
    with pytest.raises(SpreadError):
        trim_spread.read_sample(text.replace("search code 3:", "search code x:"))
    with pytest.raises(SpreadError):
        trim_spread.read_sample(text.replace("gm_us", "gm_ua"))


def test_short_of_range_both_ends():
    conductances = [value * 1e-6 for value in ramp(80)]
    goal = 104e-6
    assert not trim_spread.short_of_range(conductances, goal)
    # the whole span above the goal by more than half a step, then below it
    assert trim_spread.short_of_range([value * 1.4 for value in conductances], goal)
    assert trim_spread.short_of_range([value * 0.7 for value in conductances], goal)


def test_summary_counts_ends_and_spread():
    goal = trim.target()
    samples = {}
    # die 1 mid-range, die 2 at the top code and beyond it, die 3 at code 0 but within half a step
    starts = {1: 80.0, 2: 70.0, 3: goal * 1e6 * 1.005}
    codes = {1: 9, 2: 15, 3: 0}
    for sample, start in starts.items():
        for temp in (0.0, 85.0):
            samples[("ss_cold", temp, sample)] = trim_spread.read_sample(log(ramp(start), codes[sample], 100 + temp / 100))
    result = trim_spread.summary(samples, goal)["ss_cold"]
    assert result["dies"] == 3
    assert result["codes"] == {0: 1, 9: 1, 15: 1}
    assert result["at_end"] == 2
    assert result["short"] == 1
    middles = [start * 1.02 ** 8 for start in starts.values()]
    mean = sum(middles) / 3
    sigma = (sum((value - mean) ** 2 for value in middles) / 3) ** 0.5
    assert result["middle_sigma_pct"] == pytest.approx(100 * sigma / mean, rel=1e-3)
    assert result["gm_us"][0.0] == (pytest.approx(100.0), pytest.approx(100.0))
    assert result["gm_us"][85.0] == (pytest.approx(100.85), pytest.approx(100.85))


def test_summary_rejects_two_codes_for_one_die():
    samples = {("tt", 0.0, 1): trim_spread.read_sample(log(ramp(80), 8, 100)),
               ("tt", 85.0, 1): trim_spread.read_sample(log(ramp(80), 9, 97))}
    with pytest.raises(SpreadError):
        trim_spread.summary(samples)


def test_read_run_empty_folder_fails(tmp_path):
    with pytest.raises(SpreadError):
        trim_spread.read_run(tmp_path)
