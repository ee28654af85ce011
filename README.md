# needlebias

needlebias is a trimmed constant-gm bias generator on IHP SG13G2 for the 1.2 V CML drivers and limiting amplifiers of an optical-link receiver. A beta multiplier with K = 4 holds a replica NMOS at gm = 100 uS over process and temperature, after one trim at 27 C. A binary NMOS mirror array copies the core current into four programmable current sinks of (4 + code) x 1.25 uA in the low range (5 to 43.75 uA) and four times that in the high range (20 to 175 uA). Supply 1.08 to 1.32 V, 0 to 85 C. Every block is a hand-written ngspice subcircuit on sg13_lv transistors, rppd and cap_cmim.

```
 vdd ──┬────────────┬───────────────┬──────────────────┬──────────────────┬─────────────┐
    startup      M3   M4 (pg)     replica PMOS       reference PMOS     tail PMOS     cas_bias ──► vcas
   (pulls pg,    │    │              │                 │ pgf = pg through │ gate at vss (copy of the
   pgf, charges  │    │              │                 │ filter, bypassed │ 2 uA         unit current)
    nmir)        │A   │B             ▼ diode ──► gmtest  at start-up      ▼ diode nt
       └──► pg ◄─ OTA(+B, -A) ◄─ Cc + Rz (Miller, pg to B), equal network pg to A
                 M1   M2 (4 units)                             8 reference slices:
                 │    │                                        unit cascode over unit diode,
                 vss  R + 4-bit trim (rppd)                    slices 2..7 off when hi = 1
                                                                       │ nmir (gate line)
                                       drawn array: 4 x 35 output units ──► 4 sinks ──► out0..out3
```

## How it works

M1 is a diode-connected NMOS on node A (net nb). M2 is four copies of M1 with the trimmed rppd resistor R in their common source, and its drain is node B. The OTA drives the gates of the equal PMOS M3 and M4 (net pg) so that A and B sit at the same voltage, and both branches then carry the current at which gm1 R is fixed. In this kit gm1 R comes out at about 0.92, so R is about 9.4 kOhm at trim code 8. The OTA's non-inverting input is on B, because raising pg lowers B far more than A. Swapped, the loop is positive and the core latches. M1 and the M2 units are 3.7 / 2 um. The loop holds their gate-source difference at I x R, about 92 mV, so every millivolt of threshold mismatch between them moves gm by 0.9%, and the gate area is chosen for that.

The loop is a two-stage amplifier (the OTA, then M4 into B), compensated by a 2.5 pF cap_cmim from pg to B with a 62 kOhm rppd nulling resistor in series. While the supply ramps, pg follows it and that capacitor pours its current into B alone, which would unbalance the two branches and hold the core current low until the ramp ends. An equal network from pg to A balances it. The OTA's tail comes from its own low-density diode (nt), fed by a long PMOS with its gate at vss, so the tail saturates at about 0.12 V and stays bounded when pg is pulled low. The load PMOS carry 103 kOhm of rppd in their sources. That lowers their gm, so their noise stays small against the input pair's, and it puts both load drains at the same VSD, which leaves a systematic offset under 1 mV at tt. While the filter's bypass is still closed after start-up, the bypass gate also switches on a start-up pair in the OTA: a second NMOS pair on the same inputs, with a copy of the tail and a small load of its own, which doubles the slew on pg while the filter's 10 pF hangs on it. It is a whole OTA of its own, so held on it moves the core current by only -0.04 to +0.07% (run B1, bench/blocks/boost_offset.sp), and it fades as one when the bypass opens.

The replica is a copy of M3 into a diode-connected copy of M1. Its drain is the pin gmtest, so a tester can force ±1 uA there and compute gm from the voltage change. The production trim does exactly this at 27 C, and every bench whose figure follows the core current trims the same way first.

