# needlebias

needlebias is a trimmed constant-gm bias generator on IHP SG13G2 for the 1.2 V CML drivers and limiting amplifiers of an optical-link receiver. A beta multiplier with K = 4 holds a replica NMOS at gm = 100 uS over process and temperature, after one trim at 27 C. A binary NMOS mirror array copies the core current into four programmable current sinks of (4 + code) x 1.25 uA in the low range (5 to 43.75 uA) and four times that in the high range (20 to 175 uA). Supply 1.08 to 1.32 V, 0 to 85 C. Every block is a hand-written ngspice subcircuit on sg13_lv transistors, rppd and cap_cmim.

```
 vdd ──┬────────────┬───────────────┬──────────────────┬──────────────────┬─────────────┐
    startup      M3   M4 (pg)     replica PMOS       reference PMOS     tail PMOS     cas_bias ──► vcas
   (pulls pg,    │    │              │                 │ pgf = pg         │ 2 uA        (copy of the
   pgf, charges  │    │              │                 │ through filter   │             unit current)
    nmir)        │A   │B             ▼ diode ──► gmtest ▼ level shift      ▼ diode nt
       └──► pg ◄─ OTA(+B, -A) ◄─ Cc + Rz (Miller, pg to B)     8 reference slices:
                 M1   M2 (4 units)                             unit cascode over unit diode,
                 │    │                                        slices 2..7 off when hi = 1
                 vss  R + 4-bit trim (rppd)                            │ nmir (gate line)
                                                 4 x 35 output units ──► 4 sinks ──► out0..out3
```

## How it works

M1 is a diode-connected NMOS on node A (net nb). M2 is four copies of M1 with the trimmed rppd resistor R in their common source, and its drain is node B. The OTA drives the gates of the equal PMOS M3 and M4 (net pg) so that A and B sit at the same voltage, and both branches then carry the current at which gm1 R is fixed. In this kit gm1 R comes out at about 0.92, so R is 9.19 kOhm at trim code 8. The OTA's non-inverting input is on B, because raising pg lowers B far more than A. Swapped, the loop is positive and the core latches.

The loop is a two-stage amplifier (the OTA, then M4 into B), compensated by a 2.5 pF cap_cmim from pg to B with a 62 kOhm rppd nulling resistor in series. The OTA's tail comes from its own low-density diode (nt), fed by a PMOS copy on pg, so the tail saturates at about 0.12 V.

The replica is a copy of M3 into a diode-connected copy of M1. Its drain is the pin gmtest, so a tester can force ±1 uA there and compute gm from the voltage change. The production trim does exactly this at 27 C, and the gm, match and startup benches trim the same way.

The reference PMOS sees pg through an 80 kOhm, 10 pF low-pass (ref_filter, pole near 0.2 MHz), which keeps the core's own noise off the outputs at 1 MHz. The start-up pulls the filtered node down with its own kick, because the 10 pF would otherwise take too long to follow pg through 80 kOhm. The reference branch takes a 10 uA copy from it, through a PMOS level shift that holds the copy's drain near M3's, into eight reference slices. Each slice is a unit NMOS with its own unit cascode on vcas, and the gate line nmir is the slices' common top. Every output unit has its own unit cascode as well, so a reference unit and an output unit run at the same current density in both ranges. In the high range the cascodes of six slices are switched off, which quarters the reference and makes each unit carry 5 uA instead of 1.25 uA. A code bit turns its group on by switching the group's common cascode gate between vcas and vss, so nothing lies in series with the output current. vcas comes from cas_bias, a diode with a 15 kOhm rppd in its source fed by a copy of the unit current. The diode follows the range because its current does, and the resistor gives the units 0.14 V of VDS in the low range and 0.24 V in the high range at tt, so the low range fits under nmir when hot and the high range keeps the headroom that compliance needs.

The start-up senses nb. While the core is off it pulls pg down through a 5 uA device and injects about 30 uA into nmir, and it lets go of both once nb passes about 0.3 V, leaving 0.6 uA.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| out0 to out3 | current sink | (4 + code) x 1.25 uA, x 4 in the high range, 0.3 to 1.0 V |
| code0_0 to code3_4 | input | code of each output, bit 0 first |
| hi | input | 0 low range, 1 high range, for all four outputs |
| trim_0 to trim_3 | input | core trim, gm rises with the code |
| gmtest | test | the replica's diode drain, for the production trim |

Inputs are CMOS levels of the same vdd. The pin gmtest is an addition to the port list of the needlebias architecture (section Ports), made for the production trim (design review case P1). It is left open in the application.

## Results

