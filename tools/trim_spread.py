#!/usr/bin/env python3
"""Trim codes and replica gm of a mismatch run of the gm bench, summed up by corner."""

import argparse
import re
import statistics
import sys
from collections import Counter, defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import trim  # noqa: E402

FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[-\d.]+)_sample_(?P<sample>\d+)$")
SEARCH = re.compile(r"(?m)^search code (\d+): G (\S+) uS\s*$")
FIGURE = re.compile(r"(?m)^(trim_code|gm_us) = (\S+)\s*$")


class SpreadError(ValueError):
    pass


def read_sample(text):
    """(conductances in S by code, trim code, gm in S) from one gm bench log."""
    found = {int(code): float(value) * 1e-6 for code, value in SEARCH.findall(text)}
    if sorted(found) != list(range(trim.CODES)):
        raise SpreadError(f"the log does not hold all {trim.CODES} search codes")
    figures = dict(FIGURE.findall(text))
    if set(figures) != {"trim_code", "gm_us"}:
        raise SpreadError("the log lacks trim_code or gm_us")
    return [found[code] for code in range(trim.CODES)], int(figures["trim_code"]), float(figures["gm_us"]) * 1e-6


def short_of_range(conductances, goal):
    """True when the goal lies more than half a step beyond either end of the codes' span."""
    low_step = conductances[1] - conductances[0]
    high_step = conductances[-1] - conductances[-2]
    return goal < conductances[0] - low_step / 2 or goal > conductances[-1] + high_step / 2


def summary(samples, goal=None):
    """Per corner: codes, dies at an end, dies short of the range, spread of G at the middle code, gm by temperature.

    `samples` maps (corner, temp, sample) to (conductances, code, gm)."""
    goal = trim.target() if goal is None else goal
    by_corner = defaultdict(dict)
    for (corner, temp, sample), values in samples.items():
        by_corner[corner][(temp, sample)] = values
    result = {}
    for corner, runs in sorted(by_corner.items()):
        dies = {}
        for (temp, sample), (conductances, code, gm) in sorted(runs.items()):
            if sample in dies and dies[sample][1] != code:
                raise SpreadError(f"{corner} sample {sample} trims to two codes")
            dies[sample] = (conductances, code)
        codes = Counter(code for _, code in dies.values())
        middle = [conductances[trim.CODES // 2] for conductances, _ in dies.values()]
        gm = defaultdict(list)
        for (temp, _), (_, _, value) in runs.items():
            gm[temp].append(value)
        result[corner] = {
            "dies": len(dies),
            "codes": dict(sorted(codes.items())),
            "at_end": sum(code in (0, trim.CODES - 1) for _, code in dies.values()),
            "short": sum(short_of_range(conductances, goal) for conductances, _ in dies.values()),
            "middle_sigma_pct": 100 * statistics.pstdev(middle) / statistics.fmean(middle) if len(middle) > 1 else 0.0,
            "gm_us": {temp: (min(values) * 1e6, max(values) * 1e6) for temp, values in sorted(gm.items())},
        }
    return result


def read_run(folder):
    """Every sample of the gm bench below a run folder."""
    samples = {}
    for log in sorted(Path(folder).glob("spec/gm/*/command.log")):
        match = FOLDER.match(log.parent.name)
        if not match:
            continue
        key = (match["corner"], float(match["temp"]), int(match["sample"]))
        try:
            samples[key] = read_sample(log.read_text())
        except SpreadError as error:
            raise SpreadError(f"{log}: {error}") from None
    if not samples:
        raise SpreadError(f"{folder} holds no sample of the gm bench")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the --out folder of the mismatch run")
    args = parser.parse_args()
    try:
        result = summary(read_run(args.run))
    except (SpreadError, OSError) as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        return 1
    for corner, figures in result.items():
        codes = ", ".join(f"{code}: {count}" for code, count in figures["codes"].items())
        print(f"{corner}: {figures['dies']} dies, codes {{{codes}}}, {figures['at_end']} at an end of the range, "
              f"{figures['short']} beyond it, G at code {trim.CODES // 2} spreads {figures['middle_sigma_pct']:.2f}% (sigma)")
        for temp, (low, high) in figures["gm_us"].items():
            print(f"  gm at {temp:g} C: {low:.2f} to {high:.2f} uS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
