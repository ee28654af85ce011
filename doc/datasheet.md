# needlebias datasheet

needlebias holds a replica NMOS at gm = 100 uS over process, supply and temperature after one trim at 27 C, and sinks four programmable currents of (4 + code) x 1.25 uA (low range) or four times that (high range). The block diagram, ports and operation are in the README. This sheet gives the measured figures, the trim procedure and the main curves.

Every figure here is from simulation in ngspice on the IHP SG13G2 models. The whole circuit is schematic with junction areas and estimated wire loads, except the unit array (mirror_array), which is drawn and simulated as extracted by Magic, with its wiring capacitance. We mark such figures "schematic, array extracted". Figures from the model are marked "model". Unless a row says otherwise the figures come from run S9, `signoff run signoff/needlebias.toml -j 6` on the commit that gave each sink its own cascode bias and the charge balance on nmir, and the array's own figures from run A2, `signoff run signoff/mirror_array.toml` on the same commit. Corners: tt (tt, 1.2 V, 27 C, typical rppd and MIM), ss_cold (ss, 1.08 V, 0 C, wcs), ff_hot (ff, 1.32 V, 85 C, bcs).

Every bench trims the part first, with the production procedure below at the corner's process and passives and at 27 C, and then works at that code: 8 at tt, 13 at ss_cold and 3 at ff_hot. A mismatch sample is trimmed on its own. The main, startup and rangesw benches load each output with a CML pair of sg13_lv_nmos (16 / 0.5 um) with about 1 kOhm rppd loads to vdd, whose inputs sit 0.225 V under vdd behind 1 kOhm, one of them switching by ±75 mV at 4 MHz with 1 ns edges. Their figures average over whole data periods.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Output voltage (sink compliance) | 0.3 | | 1.0 | V |
| Input levels (code, hi, trim) | vss | | vdd | |

## Replica gm after the 27 C trim

The trim code is chosen at 27 C by the production procedure, then held. Schematic.

| Corner | Trim code | 0 C (uS) | 27 C (uS) | 85 C (uS) |
|---|---|---|---|---|
| tt | 8 | 100.57 | 99.39 | 96.62 |
| ss_cold process, rppd wcs | 13 | 102.23 | 101.00 | 98.10 |
| ff_hot process, rppd bcs | 3 | 100.84 | 99.64 | 96.84 |

