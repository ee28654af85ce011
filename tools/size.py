#!/usr/bin/env python3
"""Transistor sizes of every block, checked against the gm/ID tables or given with their reason."""

import argparse
import re
import sys
from pathlib import Path

import gmid

CIRCUIT_DIR = gmid.ROOT / "circuit"

# One row per group of devices that share a size. `devices` is a regular expression on
# the instance names of the block. A row sizes from the tables with the drain current (A),
# the gate length (um) and one of gm_id (1/V), vdsat (V) or vgs (V); vsb picks the table
# (0 or 0.1 V). A row whose size follows from something else gives its reason instead.
# A label replaces a long expression in the printout.
# Currents are at tt, 1.2 V, 27 C, trim code 8, low range unless noted.
CRITERIA = {
    "core": [
        {"devices": r"xm[34]", "type": "pmos", "current": 10e-6, "length": 2.0, "vgs": 0.587,
         "criterion": "pg device, VSG 0.587 V at 10 uA, L 2 um for VA near 23 V"},
        {"devices": r"xm1", "type": "nmos", "current": 10e-6, "length": 2.0, "gm_id": 10.0,
         "criterion": "gm 100 uS at 10 uA, L 2 um for area against the M1 to M2 mismatch"},
        {"devices": r"xm2[a-d]", "reason": "exactly M1, four separate units for K = 4"},
        {"devices": r"xm_sw[0-3]", "reason": "Ron under a tenth of its segment at ss, 1.08 V, 0 C"},
    ],
    "ota": [
        {"devices": r"xm_tail_source", "reason": "gate at vss, long, so the tail stays near 2 uA when pg is pulled low"},
        {"devices": r"xm_boost_tail", "reason": "exactly the tail, on the tail diode"},
        {"devices": r"xm_boost_switch", "reason": "in the tail, off with the bypass gate at vss, a few mV of drop when on"},
        {"devices": r"xm_boost_in[pn]", "reason": "exactly the main pair"},
        {"devices": r"xm_boost_load(_diode)?", "reason": "near M3's current density, so the diode sits near pg"},
        {"devices": r"xm_tail(_diode)?", "type": "nmos", "current": 1.9e-6, "length": 1.0, "gm_id": 24.6,
         "criterion": "gm/ID near 25, so the tail saturates near 0.12 V"},
        {"devices": r"xm_in[pn]", "type": "nmos", "current": 1.1e-6, "length": 1.0, "gm_id": 28.8,
         "vsb": 0.1, "criterion": "32 uS at 1.1 uA, weak inversion, source 0.22 V above the bulk"},
        {"devices": r"xm_load(_diode)?",
         "reason": "area for offset, 103 kOhm of rppd in each source cuts gm to 6 uS for noise and matches the drains' VSD"},
    ],
    "startup": [
        {"devices": r"xm_pullup",
         "reason": "about 0.6 uA with the gate at vss and 1.2 V across it, outside the 0.6 V tables, so set in the start-up bench"},
        {"devices": r"xm_sense", "reason": "trips at nb near 0.3 V"},
        {"devices": r"xm_inv_[pn]", "reason": "small inverter for the injector gate"},
        {"devices": r"xm_kick", "reason": "limits the pg pull-down to about 5 uA, minimum W"},
        {"devices": r"xm_inject", "reason": "30 uA into nmir while active"},
    ],
    "replica": [
        {"devices": r"xm2", "reason": "exactly M3"},
        {"devices": r"xm1", "reason": "exactly M1"},
    ],
    "ref_filter": [
        {"devices": r"xinv[np]", "label": "inverter", "reason": "minimum logic, drives only the kick gates"},
        {"devices": r"xm_kick_(top|bottom)", "reason": "about 50 uA at tt with the gate at vdd, to pull the 10 pF of pgf down within the start-up"},
        {"devices": r"xm_hold", "reason": "minimum switch, holds the kick stack at pg after release so the off kick cannot leak"},
        {"devices": r"xm_gate_(set|enable)", "label": "gate switches", "reason": "minimum switches that set and release the bypass gate"},
        {"devices": r"xm_bias_(copy|diode)|xm_gate_reset", "label": "gate let-down",
         "reason": "a 20 to 50 nA copy of the core current that lets the bypass gate down over microseconds"},
        {"devices": r"xm_bypass", "reason": "about 7 kOhm with 0.45 V of gate drive above pg at ss, 0 C"},
    ],
    "reference": [
        {"devices": r"xcopy", "reason": "exactly M3, carries the core current"},
        {"devices": r"xlevel", "reason": "exactly M3, holds the copy's drain one VSG above vss"},
        {"devices": r"xcas[0-7]", "reason": "twice the output cascode, takes back VGS at 0.02 to 0.06 V of VDS"},
        {"devices": r"xinv[np]|xpass[np]|xpull", "label": "inverter, switches", "reason": "minimum logic and switches, no DC current"},
        {"devices": r"xlate_[np]|xnand_[np][12]", "label": "kick pulse logic", "reason": "minimum logic, no DC current"},
        {"devices": r"xkick", "reason": "tried at 1 / 1 um and 1 / 1.5 um on the rangesw bench, 1.5 um left -6 to +9 % of the step"},
    ],
    "cas_bias": [
        {"devices": r"xsense", "reason": "1.6 units of width at the unit's L, for about 2.3 uA low and 8.2 uA high"},
        {"devices": r"xp(copy|diode)", "reason": "1:1 mirror, L 2 um for VA near 20 V"},
        {"devices": r"xdiode", "reason": "tuned with its rppd degeneration on the main and comply benches"},
    ],
    "mirror_array": [
        {"devices": r"xref[0-7]|xout[0-3]_[0-5]_\d+", "label": "xref*, xout*",
         "reason": "40 um2 of gate for a 1.5 % current sigma at 1.25 uA, W/L 1.6 lifts nmir, small gate area for range settling"},
    ],
    "sink": [
        {"devices": r"xcas[0-5]_\d+", "label": "xcas*",
         "reason": "minimum L for off leakage, W/L 23 for VDSAT 0.155 V at 7 uA at ff_hot"},
        {"devices": r"xinv[np]\d|xpass[np]\d|xpull\d", "label": "inverters, switches", "reason": "minimum logic and switches, no DC current"},
        {"devices": r"xbalance\d_\d+", "label": "xbalance*_*",
         "reason": "the unit's L, half its area per unit, channel charge that follows the units', sized on the xtalk bench"},
        {"devices": r"xbalance_(low|high)\d", "label": "balance switches",
         "reason": "minimum L for the highest VT, so their leakage stays out of the base drain"},
    ],
}


