import numpy as np
import pytest

import serializer_noise


def record(tmp_path, *arguments, name="noise.pwl"):
    out = tmp_path / name
    assert serializer_noise.main(["--out", str(out), *arguments]) == 0
    table = np.loadtxt(out, comments="#")
    assert table[0].tolist() == [-1, 0]
    return out, table[1:, 0], table[1:, 1]


# levels

def test_random_part_has_the_asked_rms_and_no_mean(tmp_path):
    _, time, value = record(tmp_path, "--square-peak", "0")
    assert time[1] - time[0] == pytest.approx(10e-12)
    assert time[-1] == pytest.approx(200e-9)
    assert np.sqrt(np.mean(value ** 2)) == pytest.approx(0.030, rel=0.02)
    assert abs(value.mean()) < 1e-3


def test_random_part_is_band_limited(tmp_path):
    _, time, value = record(tmp_path, "--square-peak", "0")
    power = np.abs(np.fft.rfft(value)) ** 2
    frequency = np.fft.rfftfreq(value.size, time[1] - time[0])
    # a fourth-order low-pass at 5 GHz leaves well under 1% above 10 GHz, one at 10 GHz about a quarter
    assert power[frequency > 10e9].sum() / power.sum() < 0.01
    assert power[frequency < 2.5e9].sum() / power.sum() > 0.4


def test_square_level_and_polarity(tmp_path):
    _, time, value = record(tmp_path, "--noise-rms", "0")
    assert value.max() == pytest.approx(0.050, rel=1e-6)
    assert value.min() == pytest.approx(-0.050, rel=1e-6)
    late = (time > 10e-9) & (time < 190e-9)
    assert np.sqrt(np.mean(value[late] ** 2)) == pytest.approx(0.050 * np.sqrt(1 - 4 * 30e-12 / 3e-9), rel=0.01)
    # high in the first half of each period, low in the second
    assert value[np.argmin(np.abs(time - 100.25e-9))] == pytest.approx(0.050)
    assert value[np.argmin(np.abs(time - 100.75e-9))] == pytest.approx(-0.050)


def test_square_edges_known_answer():
    time = np.array([0, 7.5e-12, 15e-12, 250e-12, 500e-12, 507.5e-12, 750e-12])
    value = serializer_noise.square(time, 0.05, 1e9, 30e-12)
    assert value == pytest.approx([0, 0.025, 0.05, 0.05, 0, -0.025, -0.05], abs=1e-12)


def test_whole_record_starts_and_ends_at_zero(tmp_path):
    _, time, value = record(tmp_path)
    assert value[0] == 0
    assert value[-1] == 0
    assert np.abs(value[time > 199.5e-9]).max() < 0.05
    assert np.sqrt(np.mean(value ** 2)) == pytest.approx(np.hypot(0.030, 0.049), rel=0.03)


def test_wrapper_points_at_the_record(tmp_path):
    out, _, _ = record(tmp_path)
    text = out.with_suffix(".spice").read_text()
    assert ".subckt serializer_noise plus minus delay=0" in text
    assert f'file="{out.resolve()}"' in text
    assert "timeoffset={delay}" in text


# seeds

def test_same_seed_same_file(tmp_path):
    first, _, _ = record(tmp_path, "--seed", "7", name="a.pwl")
    second, _, _ = record(tmp_path, "--seed", "7", name="b.pwl")
    assert first.read_bytes().split(b"\n", 1)[1] == second.read_bytes().split(b"\n", 1)[1]


def test_other_seed_other_file(tmp_path):
    _, _, first = record(tmp_path, "--seed", "7", name="a.pwl")
    _, _, second = record(tmp_path, "--seed", "8", name="b.pwl")
    assert not np.allclose(first, second)
    assert np.sqrt(np.mean(second ** 2)) == pytest.approx(np.sqrt(np.mean(first ** 2)), rel=0.03)


# bad arguments

@pytest.mark.parametrize("arguments", [["--step", "0"], ["--step", "-1e-12"], ["--length", "1e-10"],
                                       ["--noise-rms", "-0.01"], ["--square-peak", "-0.05"],
                                       ["--bandwidth", "30e9"], ["--bandwidth", "0"],
                                       ["--square-frequency", "0"], ["--edge", "600e-12"], ["--edge", "1e-12"],
                                       ["--step", "nan"], ["--seed", "-3"], ["--seed", "one"],
                                       ["--length", "abc"]])
def test_bad_arguments_fail(tmp_path, arguments):
    out = tmp_path / "noise.pwl"
    with pytest.raises(SystemExit) as stop:
        serializer_noise.main(["--out", str(out), *arguments])
    assert stop.value.code != 0
    assert not out.exists()


# block deck

def test_deck_places_the_dut_first_and_runs_on_one_thread():
    import runner
    from conftest import ROOT
    lines = (ROOT / "bench" / "blocks" / "serializer_noise.sp").read_text().splitlines()
    runner.check_dut_first(lines)
    control = lines[lines.index(".control"):]
    assert next(line for line in control if not line.startswith(("pre_osdi", ".control"))) == "set num_threads=1"
    assert ".include ../../build/serializer_noise.spice" in lines