Limit 90 to 110 uS. The sixteen codes span 37% of gm in steps of 1.8 to 2.5%, so the residual at 27 C is under 1.25%. Mismatch moves the conductance before trim with a sigma of 1.61 to 1.74% within a corner (run T5; the model's core copies give 1.51 to 1.55%). In 30 fixed-seed samples at ss_cold and ff_hot every die finds its code inside the range, and every trimmed die holds 95.96 to 102.62 uS at 0 and 85 C (run T5, doc/trim_spread.md).

## Production trim

A tester sees only pins, and the output current depends on both R and the NMOS current factor, so the trim reads gm at the pin gmtest instead:

1. Set the die to 27 C and vdd to its value in use. The outputs, codes and range may be in any state.
2. For each trim code 0 to 15, force +1 uA and then -1 uA into gmtest and read its voltage each time.
3. Take G = 2 uA / (V+ - V-). G is the replica's gm plus the drain conductances of its two devices, 3.27% of gm, so the target is G = 103.27 uS.
4. Keep the code whose G lies nearest the target (the lower code on a tie).

bench/trim.py is this procedure, and every bench uses it.

The model gives the same code from one measurement instead of sixteen. Read G at code 8 as in steps 1 to 3, scale it to every code by the trim network's resistances at the corner, G(t) = G(8) x R(8) / R(t), and keep the code nearest 103.27 uS. At tt, ss_cold and ff_hot this gives 8, 12 and 3, against 8, 13 and 3 from the sixteen-code sweep (model_trim, model against schematic, run S9). At ss_cold the target lies only 0.15% above the midpoint of the sweep's G at codes 12 and 13, so the model's small error in R(8) / R(t) tips it to the lower code. doc/model.md has the equations.

## Output currents

Output currents of out0 in the main bench's transient (means of the last microsecond of each state). The four outputs agree to the printed digits without mismatch. Schematic, array extracted.

| Code, range | Nominal (uA) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|---|
| 0, low | 5.00 | 4.876 | 4.477 | 6.438 |
| 12, low | 20.00 | 19.470 | 17.886 | 25.126 |
| 31, low | 43.75 | 42.540 | 39.065 | 54.688 |
| 0, high | 20.00 | 19.442 | 17.914 | 24.821 |
| 12, high | 80.00 | 77.632 | 71.532 | 98.577 |
| 31, high | 175.00 | 169.584 | 156.247 | 215.191 |

The core holds gm, not current, so the current follows mobility over the corners. Only the typical corner is held to the nominal current (main_typical). Every corner is held to its own code-12 low-range current, scaled by code and range (main_corners). In the bench's measuring windows the outputs, data edges included, stay between 0.54 and 0.77 V at tt, 0.38 and 0.60 V at ss_cold, and 0.69 and 0.96 V at ff_hot.

| Figure | Limit | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|---|
| Worst error against nominal (%) | 5 (tt only) | 3.10 | | | schematic, array extracted |
| Worst ratio error (%) | 3 | 0.46 | 0.16 | 2.48 | schematic, array extracted |
| Worst DNL with mismatch, 20 samples a corner (LSB) | 0.5 | 0.212 | 0.236 | 0.166 | schematic, array extracted |
| Output-to-output sigma at code 12, low range, 30 samples (%) | 1.0 | 0.47 | | | schematic, array extracted |
| Compliance, code 31 high range, 0.3 to 1.0 V (%) | 2 (ss_cold) | | 1.69 at 171.3 uA | | schematic, array extracted |
| DNL of the array alone, 20 samples (LSB), runs A2 and A3 | 0.5 | 0.175 | 0.189 | 0.150 | extracted |

Each output-match sample is one die, trimmed at 27 C by the production procedure, and gives one figure: the difference between two of its outputs at code 12 in the low range, divided by their mean, in percent. Sample n takes the pair (n - 1) mod 6 of out0 and out1, out0 and out2, out0 and out3, out1 and out2, out1 and out3, out2 and out3, so 30 samples judge every pair five times. The sigma is the standard deviation (n - 1) of these 30 differences about their mean.

At ss_cold the highest trim code (15) gives 171.3 uA at code 31 in the high range, the nearest the trim can come to 175 uA, so the compliance figure is taken there. The array's own DNL drives the extracted array through the schematic reference slices and cascodes, with each group's drain held where its cascode puts it, and builds every code from the group currents. The array's configuration samples only tt (run A2). Run A3, `signoff sim signoff/mirror_array.toml array --corner ss_cold,ff_hot --samples 20` on the same circuits, gives 0.189 LSB at ss_cold and 0.150 LSB at ff_hot.

## Model

The model (doc/model.md) builds each output's current as (4 + code) units plus the leakage of the off units, from block simulations of the reference, the mirror and the trim network at the same corner. It is compared with the whole circuit's code sweep at the production trim.

| Figure | Limit | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|---|
| Worst error against the transistors, every code of both ranges and all four outputs (%) | 1 | 0.047 | 0.060 | 0.039 | model against schematic, array extracted |
| Trim code against the sixteen-code sweep (codes) | 1 | 0 | 1 | 0 | model against schematic |
| Output-to-output sigma at code 12, low range (%) | | 0.45 | 0.49 | 0.35 | model |
| Sigma of G before trim (%) | | 1.53 | 1.51 | 1.55 | model |
| Dies at an end of the trim range (%) | | 0.00 | 0.04 | 0.01 | model |
| Output noise at 1 MHz near 40 uA, low range (pA/rtHz) | | 6.17 | 6.17 | 5.68 | model |

The model's noise is within 1% of the transistors' in the low range (6.18, 6.21 and 5.74 pA/rtHz) and within 3% in the high range.

## Start-up, loop and supply current

Start-up is the last exit of every output current from its ±1% band, counted from the moment vdd passes 1.08 V on a ramp from 0 V, with each output averaged over one data period of its load. Limit 5 us. Schematic, array extracted. For about 1 to 25 us after the start-up lets go, while the filter's bypass is still closed, the OTA's start-up pair doubles its slew on pg. Held on, it moves the core current by -0.04 to +0.07% (run B1, bench/blocks/boost_offset.sp, at the sign-off corners and the six crossings).

| Ramp, case | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 10 us, hi 0, code 0 | 2.18 | 0.95 | 2.77 |
| 10 us, hi 0, code 31 | 2.19 | 0.96 | 2.80 |
| 10 us, hi 1, code 0 | 2.42 | 1.13 | 3.00 |
| 10 us, hi 1, code 31 | 2.44 | 1.14 | 3.03 |
| 1 us, slowest case | 2.43 | 2.63 | 2.77 |
| 100 us, slowest case (run R4) | 1.04 | 0 | 6.59 (missed) |

At the crossing ss_hot_low (ss, 1.08 V, 85 C, wcs) the slowest 1 us ramp takes 3.34 us (run H2, `signoff run signoff/needlebias_ss_hot_low.toml`, and run X5 at all six crossings, doc/crossings.md); before the start-up pair it took 5.069 us there (run X3).

Each case reads its final current only once the filter's bypass has opened. At ss_cold it opens 19 to 22 us after the ramp ends, so the bench ran every case there again to 40 us past the ramp; at tt and ff_hot 20 us was enough (run S9).

On the 100 us ramp the supply goes on rising for 18 us after it passes 1.08 V at ff_hot, and the low range at code 0 moves with it, because the CML tail rides the supply. That case stays open in signoff/pending (doc/failures.md). Supply sensitivity, DC, with the CML load riding the supply, from 1.08 to 1.32 V at the production trim code (bench/blocks/line_dc.sp): 1.74% at ff_hot in the low range at code 0, 1.41 to 1.47% in the other three cases there (both ranges, codes 0 and 31), 1.72% at tt and 2.26% at ss_cold at code 0 in the low range (run L4, on the circuits of run S9 with the extracted array; the schematic array gives the same 1.7354% at ff_hot, since the extraction adds only capacitance). At ss_cold the ramp ends at 1.08 V, after every output has settled.

The loop is measured with a Tian probe between the OTA's output and pg, at the corner's production code and at trim codes 0 and 15. Limit 55 degrees. The pole and zero are a two-pole, one-zero fit below ten times the crossover, a guide only. Since the ramp-balance network they are a close pair near 0.3 MHz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Polarity | negative | negative | negative |
| DC loop gain (dB) | 51.5 | 50.5 | 50.6 |
| Unity-gain frequency (MHz) | 0.73 | 0.54 | 0.86 |
| Phase margin at the production code (deg) | 90.2 | 90.8 | 87.0 |
| Phase margin, worst of codes 0, production and 15 (deg) | 86.0 | 84.2 | 85.5 |
| Start-up state (bypass held closed, start-up pair on), phase margin at the production code (deg) | 65.4 | 67.3 | 63.0 |
| Start-up state, worst of codes 0, production and 15 (deg), limit 55 | 61.1 | 60.0 | 61.5 |

Supply current at tt, code 31, high range, outputs excluded: 59.56 uA (limit 90 uA). The OTA's start-up pair draws nothing once the bypass has opened.

## Crosstalk between outputs

out1 to out3 hold code 12, each driving its CML pair, while out0 steps from code 0 to 31 and, 4 us later, back to 0, in each range at the corner's production trim code (bench/xtalk.py; rows xtalk_peak and xtalk_settle, the project's own). The peak is the largest deviation of any of out1 to out3 from its own mean over the microsecond before the step, and the settling time is its last exit from ±1% of that mean. Then out0's pair switches at 100 MHz with 0.5 ns edges for 1 us, and the data crosstalk is the shift of the other outputs' means over whole periods against the 0.3 us before. Schematic, array extracted.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Peak, low range, step up / step down (%) | 10 | 3.70 / 4.99 | 3.33 / 5.00 | 4.82 / 4.41 |
| Peak, high range, step up / step down (%) | 10 | 6.79 / 5.18 | 5.27 / 5.62 | 7.55 / 4.65 |
| Settling to 1%, worst of both ranges and both steps (us) | 1 | 0.121 | 0.125 | 0.083 |
| Data crosstalk, out0 switching at 100 MHz, worse range (%) | | 0.0019 | 0.0020 | 0.0019 |

