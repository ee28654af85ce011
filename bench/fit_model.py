#!/usr/bin/env python3
"""The model of errors and noise, fitted to block simulations at this corner and compared with the transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import dnl
import noise
import runner
import trim
from measure import MeasureError, read_columns

sys.path.insert(0, str(runner.ROOT))
from model import needlebias_model as model  # noqa: E402

NMIR_HOLD = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45]
SENSE_OHM = 100
UNIT_COPIES = 200
CORE_COPIES = 30
MEASURED_CODE = 8
MATCH_CODE = 12
NOISE_CURRENT = 40e-6
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def trim_pins(trim_code):
    """Trim pins tied to vdd or ground through 1 kOhm."""
    return [f"rtrim_{bit} {'vdd' if level else '0'} trim_{bit} {runner.INPUT_OHM:g} noisy=0"
            for bit, level in enumerate(trim.bits(trim_code))]


# reference block: the core loop and the reference copy, nmir held

REFERENCE_BLOCKS = ("xcore", "xota", "xstartup", "xfilter", "xreplica", "xreference", "xcas_bias")
CORE_BLOCKS = ("xcore", "xota", "xstartup", "xreplica")


def top_instances(top_text, names, renamed, suffix=""):
    """The top's instance lines of `names`, in the top's order, with the nets of `renamed` renamed
    and `suffix` after each instance name.

    Taken from the top, so a block deck follows the top's port lists as they change."""
    text = re.sub(r"\n\+", " ", top_text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            if words[0].lower() in found:
                raise MeasureError(f"the top has {words[0]} twice")
            found[words[0].lower()] = " ".join([words[0] + suffix] + [renamed.get(net, net) for net in words[1:-1]] + [words[-1]])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the top has no {', '.join(missing)}")
    return list(found.values())


def reference_deck(corner, trim_code, name):
    """The reference current into nmir, held at each of NMIR_HOLD, and its noise at 0.3 V.

    The slices' sources are left on 1 GOhm, so every bit of the copy's current reaches the hold."""
    lines = runner.head("needlebias reference block", corner)
    lines += [f"vsupply vdd 0 {corner.vdd:g}", *trim_pins(trim_code),
              *top_instances(runner.TOP.read_text(), REFERENCE_BLOCKS, {"vss": "0", "hi": "0"})]
    lines += [f"rfloat{slice_} r{slice_} 0 1g" for slice_ in range(8)]
    lines += ["vnmir hold 0 dc 0.3 ac 1", f"rsense hold nmir {SENSE_OHM} noisy=0", "itest 0 gmtest dc 0",
              ".control", "set num_threads=1",
              "op",
              "noise v(nmir, hold) vnmir dec 10 100k 10meg",
              "setplot noise1",
              "set wr_singlescale",
              f"wrdata {name}_noise.txt onoise_spectrum",
              f"dc vnmir {NMIR_HOLD[0]:g} {NMIR_HOLD[-1]:g} 0.05",
              f"wrdata {name}.txt i(vnmir)",
              ".endc"]
    return lines


def reference_current(columns):
    """Reference current (A) by nmir voltage, from the sweep's columns (nmir, i(vnmir))."""
    if columns.ndim != 2 or columns.shape != (len(NMIR_HOLD), 2):
        raise MeasureError(f"expected {len(NMIR_HOLD)} points of nmir and current")
    if not np.allclose(columns[:, 0], NMIR_HOLD):
        raise MeasureError("the nmir points are not those of the sweep")
    current = columns[:, 1]
    if np.any(current <= 0):
        raise MeasureError("the reference sends no current into nmir")
    return columns[:, 0], current


# mirror block: slices, array and sinks fed by a bench current

def mirror_lines(corner, i_ref, title):
    """Slices, array and sinks with i_ref into nmir and the reference copy switched off; code and range from vcode and vrange."""
    lines = runner.head(title, corner)
    lines += [f"vsupply vdd 0 {corner.vdd:g}",
              ".func bit(c, w) {floor((c + 0.25) / w) - 2 * floor((c + 0.25) / (2 * w))}",
              f"bhi hi 0 v = {corner.vdd:g} * v(range)",
              "xreference vdd 0 vdd hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference",
              "xcas_bias vdd 0 nmir vcas cas_bias",
              "xarray 0 nmir r0 r1 r2 r3 r4 r5 r6 r7 " + " ".join(
                  f"d{output}_{group}" for output in range(runner.OUTPUTS) for group in range(6)) + " mirror_array",
              f"iref vdd nmir dc {i_ref:.6e} ac 1"]
    for bit in range(runner.CODE_BITS):
        lines.append(f"bbit{bit} bit{bit} 0 v = {corner.vdd:g} * bit(v(code), {2 ** bit})")
    for output in range(runner.OUTPUTS):
        drains = " ".join(f"d{output}_{group}" for group in range(6))
        lines += [f"rcode{output}_{bit} bit{bit} code{output}_{bit} {runner.INPUT_OHM:g}" for bit in range(runner.CODE_BITS)]
        lines += [f"xsink{output} vdd 0 vcas nmir out{output} {drains} "
                  + " ".join(f"code{output}_{bit}" for bit in range(runner.CODE_BITS)) + " sink",
                  f"vout{output} out{output}_src 0 dc {runner.OUTPUT_VOLT}",
                  f"rout{output} out{output}_src out{output} {runner.OUTPUT_OHM:g}"]
    return lines


def mirror_deck(corner, i_ref, name):
    """Every output at codes 0 and 31 in both ranges."""
    currents = " ".join(f"i(vout{output})" for output in range(runner.OUTPUTS))
    return mirror_lines(corner, i_ref, "needlebias mirror block") + [
        "vcode code 0 dc 0", "vrange range 0 dc 0",
        ".control", "set num_threads=1",
        "dc vcode 0 31 31 vrange 0 1 1",
        "set wr_singlescale",
        f"wrdata {name}.txt v(range) {currents} v(nmir) v(d0_0)",
        ".endc"]


def mirror_ac_deck(corner, i_ref, hi, name):
    """out0's small-signal current per unit of reference current, code 12, from 1 kHz to 10 MHz."""
    return mirror_lines(corner, i_ref, "needlebias mirror block, small signal") + [
        f"vcode code 0 dc {MATCH_CODE}", f"vrange range 0 dc {hi}",
        ".control", "set num_threads=1",
        "ac dec 10 1k 10meg",
        "let gain = mag(i(vout0))",
        "set wr_singlescale",
        f"wrdata {name}.txt gain",
        ".endc"]


def rolloff(columns, frequency=noise.AT_HZ):
    """The mirror's gain at `frequency` against its gain at the first, low frequency of the run."""
    if columns.ndim != 2 or columns.shape[1] != 2 or columns.shape[0] < 2:
        raise MeasureError("expected columns of frequency and gain")
    hertz, gain = columns[:, 0], columns[:, 1]
    if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0 or not hertz[0] <= frequency <= hertz[-1]:
        raise MeasureError(f"the small-signal run does not rise through {frequency:g} Hz")
    if np.any(gain <= 0):
        raise MeasureError("the mirror has no gain somewhere in the run")
    return 10 ** float(np.interp(math.log10(frequency), np.log10(hertz), np.log10(gain))) / gain[0]


def mirror_points(columns):
    """{(code, range): (mean output current, nmir, unit drain)} of the four sweep points."""
    if columns.ndim != 2 or columns.shape != (4, 4 + runner.OUTPUTS):
        raise MeasureError("expected four points of code, range, four currents, nmir and a unit drain")
    found = {}
    for row in columns:
        code, range_bit = int(round(row[0])), int(round(row[1]))
        if code not in (0, 31) or range_bit not in (0, 1) or (code, range_bit) in found:
            raise MeasureError("the mirror sweep points are not codes 0 and 31 in both ranges")
        currents = -row[2:2 + runner.OUTPUTS]
        if np.any(currents <= 0):
            raise MeasureError("an output of the mirror block sinks no current")
        found[(code, range_bit)] = (float(np.mean(currents)), float(row[-2]), float(row[-1]))
    return found


# trim network: the core's resistor and switches, cut out of the netlist

def trim_network(netlist_text):
    """A subcircuit of the core's trim resistors and switches, with ports source, vss and the trim bits."""
    match = re.search(r"(?ims)^\.subckt\s+core\s+(.*?)$(.*?)^\.ends", netlist_text.replace("\n+", " "))
    if not match:
        raise MeasureError("the netlist has no core subcircuit")
    ports = match[1].lower().split()
    trims = [f"trim_{bit}" for bit in range(trim.BITS)]
    if "vss" not in ports or any(pin not in ports for pin in trims):
        raise MeasureError("the core does not have the ports vss and trim_0 to trim_3")
    body = []
    for line in match[2].splitlines():
        words = line.lower().split()
        if words and (words[0].startswith("xr_") or words[0].startswith("xm_sw")):
            body.append(line.strip())
    resistors = [line for line in body if line.lower().startswith("xr_")]
    switches = [line for line in body if line.lower().startswith("xm_sw")]
    if len(resistors) != trim.BITS + 1 or len(switches) != trim.BITS:
        raise MeasureError(f"expected {trim.BITS + 1} trim resistors and {trim.BITS} switches in the core")
    if not any(line.lower().split()[1] == "source" for line in resistors):
        raise MeasureError("no trim resistor starts at the node source")
    return [f".subckt trim_network source vss {' '.join(trims)}", *body, ".ends trim_network"]


def trim_deck(corner, current, name):
    """Resistance of the trim network at every code, carrying the core's current, at 27 C."""
    sources, _ = trim.search_lines(corner.vdd)
    lines = ["* needlebias trim network", f".include {corner.header}"]
    lines += trim_network(Path(corner.netlist).read_text())
    lines += sources
    lines += [f"rtrim_{bit} trim_{bit}_src trim_{bit} {runner.INPUT_OHM:g}" for bit in range(trim.BITS)]
    lines += ["xnetwork source 0 trim_0 trim_1 trim_2 trim_3 trim_network",
              f"icore 0 source dc {current:.6e}",
              ".control", "set num_threads=1", f"option temp={trim.SEARCH_TEMP:g}",
              f"dc vtrimcode 0 {trim.CODES - 1} 1",
              "set wr_singlescale",
              f"wrdata {name}.txt v(source)",
              ".endc"]
    return lines


def trim_resistances(columns, current):
    if columns.ndim != 2 or columns.shape != (trim.CODES, 2):
        raise MeasureError(f"expected {trim.CODES} points of code and voltage")
    if not np.allclose(columns[:, 0], np.arange(trim.CODES)):
        raise MeasureError("the trim network's points are out of order")
    if np.any(columns[:, 1] <= 0):
        raise MeasureError("the trim network shows no voltage")
    return columns[:, 1] / current


# mismatch blocks: many copies in one deck, each drawing its own mismatch

def mismatch_header(header_text, seed=1):
    """The corner's header with the mismatch sections of the kit's libraries and a fixed seed."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3 and Path(words[1]).name in MISMATCH_LIBRARIES:
            section = words[2] if words[2].endswith("_mismatch") else f"{words[2]}_mismatch"
            line = f".lib {words[1]} {section}"
        elif words and words[0].lower() == ".option" and "seed" in line.lower():
            continue
        lines.append(line)
    if not any(line.split()[2].endswith("_mismatch") for line in lines if line.lower().startswith(".lib ") and len(line.split()) == 3):
        raise MeasureError("the header has no library with a mismatch section")
    return lines + [f".option seed={seed}"]


def unit_deck(corner, gate, drain, name):
    """UNIT_COPIES array units at one gate and drain voltage, each with its own mismatch."""
    lines = ["* needlebias unit copies", *mismatch_header(Path(corner.header).read_text())]
    lines += [f"vgate gate 0 dc {gate:.6f}", f"vdrain drain 0 dc {drain:.6f}"]
    for copy in range(UNIT_COPIES):
        lines += [f"vunit{copy} drain d{copy} dc 0", f"xunit{copy} d{copy} gate 0 0 sg13_lv_nmos w=8u l=5u ng=1"]
    lines += [".control", "set num_threads=1", "op", "set wr_singlescale",
              f"wrdata {name}.txt " + " ".join(f"i(vunit{copy})" for copy in range(UNIT_COPIES)), ".endc"]
    return lines


# nets that every core copy shares with the bench
SHARED_NETS = {"vdd", "vss", "nmir", "bypass"} | {f"trim_{bit}" for bit in range(trim.BITS)}


def loop_nets(top_text):
    """Nets of the core blocks in the top that each copy must have for its own, in order of appearance.

    Taken from the top, so a net that a change adds to the core loop is not shared between the
    copies by mistake."""
    nets = []
    for line in top_instances(top_text, CORE_BLOCKS, {}):
        nets += [net for net in line.split()[1:-1] if net not in SHARED_NETS and net not in nets]
    if not nets:
        raise MeasureError("the core blocks have no nets of their own")
    return nets


def core_spread_deck(corner, trim_code, name):
    """CORE_COPIES core loops with their replicas at 27 C, each with its own mismatch, G at +-1 uA."""
    lines = ["* needlebias core copies", *mismatch_header(Path(corner.header).read_text()),
             f".include {corner.netlist}", f"vsupply vdd 0 {corner.vdd:g}", "vnmir nmir 0 dc 0.3", "vforce force 0 dc 0"]
    lines += trim_pins(trim_code)
    top = runner.TOP.read_text()
    own = loop_nets(top)
    for copy in range(CORE_COPIES):
        # each copy's own loop nets; the start-up pair off, as once the bypass has opened
        renamed = {"vss": "0", "bypass": "0"} | {net: f"{net}{copy}" for net in own}
        lines += [*top_instances(top, CORE_BLOCKS, renamed, suffix=str(copy)),
                  f"bforce{copy} 0 gmtest{copy} i = {trim.FORCE:g} * v(force)"]
    lines += [".control", "set num_threads=1", f"option temp={trim.SEARCH_TEMP:g}",
              "dc vforce -1 1 2", "set wr_singlescale",
              f"wrdata {name}.txt " + " ".join(f"v(gmtest{copy})" for copy in range(CORE_COPIES)), ".endc"]
    return lines


def copy_conductances(columns):
    """G of every core copy from its gmtest voltages at -1 and +1 uA."""
    if columns.ndim != 2 or columns.shape != (2, 1 + CORE_COPIES):
        raise MeasureError(f"expected two points of {CORE_COPIES} gmtest voltages")
    if not (math.isclose(columns[0, 0], -1) and math.isclose(columns[1, 0], 1)):
        raise MeasureError("the forced current is not swept from -1 to +1 uA")
    return np.array([trim.conductance(plus, minus) for minus, plus in zip(columns[0, 1:], columns[1, 1:])])


def unit_noise_deck(corner, gate, drain, name):
    """Drain current noise of one unit at its bias, read across a noiseless 100 Ohm."""
    lines = ["* needlebias unit noise", f".include {corner.header}",
             f"vgate gate 0 dc {gate:.6f}", f"vdrain hold 0 dc {drain:.6f} ac 1",
             f"rsense hold drain {SENSE_OHM} noisy=0",
             "xunit drain gate 0 0 sg13_lv_nmos w=8u l=5u ng=1",
             ".control", "set num_threads=1",
             "noise v(drain, hold) vdrain dec 10 100k 10meg", "setplot noise1", "set wr_singlescale",
             f"wrdata {name}.txt onoise_spectrum", ".endc"]
    return lines


def simulate(lines, name, corner, count=None):
    log = runner.run(lines, name, corner.folder)
    runner.check_operating_point(log, f"the {name} block")
    return read_columns(corner.folder / f"{name}.txt", count)


def main():
    try:
        corner = runner.Corner()

        # transistors: trim sweep and code sweep
        trim_code, conductances = trim.search(corner)
        transistor = dnl.run_sweep(corner, trim_code, "model_codes")

        # reference block
        nmir, i_ref = reference_current(simulate(reference_deck(corner, trim_code, "reference"), "reference", corner, 2))
        i_ref_noise = noise.noise_at(read_columns(corner.folder / "reference_noise.txt", 2))
        i_feed = float(np.interp(0.3, nmir, i_ref))

        # mirror block
        points = mirror_points(simulate(mirror_deck(corner, i_feed, "mirror"), "mirror", corner))
        mirror = model.mirror_from_block({hi: points[(31, hi)][0] for hi in (0, 1)},
                                         {hi: points[(0, hi)][0] for hi in (0, 1)})
        mirror = model.rescale_units(mirror, {hi: float(np.interp(points[(31, hi)][1], nmir, i_ref)) / i_feed
                                              for hi in (0, 1)})

        # trim network
        resistances = trim_resistances(simulate(trim_deck(corner, i_feed, "trim_network"), "trim_network", corner, 2), i_feed)

        # mismatch
        gate, drain = points[(31, 0)][1], points[(31, 0)][2]
        units = simulate(unit_deck(corner, gate, drain, "units"), "units", corner, 1 + UNIT_COPIES)
        sigma_unit = model.unit_sigma(units[0, 1:])
        spread = copy_conductances(simulate(core_spread_deck(corner, trim_code, "core_copies"), "core_copies", corner))
        sigma_g = float(np.std(spread, ddof=1) / np.mean(spread))

        # noise of one unit, and the mirror's roll-off, in each range
        unit_noise, gains = [], []
        for hi in (0, 1):
            label = "hi" if hi else "lo"
            runner.run(unit_noise_deck(corner, points[(31, hi)][1], points[(31, hi)][2], f"unit_noise_{label}"),
                       f"unit_noise_{label}", corner.folder)
            unit_noise.append(noise.noise_at(read_columns(corner.folder / f"unit_noise_{label}.txt", 2)))
            gains.append(rolloff(simulate(mirror_ac_deck(corner, i_feed, hi, f"mirror_ac_{label}"), f"mirror_ac_{label}", corner, 2)))

        # model
        predicted = model.curve(mirror)
        np.savetxt(corner.folder / "model_curve.txt", predicted.T, header="model current (A) by code, low and high range")
        curve_error = model.curve_error_pct(predicted, transistor)
        goal = trim.target()
        model_code = model.production_trim_code(conductances[MEASURED_CODE], MEASURED_CODE, resistances, goal)
        g_nominal = model.trim_conductances(conductances[MEASURED_CODE], MEASURED_CODE, resistances)
        probabilities = model.code_probabilities(g_nominal, goal, sigma_g)
        end_share = model.end_share(probabilities)
        code_mean, code_sigma = model.code_moments(probabilities)
        noise_codes = {hi: int(np.argmin(np.abs(predicted[hi] - NOISE_CURRENT))) for hi in (0, 1)}
        noise_by_range = {hi: model.output_noise(code, hi, tuple(unit_noise), i_ref_noise, gains[hi])
                          for hi, code in noise_codes.items()}
    except (runner.SimulationError, MeasureError, model.ModelError, OSError) as error:
        return runner.fail(str(error))

    print(f"trim_code = {trim_code}")
    print(f"model_trim_code = {model_code}")
    print(f"trim_error_codes = {abs(model_code - trim_code)}")
    print(f"curve_error_pct = {curve_error:.4f}")
    print(f"i_ref_ua = {i_feed * 1e6:.4f}")
    print(f"i_unit_lo_ua = {mirror.i_unit[0] * 1e6:.5f}")
    print(f"range_ratio = {model.range_ratio(mirror):.5f}")
    for hi in (0, 1):
        print(f"leak_share_code0_{'hi' if hi else 'lo'}_pct = "
              f"{100 * 31 * mirror.i_leak[hi] / model.output_current(mirror, 0, hi):.4f}")
    print(f"unit_sigma_pct = {100 * sigma_unit:.4f}")
    print(f"match_sigma_pct = {model.match_sigma_pct(sigma_unit, MATCH_CODE):.4f}")
    print(f"g_sigma_pct = {100 * sigma_g:.4f}")
    print(f"end_share_pct = {100 * end_share:.4f}")
    print(f"code_mean = {code_mean:.3f}")
    print(f"code_sigma = {code_sigma:.3f}")
    for hi, code in noise_codes.items():
        label = "hi" if hi else "lo"
        print(f"rolloff_{label} = {gains[hi]:.4f}")
        print(f"noise_{label}_code = {code}")
        print(f"noise_{label}_pa = {noise_by_range[hi] * 1e12:.4f}")
    print(f"noise_pa = {max(noise_by_range.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
