"""Decks and ngspice runs of the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "needlebias.spice"
OUTPUTS = 4
CODE_BITS = 5
TRIM_BITS = 4
INPUT_OHM = 1e3
OUTPUT_OHM = 100
OUTPUT_VOLT = 0.6
CML_LOAD = ROOT / "bench" / "cml_load.spice"
# The driver's common mode sits 0.225 V under the loads' supply and inp swings 75 mV either
# way of it. This keeps the tail inside 0.3 to 1.0 V at every corner and current.
CML_DROP = 0.225
CML_SWING = 0.15
# 4 MHz data keeps a 64 us transient near a minute. Averages must span whole periods.
DATA_PERIOD = 250e-9
DATA_EDGE = 1e-9
# wrdata's default six digits merge transient points closer than 0.1 ns once past 10 us,
# and a record whose time does not rise cannot be averaged
PRECISION = "set numdgt=12"
OUTPUT_LOW = 0.3
OUTPUT_HIGH = 1.0
# element letters of subcircuits and of devices that take a model, whose mismatch the kit draws in netlist order
DRAWN_ELEMENTS = "xmnqdj"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


class Corner:
    """What the sign-off tool passes to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")


def pins():
    """Input pins of the top, in port order after the outputs."""
    codes = [f"code{output}_{bit}" for output in range(OUTPUTS) for bit in range(CODE_BITS)]
    return codes + ["hi"] + [f"trim_{bit}" for bit in range(TRIM_BITS)]


def dut_line():
    outputs = " ".join(f"out{output}" for output in range(OUTPUTS))
    return f"xdut vdd 0 {outputs} {' '.join(pins())} gmtest needlebias"


def head(title, corner, transient=False):
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {TOP}"]
    if transient:
        lines.append(".options method=gear reltol=1e-4")
    return lines


def static_drive(levels, vdd, driven=()):
    """DC sources behind 1 kOhm on every input, named v<pin>, and the outputs held at 0.6 V.

    `levels` maps a pin to 0 or 1; pins not named are low. Pins in `driven` get
    only their resistor, from the node <pin>_src that the caller drives."""
    lines = ["vsupply vdd 0 {vdd}"]
    for pin in pins():
        if pin not in driven:
            lines.append(f"v{pin} {pin}_src 0 dc {levels.get(pin, 0) * vdd:g}")
        lines.append(f"r{pin} {pin}_src {pin} {INPUT_OHM:g}")
    for output in range(OUTPUTS):
        lines += [f"vout{output} out{output}_src 0 dc {OUTPUT_VOLT}", f"rout{output} out{output}_src out{output} {OUTPUT_OHM:g}"]
    return lines


def tied_inputs(levels):
    """Every input tied to vdd or ground through 1 kOhm, so the high ones follow the supply."""
    return [f"r{pin} {'vdd' if levels.get(pin, 0) else '0'} {pin} {INPUT_OHM:g}" for pin in pins()]


def cml_loads(supply="vdd", switching=range(OUTPUTS), period=DATA_PERIOD, edge=DATA_EDGE, start=DATA_PERIOD / 4):
    """A CML pair from `supply` on each output, read through vout<k> from out<k> to the pair's tail.

    inn of every pair sits at the common mode. inp of the outputs in `switching` carries the
    data from `start`, and that of the others sits at the common mode, all behind 1 kOhm.
    i(vout<k>) is negative while out<k> sinks current, as with the held outputs."""
    half = CML_SWING / 2
    width = period / 2 - edge
    lines = [f".include {CML_LOAD}",
             f"vcml_cm {supply} cml_cm dc {CML_DROP:g}",
             f"vcml_data cml_data cml_cm pulse({-half:g} {half:g} {start:g} {edge:g} {edge:g} "
             f"{width:g} {period:g})"]
    for output in range(OUTPUTS):
        inp = "cml_data" if output in switching else "cml_cm"
        lines += [f"rcml_inp{output} {inp} cml_inp{output} {INPUT_OHM:g}",
                  f"rcml_inn{output} cml_cm cml_inn{output} {INPUT_OHM:g}",
                  f"xload{output} {supply} 0 tail{output} cml_inp{output} cml_inn{output} cml_load",
                  f"vout{output} out{output} tail{output} dc 0"]
    return lines


def code_levels(code, hi, trim):
    """Pin levels for one code on every output, the range bit and the trim code."""
    levels = {"hi": int(hi)}
    for output in range(OUTPUTS):
        for bit in range(CODE_BITS):
            levels[f"code{output}_{bit}"] = (code >> bit) & 1
    for bit in range(TRIM_BITS):
        levels[f"trim_{bit}"] = (trim >> bit) & 1
    return levels


def check_dut_first(lines):
    """Raise when an instance of a subcircuit or a kit device comes before xdut.

    The kit draws mismatch in netlist order, so such a deck would simulate another
    die of the sample than the trim search, whose xdut is its first instance."""
    text = re.sub(r"\n\s*\+", " ", "\n".join(lines))
    block, earlier = None, None
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if block:
            block = None if words[0] == block else block
            continue
        if words[0] in (".subckt", ".control"):
            block = ".ends" if words[0] == ".subckt" else ".endc"
        elif words[0] == "xdut":
            if earlier:
                raise SimulationError(f"{earlier} comes before xdut, so the deck would draw another die than the trim search")
            return
        elif words[0][0] in DRAWN_ELEMENTS and not earlier:
            earlier = words[0]


def run(lines, name, folder):
    """Write deck `name`.sp in `folder`, run ngspice on one thread, and return its log.

    Raises SimulationError when the deck places an instance before xdut, when
    ngspice fails, or when its log shows an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    check_dut_first(lines)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck}: {found[0].strip() if found else f'exit {done.returncode}'}")
    return log


def check_operating_point(log, what):
    """Raise when ngspice fell back to a transient operating point.

    The fallback can leave the start-up loop or a latch in a false state and still
    report success, so a bench that relies on DC must not trust it."""
    if "Transient op started" in log:
        raise SimulationError(f"{what} needed the transient fallback for its operating point")


def replica_probe(netlist_text, quantity="gm"):
    """The probe of the replica's diode-connected NMOS, found in the replica subcircuit."""
    match = re.search(r"(?ims)^\.subckt\s+replica\s+(.*?)$(.*?)^\.ends", netlist_text.replace("\n+", " "))
    if not match:
        raise SimulationError("the netlist has no replica subcircuit")
    ports = match[1].split()
    if len(ports) != 4:
        raise SimulationError("the replica does not have the ports vdd vss pg rep")
    rep = ports[3].lower()
    for line in match[2].splitlines():
        words = line.lower().split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] == "sg13_lv_nmos" and words[1] == words[2] == rep:
            return f"@n.xdut.xreplica.{words[0]}.nsg13_lv_nmos[{quantity}]"
    raise SimulationError("the replica has no diode-connected sg13_lv_nmos on its rep port")


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    return 1
