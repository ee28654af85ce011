#!/usr/bin/env python3
"""Run one block bench at a sign-off corner or a crossing, with parameters set from the command line."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "needlebias.limits.toml"
CROSSINGS = ROOT / "crossings" / "needlebias_crossings.toml"
SCHEMATIC_ARRAY = ROOT / "circuit" / "mirror_array.spice"
SECTIONS = {"cornerMOSlv.lib": ("mos_", "process"), "cornerRES.lib": ("res_", "res"),
            "cornerCAP.lib": ("cap_", "cap")}


def corners():
    """The sign-off corners, then the crossings of the specification's ranges."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as limits:
            found |= {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}
    return found


def rewrite(text, deck_folder, corner, settings, extracted=None):
    """The deck at `corner`, with its includes made absolute and each `settings` name replaced on its .param line.

    With `extracted`, the schematic array's include is replaced by that extracted netlist."""
    lines = []
    found = set()
    swapped = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 3:
            library = Path(words[1]).name
            if library in SECTIONS:
                prefix, key = SECTIONS[library]
                suffix = "_mismatch" if words[2].endswith("_mismatch") else ""
                line = f".lib {words[1]} {prefix}{corner.get(key, 'typ' if key != 'process' else 'tt')}{suffix}"
        elif keyword == ".include" and not words[1].startswith(("/", "$")):
            path = (deck_folder / words[1]).resolve()
            if extracted and path == SCHEMATIC_ARRAY:
                path, swapped = extracted, True
            line = f".include {path}"
        elif keyword == ".temp":
            line = f".temp {corner['temp']:g}"
        elif keyword == ".param":
            values = dict(settings, supply=settings.get("supply", f"{corner['vdd']:g}"))
            for name, value in values.items():
                line, count = re.subn(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)", f"{name}={value}", line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = set(settings) - found
    if missing:
        raise SystemExit(f"no .param line sets {', '.join(sorted(missing))}")
    if extracted and not swapped:
        raise SystemExit("the deck does not include circuit/mirror_array.spice, so there is no array to swap")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "blocks")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn array as extracted (build/extracted/mirror_array.spice)")
    options = parser.parse_args()
    extracted = None
    if options.extracted:
        extracted = ROOT / "build" / "extracted" / "mirror_array.spice"
        if not extracted.is_file():
            raise SystemExit(f"{extracted} is missing; make it with "
                             "`make gds` and `signoff extract signoff/mirror_array.toml mirror_array`")

    table = corners()
    if options.corner not in table:
        raise SystemExit(f"unknown corner {options.corner}, choose from {', '.join(table)}")
    settings = dict(item.split("=", 1) for item in options.set)
    deck = options.deck.resolve()
    text = rewrite(deck.read_text(), deck.parent, table[options.corner], settings, extracted)

    suffix = "".join(f"_{name}{value}" for name, value in settings.items()) + ("_extracted" if extracted else "")
    folder = options.out / f"{deck.stem}_{options.corner}{suffix}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(log)
    failed = re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log)
    return 1 if done.returncode or failed else 0


if __name__ == "__main__":
    sys.exit(main())
