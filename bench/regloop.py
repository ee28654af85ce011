#!/usr/bin/env python3
"""Return ratio and systematic offset of output 0's cascode regulator, both ranges, codes 0 and 31."""

import math
import re
import sys

import runner
import trim
from loop import figures_of
from measure import MeasureError, figures_from_log

SINK = runner.ROOT / "circuit" / "sink.spice"
REGULATOR = runner.ROOT / "circuit" / "cas_reg.spice"
STATES = [(0, 0), (0, 31), (1, 0), (1, 31)]
RANGES = ("low", "high")
PROBE_PORTS = ["probe_a", "probe_x"]
OFFSET_SOURCE = "voffset"
OFFSET_NET = "reg_ref"
PROBED_SINK = "xsink0"
# with the offset taken out at ref, d0 must land this close to r0
LANDING_SHARE = 0.05
LANDING_FLOOR = 5e-6


def subcircuit(text, name):
    """(ports, body lines) of subcircuit `name`, with continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match[1].split(), match[2].splitlines()


def instance_words(body, block):
    """Instance lines of subcircuit `block` in a body, split into words."""
    lines = [line.split() for line in body]
    return [words for words in lines if words and words[0].lower().startswith("x") and words[-1].lower() == block]


def nets_of(body):
    return {word.lower() for line in body for word in line.split()[1:] if "=" not in word}


def regulator_ports(text):
    """Positions of ref, sense and gate on an instance line of cas_reg (after the name)."""
    ports, _ = subcircuit(text, "cas_reg")
    lower = [port.lower() for port in ports]
    missing = [port for port in ("ref", "sense", "gate") if port not in lower]
    if missing:
        raise MeasureError(f"cas_reg has no port {', '.join(missing)}")
    return {port: lower.index(port) + 1 for port in ("ref", "sense", "gate")}, len(ports)


def the_regulator(body, count):
    """Index in `body` and words of the sink's one cas_reg instance."""
    found = [(index, line.split()) for index, line in enumerate(body)
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "cas_reg"]
    if len(found) != 1:
        raise MeasureError(f"the sink has {len(found)} cas_reg instances, not one")
    index, words = found[0]
    if len(words) != count + 2:
        raise MeasureError(f"{words[0]} does not have the {count} ports of cas_reg")
    return index, words


def sink_copy(sink_text, regulator_text):
    """The sink as subcircuit sink_loop: its regulator drives port probe_a in place of its gate net,
    which is brought out last, and a source voffset sits in series with the regulator's ref input.

    Every other line is the sink's own, so the copy follows the sink as it changes."""
    positions, count = regulator_ports(regulator_text)
    ports, body = subcircuit(sink_text, "sink")
    index, words = the_regulator(body, count)
    gate, ref = words[positions["gate"]], words[positions["ref"]]
    used = nets_of(body) | {port.lower() for port in ports}
    taken = [net for net in ("probe_a", OFFSET_NET) if net in used]
    if taken:
        raise MeasureError(f"the sink already has a net {' or '.join(taken)}")
    if gate.lower() in {port.lower() for port in ports}:
        raise MeasureError(f"the regulator's output {gate} is already a port of the sink")
    words[positions["gate"]] = "probe_a"
    words[positions["ref"]] = OFFSET_NET
    body = body[:index] + [" ".join(words), f"{OFFSET_SOURCE} {ref} {OFFSET_NET} dc 0"] + body[index + 1:]
    return [f".subckt sink_loop {' '.join(ports)} probe_a {gate}", *body, ".ends sink_loop"]


def top_copy(top_text):
    """The top as subcircuit needlebias_reg, with xsink0 on sink_loop and the probe's two sides brought out."""
    ports, body = subcircuit(top_text, "needlebias")
    used = nets_of(body) | {port.lower() for port in ports}
    if any(port in used for port in PROBE_PORTS):
        raise MeasureError(f"the top already has a net {' or '.join(PROBE_PORTS)}")
    found = 0
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == PROBED_SINK:
            if words[-1].lower() != "sink":
                raise MeasureError(f"{PROBED_SINK} is not a sink")
            body[index] = " ".join(words[:-1] + PROBE_PORTS + ["sink_loop"])
            found += 1
    if found != 1:
        raise MeasureError(f"the top has {found} instances {PROBED_SINK}, not one")
    return [f".subckt needlebias_reg {' '.join(ports + PROBE_PORTS)}", *body, ".ends needlebias_reg"]


