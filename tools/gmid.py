#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice, and their lookup."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 6.0, 10.0)
SOURCE_BULK_V = (0.0, 0.1)
DRAIN_SOURCE_V = 0.6
WIDTH_UM = 5.0
VGS_STEP_V = 0.01
VGS_MAX_V = 1.2
COLUMNS = ("l_um", "vsb", "vgs", "id_w", "gm_id", "gds_id", "vdsat")
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


class TableError(ValueError):
    pass


# sweep deck

def deck(device, lengths=LENGTHS_UM, vsbs=SOURCE_BULK_V):
    """One instance per (L, VSB), all on the swept gate-source voltage vgs.

    The PMOS deck is the NMOS one mirrored below ground, so every voltage
    keeps its sign in the table (VGS, VSB and VDSAT are magnitudes)."""
    sign = 1 if device.endswith("nmos") else -1
    lines = [f"* gm/ID sweep of {device}",
             f".lib {MODELS} mos_tt",
             ".temp 27",
             "vsweep vgs 0 0"]
    probes = []
    for i, length in enumerate(lengths):
        for j, vsb in enumerate(vsbs):
            tag = f"{i}_{j}"
            lines += [f"vs{tag} s{tag} 0 {sign * vsb}",
                      f"bg{tag} g{tag} 0 v = {sign}*(v(vgs) + {vsb})",
                      f"vd{tag} d{tag} 0 {sign * (vsb + DRAIN_SOURCE_V)}",
                      f"xm{tag} d{tag} g{tag} s{tag} 0 {device} w={WIDTH_UM}u l={length}u ng=1"]
            probes += [f"@n.xm{tag}.n{device}[{name}]" for name in ("ids", "gm", "gds", "vdss")]
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(probes),
              f"dc vsweep 0 {VGS_MAX_V} {VGS_STEP_V}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {device}.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_wrdata(text, lengths=LENGTHS_UM, vsbs=SOURCE_BULK_V):
    """Rows of the table from the columns that wrdata wrote."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError("the sweep wrote no data")
    header, data = lines[0], lines[1:]
    expected = 1 + 4 * len(lengths) * len(vsbs)
    if len(header) != expected or any(len(row) != expected for row in data):
        raise TableError(f"expected {expected} columns in every line of the sweep")
    rows = []
    for values in data:
        vgs = abs(float(values[0]))
        for i, length in enumerate(lengths):
            for j, vsb in enumerate(vsbs):
                start = 1 + 4 * (i * len(vsbs) + j)
                ids, gm, gds, vdsat = (abs(float(word)) for word in values[start:start + 4])
                if ids <= 0:
                    continue
                rows.append({"l_um": length, "vsb": vsb, "vgs": vgs,
                             "id_w": ids / (WIDTH_UM * 1e-6),
                             "gm_id": gm / ids, "gds_id": gds / ids, "vdsat": vdsat})
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def sweep(device, folder=TABLE_DIR):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists():
        shutil.copy(init, folder / ".spiceinit")
    (folder / f"{device}.sp").write_text(deck(device))
    done = subprocess.run(["ngspice", "-b", f"{device}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    (folder / f"{device}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise RuntimeError(f"ngspice failed on the {device} sweep, see {folder / (device + '.log')}")
    rows = parse_wrdata((folder / f"{device}.txt").read_text())
    write_table(rows, folder / f"{device}.csv")
    return rows


# table and lookup

def load(path):
    """Read a table and check that every row is complete and numeric."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing; run tools/gmid.py")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(key not in reader.fieldnames for key in COLUMNS):
            raise TableError(f"{path} lacks the columns {', '.join(COLUMNS)}")
        rows = list(reader)
    return check(rows, str(path))


def check(rows, name="table"):
    table = []
    for number, row in enumerate(rows):
        try:
            values = {key: float(row[key]) for key in COLUMNS}
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{name}: row {number + 1} is incomplete or not numeric") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise TableError(f"{name}: row {number + 1} holds a value that is not finite")
        if values["id_w"] <= 0 or values["gm_id"] <= 0:
            raise TableError(f"{name}: row {number + 1} has no positive current or gm/ID")
        table.append(values)
    if not table:
        raise TableError(f"{name} is empty")
    return table


def _curve(table, length, vsb, by):
    """The branch of one curve above the peak of gm/ID, sorted by the key `by`.

    Below the gm/ID peak (deep weak inversion) the curve folds back, so a
    gm/ID value there would have two answers. We keep the strong side only."""
    rows = sorted((row for row in table if math.isclose(row["l_um"], length) and math.isclose(row["vsb"], vsb)),
                  key=lambda row: row["vgs"])
    if len(rows) < 2:
        return []
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    rows = rows[peak:]
    values = [row[by] for row in rows]
    rising = all(b > a for a, b in zip(values, values[1:]))
    falling = all(b < a for a, b in zip(values, values[1:]))
    if not (rising or falling):
        raise TableError(f"{by} is not monotonic at L = {length} um, VSB = {vsb} V")
    return rows if rising else rows[::-1]


def _interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise TableError(f"{x:g} lies outside the table ({points[0][0]:g} to {points[-1][0]:g})")


def lookup_by(table, length, by, value, key, vsb=0.0):
    """The value of `key` where `by` equals `value`, at gate length `length` (um).

    Between two tabulated lengths the result is interpolated in log(L)."""
    if key not in COLUMNS or by not in COLUMNS:
        raise TableError(f"unknown column {key if key not in COLUMNS else by}")
    lengths = sorted({row["l_um"] for row in table if math.isclose(row["vsb"], vsb)})
    if not lengths:
        raise TableError(f"the table has no curve at VSB = {vsb} V")

    def at(one):
        rows = _curve(table, one, vsb, by)
        if not rows:
            raise TableError(f"the table has no curve at L = {one} um")
        return _interpolate([(row[by], row[key]) for row in rows], value)

    if any(math.isclose(length, one) for one in lengths):
        return at(next(one for one in lengths if math.isclose(length, one)))
    below = [one for one in lengths if one < length]
    above = [one for one in lengths if one > length]
    if not below or not above:
        raise TableError(f"L = {length} um lies outside the table ({lengths[0]} to {lengths[-1]} um)")
    low, high = below[-1], above[0]
    share = math.log(length / low) / math.log(high / low)
    return at(low) + share * (at(high) - at(low))


def lookup(table, length, gm_id, key, vsb=0.0):
    """The value of `key` at a given gm/ID (1/V) and gate length (um)."""
    return lookup_by(table, length, "gm_id", gm_id, key, vsb)


def table_path(device, folder=TABLE_DIR):
    return Path(folder) / f"{device}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(TABLE_DIR), help="folder of the tables")
    args = parser.parse_args(argv)
    for device in DEVICES:
        rows = sweep(device, args.out)
        print(f"{device}: {len(rows)} rows in {table_path(device, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