def transistors(text):
    """(name, model, W um, L um) of every sg13_lv transistor in a netlist."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")]
        if not models:
            continue
        values = dict(re.findall(r"(?i)\b(w|l)=([0-9.]+)u", line))
        values = {key.lower(): float(value) for key, value in values.items()}
        found.append((words[0].lower(), models[0].lower(), values.get("w"), values.get("l")))
    return found


def netlist(block, folder=CIRCUIT_DIR):
    return transistors((Path(folder) / f"{block}.spice").read_text())


def members(row, devices):
    pattern = re.compile(rf"(?:{row['devices']})$")
    return [device for device in devices if pattern.match(device[0])]


def size(table, entry):
    """Width (um), gm/ID, VGS, VDSAT and Early voltage of one device from the tables."""
    length, current, vsb = entry["length"], entry["current"], entry.get("vsb", 0.0)
    if "gm_id" in entry:
        gm_id = entry["gm_id"]
    elif "vdsat" in entry:
        gm_id = gmid.lookup_by(table, length, "vdsat", entry["vdsat"], "gm_id", vsb)
    elif "vgs" in entry:
        gm_id = gmid.lookup_by(table, length, "vgs", entry["vgs"], "gm_id", vsb)
    else:
        density = current / (entry["width"] * 1e-6)
        gm_id = gmid.lookup_by(table, length, "id_w", density, "gm_id", vsb)
    density = gmid.lookup(table, length, gm_id, "id_w", vsb)
    return {"width": entry.get("width", current / density * 1e6), "gm_id": gm_id,
            "vgs": gmid.lookup(table, length, gm_id, "vgs", vsb),
            "vdsat": gmid.lookup(table, length, gm_id, "vdsat", vsb),
            "early": 1 / gmid.lookup(table, length, gm_id, "gds_id", vsb)}


def report(tables, blocks=None, folder=CIRCUIT_DIR):
    """Lines of the size report, one per row of CRITERIA."""
    lines = [f"{'block':13} {'devices':20} {'n':>3} {'W/L used um':>22} {'W table':>8} {'diff %':>7}  criterion or reason"]
    for block, rows in CRITERIA.items():
        if blocks and block not in blocks:
            continue
        devices = netlist(block, folder)
        for row in rows:
            group = members(row, devices)
            sizes = sorted({(device[2], device[3]) for device in group})
            used = ", ".join(f"{w:g}/{l:g}" for w, l in sizes) if sizes else "none"
            start = f"{block:13} {row.get('label', row['devices']):20} {len(group):3} {used:>22}"
            if "reason" in row:
                lines.append(f"{start} {'':>8} {'':>7}  {row['reason']}")
                continue
            try:
                result = size(tables[row["type"]], row)
            except gmid.TableError as error:
                lines.append(f"{start} {'-':>8} {'':>7}  {row['criterion']} ({error})")
                continue
            difference = f"{100 * (sizes[0][0] / result['width'] - 1):+7.1f}" if len(sizes) == 1 else f"{'':>7}"
            lines.append(f"{start} {result['width']:8.3f} {difference}  {row['criterion']} "
                         f"(gm/ID {result['gm_id']:.1f}, VGS {result['vgs']:.3f} V, VDSAT {result['vdsat']:.3f} V, "
                         f"VA {result['early']:.1f} V)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(gmid.TABLE_DIR))
    parser.add_argument("blocks", nargs="*", help="blocks to print (default: all)")
    args = parser.parse_args(argv)
    tables = {kind: gmid.load(gmid.table_path(f"sg13_lv_{kind}", args.tables)) for kind in ("nmos", "pmos")}
    print("\n".join(report(tables, args.blocks)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
