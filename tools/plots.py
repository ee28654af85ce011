#!/usr/bin/env python3
"""Datasheet plots: output current against code with the model, gm over temperature, noise, loop and start-up."""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import dnl  # noqa: E402
import runner  # noqa: E402
import startup  # noqa: E402
from measure import figures_from_log, period_mean, read_columns, return_ratio  # noqa: E402

CONFIG = "signoff/needlebias.toml"
OUT = ROOT / "doc" / "plots"
GM_CORNERS = ("tt", "ss_cold", "ff_hot")


def simulate(bench, corner="tt"):
    """Run one bench at one corner through signoff and return its run folder."""
    out = ROOT / "build" / "plots" / f"{bench}_{corner}"
    command = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", corner, "--out", str(out)]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    # a row held at two temperatures runs the bench once for each, in CORNER_temp_T
    folders = sorted(path for path in (out / "spec" / bench).glob(f"{corner}*")
                     if path.name == corner or path.name.startswith(f"{corner}_temp_"))
    if not folders:
        raise SystemExit(f"signoff sim left no folder for {bench} at {corner}")
    return folders[0]


def trim_code(folder):
    """The production trim code that the bench found and printed."""
    found = figures_from_log((folder / "command.log").read_text()).get("trim_code", [])
    if len(found) != 1 or not found[0].is_integer():
        raise SystemExit(f"{folder}: expected one trim_code line")
    return int(found[0])


def caption(bench, corners=("tt",)):
    command = " ".join(["signoff sim", CONFIG, bench, "--corner", "C" if len(corners) > 1 else corners[0]])
    return command + (f", for C in {' '.join(corners)}" if len(corners) > 1 else "")


def finish(figure, bench, name, corners=("tt",)):
    """Name the run under the plot and write it to doc/plots."""
    figure.text(0.01, 0.01, caption(bench, corners), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name, dpi=110)


def plot_codes(folder):
    curves = dnl.curves(read_columns(folder / "model_codes.txt"))
    predicted = read_columns(folder / "model_curve.txt", 2)
    codes = np.arange(dnl.CODES)
    figure, axis = plt.subplots(figsize=(6, 4))
    for range_bit, label in ((0, "low range"), (1, "high range")):
        axis.plot(codes, curves[(0, range_bit)] * 1e6, "o", markersize=3, label=f"out0, {label}, transistors")
        axis.plot(codes, predicted[:, range_bit] * 1e6, "-", linewidth=0.9, label=f"{label}, model")
        axis.plot(codes, (4 + codes) * 1.25 * (4 if range_bit else 1), "k:", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("output current (uA)")
    axis.set_title(f"Output current at tt, trim code {trim_code(folder)} (dotted: nominal)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, "model", "iout_vs_code.png")


def plot_gm(folders):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in folders.items():
        columns = read_columns(folder / "gm_temp.txt", 2)
        axis.plot(columns[:, 0], columns[:, 1] * 1e6, "o-", markersize=3,
                  label=f"{corner}, trim code {trim_code(folder)}")
    for limit in (90, 110):
        axis.axhline(limit, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("replica gm (uS)")
    axis.set_title("Replica gm after the 27 C trim (dotted: 90 and 110 uS)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, "gm", "gm_vs_temp.png", tuple(folders))


def plot_noise(folder):
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, label in (("noise_lo", "low range"), ("noise_hi", "high range")):
        columns = read_columns(folder / f"{name}.txt", 2)
        # the bench reads out0's noise as the voltage across its noiseless 100 Ohm
        axis.loglog(columns[:, 0], columns[:, 1] / 100 * 1e12, label=f"out0 near 40 uA, {label}")
    axis.axhline(10, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise current (pA/rtHz)")
    axis.set_title(f"Output noise at tt, trim code {trim_code(folder)} (dotted: 10 pA/rtHz)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    finish(figure, "noise", "noise_tt.png")


def plot_loop(folder):
    voltage = read_columns(folder / "loop_voltage.txt", 3)
    current = read_columns(folder / "loop_current.txt", 3)
    frequency = voltage[:, 0]
    # i(vtian) flows from the load side to the OTA side, as bench/loop.py takes it
    ratio = return_ratio(voltage[:, 1] + 1j * voltage[:, 2], -(current[:, 1] + 1j * current[:, 2]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(ratio)))
    top.axhline(0, color="k", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    top.set_title(f"Loop return ratio at tt, trim code {trim_code(folder)} (Tian probe at pg)", fontsize=9)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))))
    bottom.axhline(-180, color="k", linewidth=0.6)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    finish(figure, "loop", "loop_tt.png")


def plot_startup(folder):
    figure, axis = plt.subplots(figsize=(6, 4))
    for hi in (0, 1):
        for code in (0, 31):
            columns = read_columns(folder / f"startup_hi{hi}_code{code}.txt", startup.COLUMNS)
            nominal = (4 + code) * 1.25e-6 * (4 if hi else 1)
            # averaged over one data period of the CML load, as the bench measures it
            time, current = period_mean(columns[:, 0], -columns[:, 2], runner.DATA_PERIOD)
            axis.plot(time * 1e6, current / nominal, label=f"hi {hi}, code {code}")
    axis.plot(columns[:, 0] * 1e6, columns[:, 1] / 1.2, "k--", linewidth=0.8, label="vdd / 1.2 V")
    axis.set_ylim(-0.1, 1.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out0 current / nominal")
    axis.set_title(f"Start-up on a 10 us supply ramp at tt, trim code {trim_code(folder)}, CML loads", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, "startup", "startup_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    plot_codes(simulate("model"))
    plot_gm({corner: simulate("gm", corner) for corner in GM_CORNERS})
    plot_noise(simulate("noise"))
    plot_loop(simulate("loop"))
    plot_startup(simulate("startup"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