Every figure below is schematic, since no layout is drawn yet, and comes from run S2, `signoff run signoff/needlebias.toml` on commit 59f6e18, the same run that CI makes. Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, rppd and MIM at wcs), ff_hot (ff, 1.32 V, 85 C, bcs). Its verdict is SIGNOFF OPEN: every transistor row is met, and the model rows stand in signoff/pending. doc/datasheet.md has the figures behind each row and the main curves.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gm_trimmed: replica gm after one trim at 27 C, at 0, 27 and 85 C | 90 to 110 uS | 97.31 to 101.35 | 97.85 to 101.94 | 96.63 to 100.40 | met, schematic |
| dnl: worst DNL, both ranges, four outputs, 20 mismatch samples | 0.5 LSB | 0.24 | 0.29 | 0.19 | met, schematic |
| output_match: sigma of out0 against out3, code 12, low range, 30 samples | 1.0% | 0.42% | | | met, schematic |
| compliance: change from 0.3 to 1.0 V, code 31, high range | 2% | | 1.69% at 171.4 uA | | met, schematic |
| startup: last exit from ±1% after vdd passes 1.08 V, slowest of four cases | 5 us | 3.27 | 2.85 | 3.68 | met, schematic |
| loop_pm: phase margin of the core loop | 55 deg | 81.6 | 84.3 | 77.5 | met, schematic |
| loop_polarity: the loop is negative | 1 | 1 | 1 | 1 | met, schematic |
| quiescent: supply current at code 31, high range | 90 uA | 60.96 | | | met, schematic |
| main_typical: worst error against (4 + code) x 1.25 uA x range | 5% | 1.24% | | | met, schematic |
| main_corners: worst error against the output's own code-12 current | 3% | 0.10% | 0.07% | 1.48% | met, schematic |
| model_curve, model_trim: model against the transistors | 1%, 1 code | | | | open, the model is not built yet |
| noise (stretch): output noise at 1 MHz, 40 uA | 10 pA/rtHz | 8.43 | 7.18 | 10.69 | missed at ff_hot, schematic |
| range_settle (stretch): settling after the range bit switches | 2 us | 1.85 | 1.90 | 1.87 | met, schematic |

The specification's logic items (a self-checking bench around a logic model, a reset test in Icarus, the OpenROAD flow with slack at two corners, and a planted fault in logic) are not applicable. needlebias has no clocked logic: its 25 control bits are static pins, and the inverters that drive its switches are transistors inside the sink, reference, startup and ref_filter blocks, simulated with them.

## Sign-off

`signoff` is a tool that this project needs. It is installed on the machine image, not in this repository, and it runs the benches at every corner, holds each figure to the specification's rows (signoff/needlebias.limits.toml, a locked copy), plants the faults of signoff/needlebias.toml, and prints one verdict on its last line. Only SIGNOFF PASS is signed off. Until the model and the drawn array exist the run ends in SIGNOFF OPEN, with the open items in signoff/pending, which CI prints.

The planted fault tests/faults/ota_inputs_swapped.patch swaps the OTA's inputs. The loop then latches, and the loop bench reads it as not negative (the return ratio at low frequency is below one), so the loop_polarity row fails. The startup bench also fails on it (21 us).

## Commands

The main job, the whole circuit at tt in one transient (start-up, then codes 0, 12 and 31 in both ranges), printing every output current:

```
make main
```

The tests, as CI runs them (pytest of the measurements, the gm/ID lookup and the trim solver, then the whole sign-off run):

```
make test
```

`make sizes` sweeps the kit's sg13_lv_nmos and sg13_lv_pmos into gm/ID tables (tools/gmid.py, written to build/gmid/) and prints every transistor's size with its criterion (tools/size.py). `make plots` reruns the three benches behind the plots of doc/datasheet.md at tt. `make crossings` runs the whole-circuit benches at the crossings of the specification's ranges, outside CI (doc/crossings.md).

Python packages are listed in requirements.txt (numpy, scipy, pytest, matplotlib). ngspice, the IHP SG13G2 PDK under $PDK_ROOT and `signoff` come with the machine image. .ci/run checks for them and fails if one is missing.

## Where the design differs from the architecture

| Item | Architecture | Here | Reason |
|---|---|---|---|
| gmtest pin | not in the port list | replica drain brought out | a production trim needs gm at a pin (design review P1) |
| Miller network | from the OTA's output to B | from pg to B | the same net in the top, but the loop probe between the OTA's output and pg then sees the whole loop |
| reference copy | drain on nmir | drain on a PMOS level shift above nmir | holds the copy's VSD near M3's, which halves its Early-effect error |
| slice cascodes | unit cascodes | twice the output cascode's width | they run at 20 to 60 mV of VDS, and the width takes back the VGS that DIBL and triode add there |
| mirror unit | 55 to 70 um² of gate | 8 / 5 um, 40 um² | a fixed-seed run gives a 1.49% unit sigma, inside the 1.5% budget, and the smaller gate load on nmir lets the range switch settle within 2 us |
| vcas | a diode on a copy of the unit current | the same diode with an rppd in its source | spreads the unit VDS between the ranges (see above) |

## Files

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block, and the top needlebias.spice (instances and wire loads only). mirror_array.spice is typed out by tools/mirror_array.py. |
| bench/ | the sign-off benches (ngspice decks and their Python measurements), bench/blocks/ the block benches |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| tools/ | gm/ID sweep, sizing printout, array netlist generator, plots |
| tests/ | pytest of the measurements, tests/faults/ the planted faults, tests/cases/ test inputs written here |
| doc/ | datasheet, design review, design failures, crossings |
