#!/usr/bin/env python3
"""Writes a seeded stand-in of the serializer's supply noise as a PWL file, with a subcircuit that plays it in ngspice."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
SEED = 20260
FILTER_ORDER = 4
# samples drawn and dropped ahead of the record, so the filter's start-up is not in it
WARM_UP = 2000
# The record fades in and out over this time, so it starts and ends at 0 V. The quiet part ahead
# then sees no step, and a mean of the current into an output taken past the end holds no charge
# left on the output node's capacitance.
FADE = 1e-9


class NoiseError(ValueError):
    pass


def square(time, peak, frequency, edge):
    """A square of +-peak with linear edges of `edge` (0 to 100%), rising through 0 at t = 0."""
    period = 1 / frequency
    triangle = period / 4 - np.abs(np.mod(time + period / 4, period) - period / 2)
    return np.clip(triangle * 2 * peak / edge, -peak, peak)


def band_limited(rng, count, step, rms, bandwidth):
    """Gaussian noise through a Butterworth low-pass at `bandwidth`, scaled to exactly `rms` with no mean."""
    white = rng.standard_normal(count + WARM_UP)
    sections = signal.butter(FILTER_ORDER, bandwidth, fs=1 / step, output="sos")
    filtered = signal.sosfilt(sections, white)[WARM_UP:]
    filtered -= filtered.mean()
    return filtered * rms / np.sqrt(np.mean(filtered ** 2))


def check(step, length, rms, bandwidth, peak, frequency, edge):
    if not all(np.isfinite(value) for value in (step, length, rms, bandwidth, peak, frequency, edge)):
        raise NoiseError("every argument must be a finite number")
    if step <= 0 or length <= 0:
        raise NoiseError("the step and the length must be positive")
    if length < 100 * step:
        raise NoiseError("the record must hold at least 100 steps")
    if rms < 0 or peak < 0:
        raise NoiseError("the rms and the square's peak must not be negative")
    if not 0 < bandwidth < 0.25 / step:
        raise NoiseError(f"the bandwidth must lie between 0 and a quarter of the sample rate ({0.25 / step:g} Hz)")
    if frequency <= 0 or length * frequency < 1:
        raise NoiseError("the square must fit at least one whole period in the record")
    if not step <= edge < 0.5 / frequency:
        raise NoiseError("the square's edge must be at least one step and shorter than half its period")


def waveform(seed, step, length, rms, bandwidth, peak, frequency, edge):
    """Time, the whole stand-in, the random part and the square, in seconds and volts."""
    check(step, length, rms, bandwidth, peak, frequency, edge)
    rng = np.random.default_rng(seed)
    count = int(round(length / step)) + 1
    time = np.arange(count) * step
    noise = band_limited(rng, count, step, rms, bandwidth)
    clock = square(time, peak, frequency, edge)
    fade = np.clip(np.minimum(time, time[-1] - time) / FADE, 0, 1)
    fade = 0.5 - 0.5 * np.cos(np.pi * fade)
    return time, fade * (noise + clock), noise, clock


def pwl(time, value, seed, note):
    """Two columns, time and volts, as ngspice's filesource reads them.

    A first point far before 0 holds the source at 0 V while the deck's time offset
    still lies ahead, because before its first point filesource gives no defined value."""
    lines = [f"# serializer supply noise, seed {seed}: {note}", "-1 0"]
    lines += [f"{t:.10g} {v:.7g}" for t, v in zip(time, value + 0.0)]
    return "\n".join(lines) + "\n"


def wrapper(path, seed, note):
    """A subcircuit `serializer_noise plus minus` that plays the PWL file from `delay` on."""
    return "\n".join([f"* serializer supply noise, seed {seed}: {note}",
                      ".subckt serializer_noise plus minus delay=0",
                      "anoise %vd([plus minus]) record",
                      f".model record filesource (file=\"{path.resolve()}\" timeoffset={{delay}}",
                      "+ amploffset=[0] amplscale=[1] timerelative=false amplstep=false)",
                      ".ends serializer_noise", ""])


def positive_int(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError("the seed must not be negative")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=positive_int, default=SEED)
    parser.add_argument("--step", type=float, default=10e-12, help="sample step, s")
    parser.add_argument("--length", type=float, default=200e-9, help="record length, s")
    parser.add_argument("--noise-rms", type=float, default=0.030, help="random part, V rms")
    parser.add_argument("--bandwidth", type=float, default=5e9, help="random part's low-pass corner, Hz")
    parser.add_argument("--square-peak", type=float, default=0.050, help="square's peak, V")
    parser.add_argument("--square-frequency", type=float, default=1e9, help="Hz")
    parser.add_argument("--edge", type=float, default=30e-12, help="square's edge, s")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "serializer_noise.pwl",
                        help="PWL file; its subcircuit is written beside it as .spice")
    args = parser.parse_args(argv)

    try:
        time, value, noise, clock = waveform(args.seed, args.step, args.length, args.noise_rms, args.bandwidth,
                                             args.square_peak, args.square_frequency, args.edge)
    except NoiseError as error:
        parser.error(str(error))

    rms = np.sqrt(np.mean(value ** 2))
    note = (f"{args.noise_rms * 1e3:g} mV rms to {args.bandwidth / 1e9:g} GHz, "
            f"{args.square_peak * 1e3:g} mV square at {args.square_frequency / 1e9:g} GHz "
            f"with {args.edge * 1e12:g} ps edges, {args.length * 1e9:g} ns in {args.step * 1e12:g} ps steps")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(pwl(time, value, args.seed, note))
    args.out.with_suffix(".spice").write_text(wrapper(args.out, args.seed, note))
    print(f"{args.out}: {note}")
    print(f"rms {rms * 1e3:.2f} mV, peak-to-peak {np.ptp(value) * 1e3:.1f} mV "
          f"(random part {np.sqrt(np.mean(noise ** 2)) * 1e3:.2f} mV rms, square {np.sqrt(np.mean(clock ** 2)) * 1e3:.2f} mV rms)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