The reference PMOS sees pg through an 80 kOhm, 10 pF low-pass (ref_filter, pole near 0.2 MHz), which keeps the core's own noise off the outputs at 1 MHz. During start-up a kick pulls the filtered node down and an NMOS bypass ties it to pg. The bypass stays closed after the start-up releases, and its gate is let down slowly by a small copy of the core current, so it opens 1 to 25 us later, once pg has settled. The reference branch takes a 10 uA copy from pgf, through a PMOS level shift that holds the copy's drain near M3's, into eight reference slices. Each slice is a unit NMOS with its own unit cascode on vcas, and the gate line nmir is the slices' common top. Every output unit has its own unit cascode as well, so a reference unit and an output unit run at the same current density in both ranges. In the high range the cascodes of six slices are switched off, which quarters the reference and makes each unit carry 5 uA instead of 1.25 uA. nmir then has to rise by about 0.1 V with only two slices to lift the gates of 148 units, so a rising hi also fires a pulse of about 0.18 us (an rppd into a cap_cmim, and a NAND) that turns on a small PMOS into nmir and brings most of that charge. A code bit turns its group on by switching the group's common cascode gate between vcas and vss, so nothing lies in series with the output current. vcas comes from cas_bias, a diode with a 15 kOhm rppd in its source fed by a copy of the unit current. The diode follows the range because its current does, and the resistor gives the units 0.14 V of VDS in the low range and 0.24 V in the high range at tt, so the low range fits under nmir when hot and the high range keeps the headroom that compliance needs.

A code step on one output must leave the others alone, although all of them share vcas and nmir. Each sink's switched groups take their cascode bias from a node of their own, vcas through about 100 kOhm with 1 pF to vss, so the charge that newly switched cascode gates draw does not come from the shared vcas, and the always-on base group stays on vcas itself. About 50 kOhm of rppd into each group's cascode gates makes its unit drains move in 5 to 10 ns, because in the drawn array a drain track runs beside other outputs' tracks. The units of an off group sit at VDS = 0 and hold about twice the channel charge of a saturated unit, which they take from nmir as the group turns off and give back as it turns on. NMOS capacitors on nmir, one 6.4 / 5 um for every two units at the units' L, have their source and drain switched between vss (group on) and the base drain (group off), so they hold the complement and nmir sees almost no net charge. A step of one output from code 0 to 31 and back moves each other output by at most 7.5%, for a few ns, and all are back within 1% after 0.13 us (run S9, schematic, array extracted).

The unit NMOS of the reference slices and the outputs form the drawn array, mirror_array (layout/mirror_array.py). It is a grid of 10 x 15 identical 8 / 5 um units in one orientation inside a ring of dummies, 112.7 x 125.6 um. Units are placed in point-symmetric pairs, so every group of two or more units has its centroid on the array's centre, and the four single units sit nearest the centre. Substrate ties to vss run below every row and at both sides. Each row has a Metal2 track for every drain net in it, and vertical Metal3 trunks join the rows. Every whole-circuit bench simulates this array as extracted by Magic.

![mirror_array layout](doc/plots/mirror_array_layout.png)

The start-up senses nb. While the core is off it pulls pg down through a 5 uA device and injects about 30 uA into nmir, and it lets go of both once nb passes about 0.3 V, leaving 0.6 uA.

A numpy and scipy model (model/needlebias_model.py) predicts every output's current against code and range, the trim code, the output-to-output and trim spreads and the output noise, from block simulations at the same corner. Its bench fits it and compares it with the whole circuit's transistors at every corner (doc/model.md).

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