With out0 to out2 stepping together and out3 the victim, out3 moves by 20.07 / 15.59 / 21.71% at tt / ss_cold / ff_hot and is back within 1% after 0.57 / 0.62 / 0.54 us (run S11, the CI run on commit 89184e4, whose array has vss shields between the outputs' drain tracks); that joint step is open in signoff/pending. In run S9, with the single step only, the slowest settling is always the step down in the low range (0.083 to 0.125 us); the other three cases are back within 1% after 8 to 64 ns. Before each sink had its own cascode bias and the balance on nmir, the step up took the other outputs down by 79% and kept them outside 1% for up to 1.04 us at tt (run XT0, doc/failures.md).

## Stretch figures

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output noise at 1 MHz near 40 uA, low range (pA/rtHz) | 10 | 6.18 (code 29, 40.01 uA) | 6.21 (code 31, 39.21 uA) | 5.74 (code 22, 40.36 uA) |
| Output noise at 1 MHz near 40 uA, high range (pA/rtHz) | 10 | 3.80 (code 4, 38.77 uA) | 3.98 (code 5, 40.36 uA) | 3.84 (code 3, 43.01 uA) |
| Range-switch settling to 1%, worst of up and down (us) | 2 | 1.03 | 0.98 | 1.67 |

Noise is from .noise on the schematic with the array extracted, with the bench's own resistors noiseless, at the code whose current on the trimmed part lies nearest 40 uA. After a step to the high range, the range-step kick brings most of the charge that nmir needs, and the rest settles with the gate line's time constant of about 0.45 us. Without the kick the step took 1.78 to 2.04 us (run S5). The charge-balance capacitors on nmir, added against crosstalk, take more charge on the step than the kick was sized for: at ff_hot the outputs are still about 26% low 0.2 us after it and settle in 1.67 us (1.13 us in run S8), while tt and ss_cold take 0.50 us up and about 1 us down. A wider kick overshot at tt and ss_cold (doc/failures.md).

## The drawn array

mirror_array holds the eight reference slices and the 4 x 35 output units, all 8 / 5 um sg13_lv_nmos in one orientation, on a 10 x 15 grid of 6.5 x 10.4 um with a ring of dummies. It is 112.7 x 125.6 um (14,155 um2). Units are placed in point-symmetric pairs, so every group of two or more units, and the set of reference slices, has its centroid on the array's centre, and the four single units sit nearest the centre. Run A2 finds no DRC error in the kit's KLayout decks and an LVS match, and array_dnl is met. The extraction puts about 0.99 pF on nmir, 0.77 pF of it to the substrate and 0.22 pF to the drain nets.

![mirror_array layout](plots/mirror_array_layout.png)

## Curves

Output current against code at tt (out0, no mismatch), transistors and model, from `signoff sim signoff/needlebias.toml model --corner tt`:

![Output current against code](plots/iout_vs_code.png)

Replica gm against temperature after the 27 C trim, at each sign-off corner's process, supply and passives, from `signoff sim signoff/needlebias.toml gm --corner C` for C in tt, ss_cold and ff_hot:

![Replica gm against temperature](plots/gm_vs_temp.png)

Output noise against frequency at tt, from `signoff sim signoff/needlebias.toml noise --corner tt`:

![Output noise](plots/noise_tt.png)

Loop return ratio at tt, from `signoff sim signoff/needlebias.toml loop --corner tt`:

![Loop return ratio](plots/loop_tt.png)

Start-up at tt in the four cases, averaged over the loads' data period, from `signoff sim signoff/needlebias.toml startup --corner tt`:

![Start-up](plots/startup_tt.png)

The plots are made by `make plots` (tools/plots.py) on the commit that gave each sink its own cascode bias and the charge balance on nmir, and the layout picture by `make layout-plot`.