def output_nets(top_text, sink_text, regulator_text):
    """[(sense net, ref net)] in the top for each sink, in the top's order, xsink0 first."""
    positions, count = regulator_ports(regulator_text)
    sink_ports, sink_body = subcircuit(sink_text, "sink")
    _, words = the_regulator(sink_body, count)
    lower = [port.lower() for port in sink_ports]
    places = {}
    for port in ("sense", "ref"):
        net = words[positions[port]].lower()
        if net not in lower:
            raise MeasureError(f"the regulator's {port} input {net} is not a port of the sink")
        places[port] = lower.index(net) + 1
    _, body = subcircuit(top_text, "needlebias")
    sinks = instance_words(body, "sink")
    if not sinks or sinks[0][0].lower() != PROBED_SINK:
        raise MeasureError(f"the top's first sink is not {PROBED_SINK}")
    if any(len(words) != len(sink_ports) + 2 for words in sinks):
        raise MeasureError("a sink instance does not have the sink's ports")
    return [(words[places["sense"]].lower(), words[places["ref"]].lower()) for words in sinks]


def state_name(hi, code):
    return f"{RANGES[hi]}_c{code}"


def deck(corner, hi, code, trim_code, name, nets):
    """AC runs of both Tian probe sources, then an operating point before and after the offset
    of output 0's regulator is put back in series with its ref input."""
    lines = runner.head(f"needlebias output 0 regulator loop, hi {hi}, code {code}", corner)
    lines += sink_copy(SINK.read_text(), REGULATOR.read_text())
    lines += top_copy(runner.TOP.read_text())
    lines += runner.static_drive(runner.code_levels(code, hi, trim_code), corner.vdd)
    dut = runner.dut_line().replace(" gmtest needlebias", f" gmtest {' '.join(PROBE_PORTS)} needlebias_reg")
    senses = [f"v(xdut.{sense})" for sense, _ in nets]
    ref = f"v(xdut.{nets[0][1]})"
    source = f"v.xdut.{PROBED_SINK}.{OFFSET_SOURCE}"

    def point(prefix):
        values = [f"let {prefix}_sense{output} = {sense}" for output, sense in enumerate(senses)]
        values += [f"let {prefix}_ref = {ref}", f"let {prefix}_current = -i(vout0)"]
        printed = [f"{prefix}_sense{output}" for output in range(len(senses))] + [f"{prefix}_ref", f"{prefix}_current"]
        return ["op", *values, "print " + " ".join(printed)]

    lines += ["itest 0 gmtest dc 0", dut,
              "* probe: v(probe_x) = v(probe_a) + vtian, itian into probe_x",
              "vtian probe_x probe_a dc 0 ac 1",
              "itian 0 probe_x dc 0 ac 0",
              ".control", "set num_threads=1",
              runner.PRECISION,
              f"save v(probe_a) i(vtian) {' '.join(dict.fromkeys(senses + [ref]))} i(vout0)",
              "set wr_singlescale",
              "ac dec 40 1 1g",
              f"wrdata {name}_voltage.txt v(probe_a)",
              "alter vtian acmag = 0",
              "alter itian acmag = 1",
              "ac dec 40 1 1g",
              f"wrdata {name}_current.txt i(vtian)",
              *point("normal"),
              "let applied = normal_sense0 - normal_ref",
              f"alter {source} dc = $&applied",
              *point("removed"),
              f"let applied_dc = @{source}[dc]",
              "print applied_dc",
              ".endc"]
    return lines


# offset

def offsets(senses, ref):
    """Offset of each output, its sense net against ref, in V."""
    values = list(senses)
    if not values:
        raise MeasureError("no output to compare with ref")
    for value in values + [ref]:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError("a voltage of the offset is not a finite number")
    return [value - ref for value in values]