Every figure below comes from run S9, `signoff run signoff/needlebias.toml -j 6` on the commit that gave each sink its own cascode bias and the charge balance on nmir, the same run that CI makes. The circuit is schematic with estimated wire loads, and the unit array is drawn and simulated as extracted ("schematic, array extracted"). Each bench first trims the part at 27 C by the production procedure (codes 8, 13 and 3 at the three corners), and the outputs of the main, startup, rangesw and xtalk benches drive CML pairs. Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, rppd and MIM at wcs), ff_hot (ff, 1.32 V, 85 C, bcs). The verdict is SIGNOFF PASS, with both planted circuit faults caught. Run A2, `signoff run signoff/mirror_array.toml` on the same commit, ends in SIGNOFF PASS as well. doc/datasheet.md has the figures behind each row and the main curves. Run S11 is the CI run on commit 89184e4: the same circuits, the array with vss shields between the outputs' drain tracks, the joint crosstalk step and the supply rows. Its verdict is SIGNOFF OPEN, with line, psrr_low, ripple_shift and xtalk_peak in signoff/pending, and every other row met, with figures within a few hundredths of run S9's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gm_trimmed: replica gm after one trim at 27 C, at 0, 27 and 85 C | 90 to 110 uS | 96.62 to 100.57 | 98.10 to 102.23 | 96.84 to 100.84 | met, schematic |
| dnl: worst DNL, both ranges, four outputs, 20 mismatch samples | 0.5 LSB | 0.212 | 0.236 | 0.166 | met, schematic, array extracted |
| output_match: sigma of the output-to-output difference, code 12, low range, 30 samples | 1.0% | 0.47% | | | met, schematic, array extracted |
| compliance: change from 0.3 to 1.0 V, code 31, high range | 2% | | 1.69% at 171.3 uA | | met, schematic, array extracted |
| startup: last exit from ±1% after vdd passes 1.08 V on a 10 us ramp, slowest of four cases | 5 us | 2.44 | 1.14 | 3.03 | met, schematic, array extracted |
| startup_fast_ramp (the project's own row): the same on a 1 us ramp | 5 us | 2.43 | 2.63 | 2.77 | met, schematic, array extracted |
| loop_pm: phase margin of the core loop, worst of trim codes 0, production and 15 | 55 deg | 86.0 | 84.2 | 85.5 | met, schematic, array extracted |
| loop_pm_startup (the project's own row, design review E1): the same with the filter's bypass held closed and the OTA's start-up pair on | 55 deg | 61.1 | 60.0 | 61.5 | met, schematic, array extracted |
| loop_polarity: the loop is negative | 1 | 1 | 1 | 1 | met, schematic, array extracted |
| quiescent: supply current at code 31, high range | 90 uA | 59.56 | | | met, schematic, array extracted |
| main_typical: worst error against (4 + code) x 1.25 uA x range | 5% | 3.10% | | | met, schematic, array extracted |
| main_corners: worst error against the output's own code-12 current | 3% | 0.46% | 0.16% | 2.48% | met, schematic, array extracted |
| array_dnl: DNL of the array alone, 20 mismatch samples (run A2) | 0.5 LSB | 0.175 | | | met, extracted |
| model_curve: worst error of the model against the transistor sweep, every code of both ranges and all four outputs | 1% | 0.047 | 0.060 | 0.039 | met, model against schematic, array extracted |
| model_trim: the model's trim code against the sixteen-code sweep's | 1 code | 0 | 1 | 0 | met, model against schematic |
| startup_fast_ramp at the crossing ss_hot_low (signoff/needlebias_ss_hot_low.toml, run H2, design review D9) | 5 us | | | 3.34 (ss_hot_low) | met, schematic, array extracted |
| xtalk_peak (the project's own row, design review cases E7 and V1): largest deviation of a victim at code 12 while out0 steps from code 0 to 31 and back, and while out0 to out2 step together, both ranges (run S11) | 10% | 20.07 | 15.59 | 21.71 | open (joint step), schematic, array extracted |
| xtalk_settle (the project's own row, design review cases E7 and V1): time until every victim is back within 1%, single and joint steps (run S11) | 1 us | 0.573 | 0.622 | 0.537 | met, schematic, array extracted |
| line (the project's own row): worst change of any output from 1.08 to 1.32 V, codes 12 and 31, both ranges, CML pairs riding, supply through 1 Ohm and 1 nH (run S11) | 0.5% | 1.86 | 2.40 | 1.47 | open, schematic, array extracted |
| line_code0 (stretch): the same at code 0 (run S11) | 0.5% | 1.71 | 2.24 | 1.73 | missed, schematic, array extracted |
| psrr_low (the project's own row): output current change per 100 mV of supply ripple, 1 kHz to 10 MHz, outputs held at 0.6 V, codes 12 and 31, both ranges (run S11) | 0.3% | 2.72 | 3.39 | 2.14 | open, schematic, array extracted |
| psrr_high (stretch): the same from 10 MHz to 1 GHz (run S11) | 1% | 1.04 | 2.54 | 0.76 | missed, schematic, array extracted |
| ripple_shift (the project's own row, design review case V3): shift of every output's mean under a 50 mV, 10 MHz sine on the supply, code 12, low range, CML pairs riding (run S11) | 0.3% | 0.57 | 0.72 | 0.37 | open, schematic, array extracted |
| noise (stretch): output noise at 1 MHz near 40 uA | 10 pA/rtHz | 6.18 | 6.21 | 5.74 | met, schematic, array extracted |
| range_settle (stretch): settling after the range bit switches | 2 us | 1.03 | 0.98 | 1.67 | met, schematic, array extracted |

At ss_cold the model picks code 12 where the sixteen-code sweep picks 13. The target, 103.27 uS, lies only 0.15 uS above the midpoint of the sweep's G at codes 12 and 13 (101.94 and 104.29 uS), so an error of 0.15% in the model's ratio R(8) / R(t) is enough to tip it. The row allows one code.

Outside CI, the start-up on a 100 us ramp misses at ff_hot (6.59 us in the low range at code 0, run R4, doc/crossings.md): the output's current rises 1.74% as the supply goes from 1.08 to 1.32 V with the CML load riding it (run L4, bench/blocks/line_dc.sp with the extracted array), and three recorded attempts did not mend it (doc/failures.md). That miss stands in signoff/pending. Every specification row, and every row of the project's own, holds at the six crossings of the specification's ranges (runs X5 and X5b, array extracted, doc/crossings.md, with the single crosstalk step only; the joint step and the supply rows were not run at the crossings on these circuits); the thinnest are the start-up state's phase margin at ss_cold_bcs (56.5 degrees) and the crosstalk peak at ff_hot_wcs (8.7%). The 1 us ramp at ss_hot_low, which took 5.069 us before the OTA's start-up pair (run X3, design review case D9), takes 3.34 us. 30 trimmed mismatch samples at ss_cold and ff_hot all find their code inside the trim range (run T5, doc/trim_spread.md).

The specification's logic items (a self-checking bench around a logic model, a reset test in Icarus, the OpenROAD flow with slack at two corners, and a planted fault in logic) are not applicable. needlebias has no clocked logic: its 25 control bits are static pins, and the inverters that drive its switches are transistors inside the sink, reference, startup and ref_filter blocks, simulated with them.

## Sign-off

`signoff` is a tool that this project needs. It is installed on the machine image, not in this repository, and it runs the benches at every corner, holds each figure to the specification's rows, plants the faults, and prints one verdict on its last line. Only SIGNOFF PASS is signed off. There are three configurations, and CI runs all three:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/needlebias.toml | models | every row of signoff/needlebias.limits.toml (a locked copy) on the whole circuit, with the array extracted, and the project's own rows startup_fast_ramp, loop_pm_startup, xtalk_peak, xtalk_settle, line, line_code0, psrr_low, psrr_high and ripple_shift |
| signoff/mirror_array.toml | analog | the drawn array alone: the kit's KLayout DRC, Magic extraction with netgen LVS, and array_dnl (signoff/mirror_array.limits.toml, locked) on the extracted netlist |
| signoff/needlebias_ss_hot_low.toml | models | the project's own row startup_fast_ramp at the crossing ss_hot_low (ss, 1.08 V, 85 C, wcs), where design review case D9 found the slowest 1 us ramp |

signoff/mirror_array.toml and signoff/needlebias_ss_hot_low.toml end in SIGNOFF PASS, and signoff/needlebias.toml in SIGNOFF OPEN, because the supply rows and the joint crosstalk step are open (run S11). What is open stands in signoff/pending, which CI prints.

The supply benches feed the supply through 1 Ohm and 1 nH and tie the input pins to the IP's own vdd, as the serializer's logic drives them: line (bench/line.py) sweeps the supply at DC, psrr (bench/psrr.py) runs .ac on it, and ripple (bench/ripple.py) puts a 50 mV sine at 10 MHz on it and compares means over whole periods once they have settled. A revision of the circuits that met line and ripple_shift (cascoded PMOS copies, an OTA compensated through a cascode node, a regulated cascode gate for each output) was taken out again because its DC code sweeps did not converge on every mismatch sample; doc/failures.md records it and what failed. The serializer's noise has a seeded stand-in, tools/serializer_noise.py, and a block deck, bench/blocks/serializer_noise.sp (design review case V4).

The planted fault tests/faults/ota_inputs_swapped.patch swaps the OTA's inputs. The loop then latches, and the loop bench reads it as not negative (the return ratio at low frequency is below one), so the loop_polarity row fails. The planted fault tests/faults/group_short_of_units.patch gives the group of code bit 3 seven units in the layout script's table, so that it is drawn with six, and the model then misses the transistors by 14.6% (model_curve). The planted layout fault tests/faults/drain_on_next_track.patch puts the drain via of one unit of group d0_4 on the track of d0_5, and LVS reports the two groups' widths as wrong.

The specification asks for a script of our own that measures the latch-up rule LU.b and the wide-metal spacing rules. The sign-off command's DRC runs the kit's own decks, which hold both rules, so the project writes no second check of them (design review case R13). The array script meets LU.b by construction, with substrate ties below every row of units, so no N+ lies more than about 5 um from a tie, and the kit's deck finds no violation of either rule in the array.

## Commands

The main job, the whole circuit at tt in one transient (start-up, then codes 0, 12 and 31 in both ranges), printing every output current:

```
make main
```

The tests, as CI runs them (pytest of the measurements, the model, the gm/ID lookup and the trim solver, then the three sign-off configurations: signoff/needlebias.toml on every core, and beside it, on one core each, signoff/mirror_array.toml and signoff/needlebias_ss_hot_low.toml, which holds the 1 us ramp at the crossing ss_hot_low; their logs are printed after the first one's):

```
make test
```

`make gds` draws the array (build/gds/mirror_array.gds, remade on every run and never committed) and prints its placement map and the centroid offset of every group, and `make layout-plot` draws doc/plots/mirror_array_layout.png from it. `make sizes` sweeps the kit's sg13_lv_nmos and sg13_lv_pmos into gm/ID tables (tools/gmid.py, written to build/gmid/) and prints every transistor's size with its criterion (tools/size.py). `make plots` reruns the benches behind the plots of doc/datasheet.md (model, noise, loop and startup at tt, and gm at tt, ss_cold and ff_hot).

Three records run outside CI, each a configuration of its own: `make crossings` runs the whole-circuit benches at the crossings of the specification's ranges and `make ramps` the start-up on a 100 us supply ramp (both doc/crossings.md), and `make trim-spread` trims 30 mismatch samples at ss_cold and ff_hot (doc/trim_spread.md). The block benches under bench/blocks/ are plain ngspice decks, run from that folder (`ngspice -b ota_noise.sp`), or at another corner through `python3 bench/blocks/corner.py DECK --corner ff_hot`. A deck that includes the array simulates the schematic one unless corner.py is given `--extracted`, which takes Magic's netlist from build/extracted/mirror_array.spice (made by `make gds` and `signoff extract signoff/mirror_array.toml mirror_array`).

Python packages are listed in requirements.txt (numpy, scipy, pytest, matplotlib, gdstk). Every make target first makes the venv build/venv from it, once, and puts it first on PATH. The configurations start every bench with build/venv/bin/python, so `signoff sim` and `signoff run` typed by hand use the venv too, once a make target (`make venv` at least) has made it. It is made again only when requirements.txt changes. ngspice, KLayout, Magic, netgen, the IHP SG13G2 PDK under $PDK_ROOT, `signoff` and python3 with venv come with the machine image. .ci/run checks for them, fails if one is missing, and then calls `make test`.

## Where the design differs from the architecture

| Item | Architecture | Here | Reason |
|---|---|---|---|
| gmtest pin | not in the port list | replica drain brought out | a production trim needs gm at a pin (design review P1) |
| Miller network | from the OTA's output to B | from pg to B | the same net in the top, but the loop probe between the OTA's output and pg then sees the whole loop |
| reference copy | drain on nmir | drain on a PMOS level shift above nmir | holds the copy's VSD near M3's, which halves its Early-effect error |
| slice cascodes | unit cascodes | twice the output cascode's width | they run at 20 to 60 mV of VDS, and the width takes back the VGS that DIBL and triode add there |
| mirror unit | 55 to 70 um² of gate | 8 / 5 um, 40 um² | a fixed-seed run gives a 1.49% unit sigma, inside the 1.5% budget, and the smaller gate load on nmir helps the range switch settle |
| OTA tail | a PMOS copy on pg into the tail diode | a long PMOS with its gate at vss | the degenerated load cannot carry a tail copied from pg when pg is pulled low (design review D5) |
| compensation | Miller network from pg to B | the same network, and an equal one from pg to A | balances the two core branches while the supply ramps (design review D1) |
| trim step | at most 2.5% of gm | 1.8 to 2.5% | unchanged in bound, widened from 1.6 to 2.2% so the range holds the mismatch spread (design review D3) |
| vcas | a diode on a copy of the unit current | the same diode with an rppd in its source | spreads the unit VDS between the ranges (see above) |
| range-step kick | none | a 0.18 us pulse into nmir on a rising hi | the two high-range slices alone took 1.8 to 2.0 us to settle nmir, against the 2 us stretch row |
| OTA start-up pair | none | a second pair with its own tail and load, on while the bypass gate is high | one pair slewed pg with the filter's 10 pF on it for 3.5 us at ss_hot_low, and a 1 us ramp took 5.07 us there (design review D9) |
| switched groups' cascode bias | vcas | vcas through 100 kOhm onto 1 pF, one node for each output | a 0 to 31 step drew its cascode gates' charge from the shared vcas, which dipped 140 mV and took the other outputs down by 79% (run XT0, schematic, array extracted; design review E7) |
| code switching | minimum switches straight onto the cascode gates | 50 kOhm between the switches and the gates | the array's drain tracks couple up to 15 fF between outputs (Magic's extraction of the array, run XT6, doc/failures.md; design review E7) |
| charge balance on nmir | none | NMOS capacitors on nmir, switched opposite to each group | an off group's units take channel charge from nmir, which moved the other outputs by 13% for up to 1 us (run XT0, schematic, array extracted; design review E7) |

## Files

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block, and the top needlebias.spice (instances and wire loads only). mirror_array.spice is typed out by tools/mirror_array.py. |
| layout/ | the array's gdstk script and its picture |
| bench/ | the sign-off benches: Python command benches that trim the part and write plain ngspice decks, a deck for compliance and one for the array, the CML load (cml_load.spice); bench/blocks/ the block benches |
| signoff/ | the three sign-off configurations, the locked limits, the pending list |
| crossings/, records/ | configurations run outside CI: crossings, the 100 us ramp, the trim spread |
| tools/ | gm/ID sweep, sizing printout, array netlist generator, trim spread summary, plots |
| model/ | the model of errors and noise (doc/model.md); bench/fit_model.py fits it to block simulations and compares it with the transistors |
| tests/ | pytest of the measurements and the model, tests/faults/ the planted faults, tests/cases/ test inputs written here |
| doc/ | datasheet, model, design review, design failures, crossings and ramps, trim spread |