def worst_offset(values):
    """The offset of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no offsets to pick from")
    return max(values, key=abs)


def current_shift_pct(normal, removed):
    """|I(normal) / I(offset removed) - 1| in percent."""
    for value in (normal, removed):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"output 0 carries {value} A, not a positive current")
    return abs(normal / removed - 1) * 100


def check_landing(offset, applied, residual):
    """Raise unless the source carried the offset and d0 then sat on r0."""
    if not math.isclose(applied, offset, rel_tol=1e-4, abs_tol=1e-9):
        raise MeasureError(f"the offset source held {applied * 1e3:.4f} mV, not {offset * 1e3:.4f} mV")
    if abs(residual) > max(LANDING_SHARE * abs(offset), LANDING_FLOOR):
        raise MeasureError(f"d0 sits {residual * 1e3:.4f} mV from r0 with the offset removed ({offset * 1e3:.4f} mV before)")


def one_value(found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise MeasureError(f"the log holds {len(values)} values of {name}, not one")
    return values[0]


def offset_figures(log, outputs, negative=True):
    """(worst offset over the outputs in V, output 0's current shift in %) from a state's log.

    A loop that is not negative sits against a rail and cannot take its offset back, so its
    shift is None and the state's polarity carries the failure."""
    found = figures_from_log(log)
    normal = [one_value(found, f"normal_sense{output}") for output in range(outputs)]
    by_output = offsets(normal, one_value(found, "normal_ref"))
    if not negative:
        return worst_offset(by_output), None
    removed = offsets([one_value(found, "removed_sense0")], one_value(found, "removed_ref"))[0]
    check_landing(by_output[0], one_value(found, "applied_dc"), removed)
    shift = current_shift_pct(one_value(found, "normal_current"), one_value(found, "removed_current"))
    return worst_offset(by_output), shift


# worst over states

def worst(by_state):
    """Least phase margin, least polarity and largest current shift over the states.

    The shift is None when a state's loop could not take its offset back."""
    if not by_state:
        raise MeasureError("no state was run")
    for figures in by_state.values():
        if not all(math.isfinite(figures[key]) for key in ("pm_deg", "negative")):
            raise MeasureError("a state's loop figure is not finite")
        if figures["shift_pct"] is not None and not math.isfinite(figures["shift_pct"]):
            raise MeasureError("a state's current shift is not finite")
    shifts = [figures["shift_pct"] for figures in by_state.values()]
    return (min(figures["pm_deg"] for figures in by_state.values()),
            min(figures["negative"] for figures in by_state.values()),
            None if None in shifts else max(shifts))


def printed(by_state):
    lines = []
    for (hi, code), figures in by_state.items():
        name = state_name(hi, code)
        lines += [f"pm_{name}_deg = {figures['pm_deg']:.2f}", f"negative_{name} = {figures['negative']}"]
        if math.isfinite(figures["ugf_hz"]):
            lines.append(f"ugf_{name}_mhz = {figures['ugf_hz'] / 1e6:.4f}")
        else:
            print(f"regloop: the loop at {name} never crosses unity gain, so it has no ugf", file=sys.stderr)
        lines += [f"dc_gain_{name}_db = {figures['dc_gain_db']:.2f}", f"offset_{name}_mv = {figures['offset_v'] * 1e3:.4f}"]
        if figures["shift_pct"] is None:
            print(f"regloop: the loop at {name} is not negative, so its offset shift is not measured", file=sys.stderr)
        else:
            lines.append(f"offset_shift_{name}_pct = {figures['shift_pct']:.5f}")
    pm, negative, shift = worst(by_state)
    lines += [f"reg_pm_deg = {pm:.2f}", f"reg_negative = {negative}"]
    if shift is None:
        print("regloop: reg_offset_pct is left out, since a loop that is not negative has no offset to take back", file=sys.stderr)
    else:
        lines.append(f"reg_offset_pct = {shift:.5f}")
    return lines


def run_state(corner, hi, code, trim_code, nets):
    name = f"regloop_{state_name(hi, code)}"
    log = runner.run(deck(corner, hi, code, trim_code, name, nets), name, corner.folder)
    runner.check_operating_point(log, f"the regulator loop at {state_name(hi, code)}")
    _, _, figures = figures_of(corner.folder, name)
    figures["offset_v"], figures["shift_pct"] = offset_figures(log, len(nets), figures["negative"])
    return figures


def main():
    try:
        corner = runner.Corner()
        nets = output_nets(runner.TOP.read_text(), SINK.read_text(), REGULATOR.read_text())
        trim_code, _ = trim.search(corner)
        by_state = {state: run_state(corner, *state, trim_code, nets) for state in STATES}
        lines = printed(by_state)
    except (runner.SimulationError, MeasureError, OSError) as error:
        return runner.fail(str(error))
    print(f"trim_code = {trim_code}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
