# Design failures

Each failure met while designing needlebias, with its cause and the fix taken. The runs named are schematic simulations in ngspice on the IHP SG13G2 models.

## OTA held in a second operating point at ff, 85 C

The first OTA load (1.6 / 4 um, the density of M3) let the loop settle with pg at 0.3 V at ff, 85 C. The tail copy on pg sinks more current than one weak load device can supply once pg is low, so both input devices went into triode and the output stayed low.

Fix: the load's W/L is twice the tail copy's (6.4 / 4 um), so one load device can carry the whole tail. The false state was gone at all three corners and at the crossings tried in bench/blocks/loop_ac.sp. We have no proof that no other false state exists; the startup bench runs every corner from a ramped supply to catch one.

## Loop probe behind the Miller network

With Cc and Rz on the OTA's output, a probe placed between that output and pg measured a return ratio whose phase rose with frequency. The local loop from the output through Cc to b and back to the OTA's input stays closed behind the probe, so the probe saw only part of the loop.

Fix: Cc and Rz hang on the OTA's pg port. In the top both ports are the same net, so the circuit is unchanged, and the probe of the loop bench now sees the whole loop.

## Off cascodes leaking at ff, 85 C

With unit cascodes of L = 1 um, an off cascode leaked 141 nA at ff, 85 C, which added 4.4 uA to a low-range output at code 0. Longer devices of this kit have a lower threshold.

Fix: unit cascodes of minimum length (3 / 0.13 um), which leak 3.6 nA each there.

## Outputs 7% high at the typical corner

The first whole circuit at tt, trim code 8, gave 21.46 uA at code 12 in the low range against 20 uA, so main_typical (5%) missed at 7.3%. Two causes added up. M1 ran at gm/ID 9.6, so the core carried 10.5 uA at gm = 100 uS. The reference slice cascodes were out of saturation (below), which put another 2% on the outputs.

Fix: M1, the four M2 units and the replica diode went from 1.8 to 1.92 um, which gives gm/ID 10.0 and 9.975 uA, and R was lengthened to keep code 8 the typical code. The reference fix is below. main_typical is now 1.3% (run S1).

## Reference slice cascodes out of saturation

A slice cascode's drain is nmir, one unit VGS above vss, which is only 0.15 to 0.22 V in the low range at tt and ff_hot, because the 10 / 6 um unit runs deep in weak inversion and this kit's NMOS threshold is low. The cascodes went into triode and the reference units sat up to 50 mV below the output units. The unit's current still rises 3.5 to 5% per 100 mV of VDS, so the outputs ran 1.5 to 5% high and the range ratio at ff_hot fell to 3.89.

Fix: the slice cascodes are twice the output cascode's width, which takes back the VGS that DIBL and triode add at 20 to 60 mV of VDS, so reference and output units see nearly the same VDS. The cascoded-diode reference of the needlebias architecture (section Operation) needs the unit's VGS to exceed its own VDSAT plus the cascode's, and that does not hold here at every corner. At ff_hot the low range still reads about 1.5% high, which leaves main_corners at 2.5% against 3%.

## Reference copy off by its Early voltage

The reference PMOS copy had its drain on nmir (0.22 V) while M3's sits at node A (0.42 V), and with an Early voltage near 23 V this put about 1% on every output.

Fix: a PMOS level shift with its gate at vss sits between the copy and nmir, so the copy's drain is at 0.59 V. The copy now runs 0.6% under M3.

## Core held low while the supply ramps

With a 4.1 pF Miller capacitor, pg had to follow the 10 us supply ramp through the capacitor, and the OTA needed about 11 mV of offset to supply that current. The core current stayed 10 to 15% low until the ramp ended, and the slowest start-up case took 3.5 us.

Fix: 2.5 pF, which still gives 66 degrees of phase margin at ff_hot. The slowest case is now 3.1 us (run S1).

## A latched loop read as negative

With the OTA's inputs swapped (the planted fault), the core latched with the OTA against a rail. The loop bench's operating point was that latched state, where the return ratio at low frequency was small (-7.7 dB) and positive, so the polarity figure read 1 and the fault passed loop_polarity.

Fix: the loop counts as negative only when its return ratio at low frequency is positive and above one. A regulated core shows 49 to 50 dB there, and the latched one now reads 0.

## Noise bench reading its own sense resistor

The noise bench read out0's noise across its 100 Ohm sense resistor, and that resistor's own thermal noise (12.9 pA/rtHz) was in the figure.

Fix: the bench's resistors are noiseless (`noisy=0`). The IP's rppd resistors still contribute thermal noise, which bench/blocks/noise_rppd.sp checks against sqrt(4kTR).

## Core noise on the outputs

With the bench fixed, out0 still showed 21.7 pA/rtHz at 1 MHz and 40 uA at tt in the low range. About 93% of the power came from the core (M4, M1, M3, R and the M2 units) and the OTA, mirrored into the reference.

Fix: a low-pass of 80 kOhm and 10 pF (pole near 0.2 MHz) between pg and the reference PMOS gate, in the block ref_filter. Its capacitor returns to vdd so the gate rides the supply ramp. The start-up's own 5 uA kick on pg could not move 10 pF in time (5.9 us at ss_cold), so the filter has its own kick, enabled by the start-up's release signal. A kick straight to vss leaked 4 nA at ff_hot and moved every output by 0.2 to 0.3%, so a PMOS holds the kick stack at pg after release. The figure is now 8.4 pA/rtHz at tt (run S2). At ff_hot it is 10.7, 7% over the stretch limit, and what is left comes from the reference copy, the reference units and the output's own units.

## Range switch settling in 2.8 us

After a range step nmir must move about 0.08 V, and in the high range the 10 uA reference charges the whole gate line through two slices only. With the 10 / 6 um unit the time constant was about 0.6 us at ff_hot, and the 1% settling took 2.8 us against the 2 us stretch limit.

Fix: an 8 / 5 um unit, with less gate on nmir. It still holds the unit sigma at 1.49% in a fixed-seed run, and the range switch now settles in 1.85 to 1.90 us (run S2).

## Low range high at ff_hot

After the slice cascodes were widened, the low range at ff_hot still read about 1.5% high, because the output units sat above nmir in VDS (0.183 V against 0.172 V), and main_corners stood at 2.48%. At the crossing ff, 1.32 V, 85 C with rppd at wcs it reached 3.19%, over the limit.

Fix: the vcas diode has a 15 kOhm rppd in its source, so the unit VDS is 0.14 V in the low range and 0.24 V in the high range at tt. main_corners is now 1.48% at ff_hot (run S2). A shorter unit (L = 3 um) was tried on the way and dropped, because it cut the output resistance and compliance at ss_cold rose to 2.3%.

## Trim range too narrow for mismatch

In 30 fixed-seed samples at ss_cold, 6 dies trimmed to code 15 and 2 of them needed more; at ff_hot 3 dies trimmed to code 0 and 1 needed less (run T0, doc/trim_spread.md). Before trim the replica's conductance spread with a sigma of about 3% within one corner, while the corner codes 13 and 2 left only two codes of room. Most of that spread was the threshold mismatch between M1 and the M2 units (1.92 / 1 um), which the loop turns into 0.9% of gm per mV. The target G/gm of 1.0405 was also about 0.4% high.

Fix: M1, the M2 units and the replica's NMOS are 3.7 / 2 um, four times the gate area at the same gm/ID, and the trim segments are 218 Ohm, so the codes span 37% of gm with steps of at most 2.5%. The fixed part of R leaves about 6% beyond the ss_cold and ff_hot codes, and the target G/gm is 1.0308, read from the gm bench at the three corners (since corrected to 1.0327, see the replica gm read high, below). The spread is now 1.6 to 1.7%, and no die of 30 reaches an end of the range at either corner (runs T1 and T2).

## Filter released before pg had settled

On a 1 us supply ramp at ss_cold the slowest output settled 5.18 us after vdd passed 1.08 V. The start-up lets go when nb passes 0.3 V, while pg is still moving, so the filter's kick on pgf ended about 0.25 us after it began. The rest of the ramp lifted pgf through the 10 pF that returns to vdd, to 0.62 V against a final 0.45 V, and it then relaxed through 80 kOhm while the reference PMOS was starved.

Fix: an NMOS bypass from pg to pgf that stays closed after release. Three forms failed on the way. A minimum-length pass gate could not conduct at ss, 0 C with pg near 0.45 V, and pgf lagged by 50 to 80 mV. A bypass opened by an inverter about 1.4 us after release opened while pg was still a few mV off, and pgf kept that error for about 1 us. A gate capacitor returned to vss held the gate at its release-time voltage while pg rose on a slow ramp, so the switch opened almost at once. The bypass is now one 5 / 0.5 um NMOS whose gate is set to vdd while the start-up is active and let down by a 20 to 50 nA copy of the core current into 1 pF returned to vdd, so it opens 1 to 25 us after release. The slowest 1 us ramp now settles in 3.1 us.

## Load noise of the OTA

The 6.4 / 4 um OTA load ran at gm/ID 13 against the pair's weak inversion, and at 1 MHz its noise equalled the pair's (ratio 1.01 at tt).

Fix: 103 kOhm of rppd in each load source, which cuts the load's gm to about 6 uS (ratio 0.37 at 1 MHz, 0.07 at 1 kHz). Two forms failed on the way. With the tail still copied from pg, the degenerated load could not carry the tail when pg was held low, and the OTA pulled pg further down, which brings back the false state of the first OTA. A tail fed from vdd through rppd, together with the rppd loads, left ngspice unable to find the operating point at ff_hot in the noise bench's code sweep. The tail is now fed by a 0.6 / 10 um PMOS with its gate at vss. With pg held anywhere from 0 to 0.6 V the OTA still pushes at least 1.4 uA into pg (bench/blocks/ota_tail.sp).

## Core held low on a slow supply ramp

On a 100 us ramp at ff_hot the high-range outputs settled in 5.6 us. While the supply ramps, pg follows it, and the Miller capacitor pours C dV/dt (33 nA) into B alone. M2 then carries more than M1, and the core ran 0.5% low until the ramp ended.

Fix: an equal rppd and cap_cmim network from pg to A, so M1 takes the same current and the branches stay balanced. The error at the end of the ramp fell from 0.51% to 0.10%, and the loop's phase margin rose to 84 to 86 degrees at its worst trim code. The crossover fell to 0.53 to 0.86 MHz, and start-up still settles within 3.1 us on 1 and 10 us ramps.

## Low range moving with the supply at ff_hot

On the 100 us ramp at ff_hot the low range at code 0 settles 7.1 us after vdd passes 1.08 V (run R1, doc/crossings.md). The supply goes on rising for 18 us after that, and with a CML load the output node rides it (0.67 to 0.89 V). The output's current then rises by 1.73% between 1.08 and 1.32 V. Run L1 shows it: bench/blocks/line_dc.sp, a DC sweep of the supply with the CML loads, run through bench/blocks/corner.py at each corner's production trim code (3 at ff_hot, 8 at tt, 12 at ss_cold), as in `python3 bench/blocks/corner.py bench/blocks/line_dc.sp --corner ff_hot --set trim=3 --set hi=0 --set code=0`; the array is the schematic one there, which in DC is the same as the extracted one, whose extraction adds only capacitance. The unit drain of the base group rises by 16.8 mV: 7.5 mV of it is vcas, which follows the supply because cas_bias senses the unit current with an uncascoded copy whose drain sits one PMOS VSG below vdd, and the rest is the minimum-length cascode's gain of about 24. The 31 off cascodes leak 2.2% of the output at 1.08 V, and 0.44% of the change is that leakage rising with their drain: with the off cascodes taken out of a copy of the sink, code 0 moves by 1.29% for the same rise of the unit drain. So in this kit's models the 8 / 5 um units, in weak inversion at 85 C, still move by about 0.08% for each mV of drain voltage at 0.16 V. The other three cases at ff_hot move by 1.41 to 1.47%. At code 0 in the low range tt moves by 1.72% and ss_cold by 2.17% over the same span, but their supplies end at 1.2 and 1.08 V, so their own ramps cross half of it or none.

Three attempts, each the same deck on a copy of the cells with one change, at ff_hot (run L1):

1. Every cascode, the slice cascodes and the vcas diode at L 0.2 um. The leakage grew threefold, and the drain's rise fell only from 16.8 to 15.3 mV, because vcas still moves. Code 0 low range moved by 2.38%, worse.
2. Thick-oxide sg13_hv_nmos output cascodes (3 / 0.45 um), with the slice cascodes and the vcas diode of the same kind and length (the deck then also loads the kit's thick-oxide corner library). The leakage falls a hundredfold and code 0 low range moves by 1.05%, but vcas must sit at 0.91 V at ff_hot and 0.97 V at ss_cold in the high range, which the PMOS copy of cas_bias cannot reach from 1.08 V: vcas then rises by 88 to 94 mV with the supply, and code 31 high range moves by 2.19% at ff_hot. The specification also holds the circuits to sg13_lv devices, so this form would not stand even with the headroom.
3. A cascode on the cas_bias sense copy (4.8 / 0.13 um, gate at vcas, with a 0.15 / 10 um PMOS around it so that cas_bias cannot rest with no current), so that vcas holds still. vcas then rises by 2.2 mV, but code 0 low range still moves by 1.73%. The reference slices' unit drains had risen by 3.3 mV with vcas and now rise by 1.1 mV; a higher reference drain lowers nmir, so the rise of vcas had been taking away about as much as it added at the outputs.

What is left is the output cascode's gain on a unit whose current follows its drain. A gain-boosted cascode on each output, with the groups switched at the unit drains below it, would raise the output resistance by the booster's gain. That is a change of the sink's architecture, which gets its own review, and it was not made here. The row stays listed in signoff/pending with its best figure. With the OTA's start-up pair of case D9 in place, the same deck at ff_hot gives 1.74% (run L2), and the 100 us ramp takes 7.184 us (run R3).

## A DC sweep 15 to 50 times slower on the extracted array

With the extracted array, the dnl bench's code sweep took over 10 minutes a sample, against 40 s on the schematic. The sweep used KLU, and the extracted array's coupling capacitors, which carry nothing in a DC sweep, still enter KLU's matrix, where every point then went through slow gmin stepping.

Fix: the sweep uses ngspice's default solver, which takes 6 s for six points with the extracted array and its capacitors.

## Bench figures

The main bench with CML loads took 2.5 minutes a corner at a 100 ns data period, so the data period is 250 ns and every average spans whole periods. A plain mean of ngspice's points weighted the edges, where the points crowd, so averages are time-weighted. signoff takes one value a sample for a sigma row and refuses a second, so output_match judges one pair of outputs a sample, in turn.

## A mismatch sample stuck in gmin stepping

In the first whole run with the new OTA and filter, the dnl bench's code sweep of one sample at ss_cold ran for over 13 minutes, with every point in gmin stepping, and a variant with fewer gmin steps failed to find the operating point at all. The circuit now has nodes that carry only tens of nA, such as the bypass gate of ref_filter and its let-down bias.

Fix: the sweep runs with rshunt = 10 GOhm from every node to ground. That sample then takes 44 s, and the currents move by under 0.06%.

## Model noise 30% high

The first fit of the model gave 10.0 pA/rtHz at 1 MHz near 40 uA at tt, against 7.72 from the noise bench. It mirrored the reference side's noise to the output at its DC gain, but the gate line nmir, with the gates of all 148 units on it and only the slices' diodes to drive it, puts a pole near 1 MHz.

Fix: the mirror block also runs a small-signal analysis at code 12 in each range, and the model scales the reference side by the mirror's gain at 1 MHz against its gain at DC (0.65 in the low range and 0.38 in the high range at tt). The model now reads 6.90 pA/rtHz, 11% under the transistors.

## A bench that shadowed the model

The model's command bench was first called bench/model.py. The tests put bench/ first on the path, so `import model` found the bench, which then imported itself half loaded. It is now bench/fit_model.py.

## Replica gm read 0.2 to 0.3% high

The gm bench read the replica's gm at the middle point of a DC sweep of the forced current from -1 to +1 uA. A sweep point starts from the one before it, and at ngspice's default reltol its solution kept about 0.4 mV of error at gmtest. The gm read there was 0.28% above that of a fresh operating point at 0 C and 0.21% above at 27 C, and the trim target G/gm = 1.0308 had been taken from it. The trim search's conductances are not affected: with reltol = 1e-6 they move by under 0.05%.

Fix: gm is read from a fresh operating point, which agrees with reltol = 1e-6 to the printed digit. G/gm is then 1.0325 at tt, 1.0324 at ss_cold and 1.0332 at ff_hot, so the target is now 1.0327 (103.27 uS). With it ss_cold trims to code 13 instead of 12, which leaves that die 1.0% above 100 uS at 27 C instead of 1.3% below it.

## Range switch settling in 2.04 us at ff_hot

After a step to the high range two slices alone must lift nmir, with its 60 to 70 pF of unit gates, by about 0.1 V. That is a time constant of about 0.45 us at ff_hot, and the outputs started 68% low, so the 1% settling took 1.78 to 2.04 us over the three corners, against the 2 us stretch limit.

Fix: a range-step kick in the reference block. A rising hi, delayed by an rppd into a cap_cmim and taken through a NAND, gives a pulse of about 0.18 us that turns on a 1 / 1.5 um PMOS into nmir. The outputs then start within -6 to +9% of their final current, and settle in 1.13 to 1.17 us. Two forms failed on the way. A copy of the reference PMOS on pgf, switched into nmir, coupled the switching into pgf, whose filter then took 0.8 us to recover, and a wider copy gave less charge, not more. A 1 / 1 um PMOS overshot by 32% at tt and ss_cold.

## Start-up slewing pg at ss_hot_low

On a 1 us supply ramp at the crossing ss_hot_low (ss, 1.08 V, 85 C, wcs) the slowest output settled 5.069 us after vdd passed 1.08 V (run X3), over the project's 5 us. The start-up lets go at about 0.5 V of the ramp. The rest of the ramp lifts pgf through the filter's 10 pF, which returns to vdd, and with it pg, since the bypass still holds them together: at the end of the ramp pg sat 0.3 V above its final 0.41 V. The OTA, on one tail, then pulled pg down at about 0.05 V/us. pg reached its final value 3 us after the ramp ended, and the current overshot by 4% before it settled (the run X3 deck of the high range at code 0, run again with pg, pgf and the OTA's nodes saved).

Fix: a start-up pair in the OTA, driven by the bypass gate, which is now a port of ref_filter. While the gate is high, a second NMOS pair on the same inputs, with a copy of the tail and a load of its own, pulls on pg as well, so the slew doubles. It is a whole OTA of its own, so it adds only its own small offset, and it fades as one as the bypass opens. Its switch sits in its tail and is off with the gate at vss. Three forms failed on the way, each on a copy of the cells:

1. Twice the tail source, always on (1.2 / 10 um): 3.37 us at ss_hot_low, but the noise bench's DC code sweep at tt then needed ngspice's transient fallback, and at ss_cold it ran for over 5 minutes before it was stopped (run X3, doc/crossings.md).
2. Twice the tail only while the bypass gate is high, through a switch into the tail diode: 3.375 us at ss_hot_low, and 2.49 to 2.65 us at the sign-off corners. But the extra current dropped the load's diode side by 0.13 to 0.22 V, and the offset that left held the outputs 0.25 to 0.47% high at the nine corners, tt, ss_cold, ff_hot and the six crossings, until the boost let go, up to 25 us after release (a whole-circuit operating point with the OTA's boost port held high and low, on a copy of the cells, run B0).
3. Three tails, with one more unit of the tail source into each side of the load, so the loads' current stays put: the three sources on one gate, held at vss by a minimum inverter from the bypass gate. With it held on the outputs moved by only -0.19 to +0.08% (run B0, with the tail's two units drawn as one 1.2 um device), and the slowest 1 us ramp at the crossings took 3.346 us, at ss_hot_low (run B3, the crossing configuration's startup and startup_fast benches on that form). But in run S7, the sign-off configuration on that form, 15 of the 20 mismatch samples of the dnl bench at ff_hot, and the noise bench at ff_hot, needed the transient fallback in their DC code sweeps. On a copy of one such sample's deck, the sweep converged in 29 s with the three sources' gates tied to vdd, and in 33 s with the inverter left out and each source switched by an NMOS on the bypass gate itself. So it was the inverter, with its gain on a gate that carries only nA, turning the three sources, that the operating point could not get past; why, was not looked into further. The NMOS switches were not kept either: those that feed the load have their sources at pg and at its diode side, 0.4 to 0.8 V. At 1.32 V that leaves them 0.5 to 0.65 V of gate drive against a threshold raised by the same 0.7 to 0.8 V of source to bulk, so they would let go long before the tail's switch, whose source sits near 0.2 V.

The start-up pair has no inverter: its switch is an NMOS on the bypass gate, off at vss, and that sample's sweep converges in 37 s with it. Held on, it moves the core current by -0.04 to +0.07% at the nine corners (run B1, bench/blocks/boost_offset.sp at each corner's production code), its tail is 0.997 to 0.998 of the main tail, and its switch drops 1.5 to 3.2 mV. Held on, it leaves the loop a phase margin of 99.5 to 104.9 degrees at the sign-off corners, with the crossover at 1.09 to 1.71 MHz (run B2, the loop bench on a copy of the top with the boost port tied to vdd). The slowest 1 us ramp at ss_hot_low settles in 3.134 us (run X4).

## A block deck with the top's old port lists

Run S7 failed the model bench at every corner with "Too few parameters": bench/fit_model.py wrote its reference block's instance lines by hand, and still gave the OTA and the filter the port lists they had before the bypass gate became a port. Fixed first by hand; the reference block and the 30 core copies now take those lines from circuit/needlebias.spice itself (`top_instances`, with vss and hi renamed to ground, and each copy's own loop nets), so they follow the top as its ports change. The decks they write are the same as before, line for line, and the model bench's figures at tt equal run S8's.

## Outputs disturbing each other

With out1 to out3 at code 12 and every output driving its CML pair, a step of out0 from code 0 to 31 took out1 down by 79% for 1 to 2 ns at tt (76% in the high range), and kept it outside 1% for 0.52 us (1.04 us in the high range); the step back gave +13 to +17% (run XT0, the xtalk bench at tt on commit 7a70ec8). Two causes added up. The newly switched cascode gates drew their charge from the shared vcas, which has only its wire load and the cascode gates on it, and it dipped by 140 mV. And the units of a group that turns on leave VDS = 0 for saturation, where a weak-inversion unit holds about half the channel charge. That charge went onto nmir, which rose by 6 mV (+13% on every other output) and relaxed with the gate line's time constant of 0.2 to 0.4 us. The step back does the opposite.

Fix, in the sink: the switched groups take their cascode bias from a node of the output's own (vcas through about 100 kOhm, with 1 pF to vss), and the always-on base group stays on the shared vcas. An rppd of about 50 kOhm into each group's cascode gates makes its unit drains move in 5 to 10 ns rather than 1 ns. NMOS capacitors on nmir, one 6.4 / 5 um for every two units of a group, have their channel on while the group is on and off while it is off, so they give back the charge that the units take and follow the units over range and corner. The worst deviation is now 5.6 to 7.5% and the outputs are back within 1% after 0.08 to 0.13 us at the three corners (run S9). The forms that failed, each the xtalk bench's deck on a copy of the cells, at tt and in the low range unless said (runs XT1 to XT9):

1. A 2 pF cap_cmim on the shared vcas: 41.9% (XT1). A decoupling capacitor alone would take tens of pF, and the nmir part stays.
2. The reference slices' cascodes on a filtered bias of their own: 81.0%, 0.51 us, no better (XT2). The slices were not the path.
3. A filtered cascode bias for each output and for the slices (100 kOhm, 2 pF): 23.3% and 0.49 us, 25.1% and 1.07 us in the high range (XT3). The vcas dip was gone, and what was left was nmir's kick from the units' channel charge. Steering out0's off groups into vdd through a second cascode each, so that no unit ever leaves saturation, brought that to 7.5% and 9 ns (XT4). That confirmed the cause, but a steered sink draws its full-scale current at every code, up to 0.6 mA for four outputs at code 0 in the high range, so it was not taken.
4. Balance capacitors whose source and drain swing from vss to vdd with the code inverter: their overlap charge put nmir 4 mV the other way, with a 31% spike on the step down (XT5).
5. The swing reduced to the base drain d0, with the cascode gates switched in 1 ns: 12.3% in the low range and 18.2% in the high range, from the out0 drain tracks that run beside out1's in the array (up to 15 fF to a 70 fF track) as they moved by 0.1 V in 2 ns (XT6).
6. The gates slowed to 25 ns but the capacitors still switched at once, so they took their charge 20 to 40 ns before the units gave theirs: 9.9% (XT7). Switching the capacitors' pull-down from the slowed gate instead made them late, and the outputs took 0.58 us (XT7).
7. One wide capacitor per group, 3.2 um of width for each unit: under-balanced, 0.30 us and 0.53 us in the high range (XT8). The capacitor's VT follows its width, so the capacitors are now 6.4 um wide, near the unit's 8 um.
8. The final form with a 0.5 / 1 um pull-down: 5.5% and 0.12 us at all three corners, but at ff_hot its leakage ran from d0 through the base cascode into the output and added 17 nA at code 0 (0.27%, run L3 on a copy of the sink). The switches are now of minimum length, whose threshold is the highest in this kit, with 15 kOhm of rppd in the pull-down for the timing, and they add under 1 nA (XT9).

Two checks on the way showed that each part is needed. Without the slowed cascode gates (with 2 pF and 8 um capacitors) the outputs moved by 17.7% in the low range and 22.1% in the high range, and with the slowed gates on the shared vcas instead of each output's own bias by 68% (XT9).

### What the charge balance costs the range step

The balance capacitors are more gate on nmir, and the range-step kick was sized before them. At ff_hot the step to the high range now settles in 1.67 us against 1.13 us in run S8 (stretch row range_settle, 2 us), with the outputs still 26% low 0.2 us after the step; at tt and ss_cold it takes 0.50 us, the step down 0.98 to 1.12 us (run S9). The same cells without the balance capacitors give 1.07 us at ff_hot (run K2). A kick PMOS 1.2 um wide instead of 1 um brought ff_hot to 1.33 us but overshot tt and ss_cold by 5%, which then took 1.39 us (run K1), so the kick stays at 1 um and the row is met with 0.33 us to spare. The same capacitors filter the reference's noise on nmir: the output noise at 1 MHz near 40 uA at tt is 6.18 pA/rtHz, 7.29 without them (run K2) and 7.72 in run S8.

## Record times that did not rise

One run of the xtalk deck at ff_hot failed its average with "time must rise": wrdata writes six digits, so two points 10 ps apart at 42.1855 us came out equal. Every transient bench now sets `numdgt=12` before it writes its record.

## A sign-off run outside the venv

The first try of run S9 was started by hand, without a make target, and its benches took the python3 of the shell, which has NumPy but not SciPy: the model bench failed at every corner with "No module named 'scipy'", so model_curve and model_trim gave no value and the run ended in SIGNOFF FAIL. Every configuration now starts its benches with build/venv/bin/python, which a missing venv fails at once, and S9 was run again.

## The crosstalk bench at a slow, cold crossing

In run X5 the xtalk bench gave no value at ss_cold_high (ss, 1.32 V, 0 C, wcs): the filter's bypass opened 33.3 us into the run, and the bench, whose first step is at 34 us, asks for it a microsecond before. It failed, as a bench must when its record cannot show a settled part. A range whose bypass is still closed then now runs again with its steps, data and end 30 us later, then 90 us later, and the bench fails only after that (tests/test_xtalk.py). Run X5b gives that crossing's figures.

## The ripple bench's operating point at ss_cold

The ripple bench starts its transient from the operating point, with every output driving its CML pair and the transient benches' options (gear, reltol = 1e-4). At ss_cold that operating point failed gmin and source stepping, and ngspice fell back to a transient one, which the bench rejects. The psrr deck of the same state, with the outputs held, converged.

Fix: the three supply benches run with rshunt = 10 GOhm, as the dnl bench does. The operating point at ss_cold then takes 2.5 s, and the ripple figure at tt moves from -0.5669% to -0.5673%. In the line bench rshunt adds about 0.01 points (1.789% against 1.779% at tt, code 12, low range), and psrr_low by 0.002 points (2.7257% against 2.7235% at tt).

## Several outputs stepping at once

When out0, out1 and out2 step together from code 0 to 31 and back while out3 holds code 12 (the joint step of the xtalk bench), out3 moved by 19.7% in the high range and 10.3% in the low range at tt, and took 0.58 us to settle. A copy of the bench's deck at tt that also saves nmir, vcas, the outputs' own bias nodes, the drain tracks and the output nodes shows three parts:

1. High range, step up. nmir rises by 14.8 mV at 10 ns and is back by 50 ns. The units give up their channel charge while their drains rise, within 5 to 10 ns, and the balance capacitors, pulled down through 15 kOhm, take theirs 10 to 20 ns later. With the 5 kOhm pull-down below, holding vcas still (a diagnostic copy only, an ideal source behind a 3 us filter) leaves the high range's peak at 11.9% against 11.5%, so nmir is the path there.
2. Low range, step up. The three stepping outputs' own bias nodes dip by 80 to 110 mV, and their recharge through 100 kOhm pulls the shared vcas down by 23 mV within 5 ns. The victim's base cascodes sat on vcas and passed the dip to the output (-10% at 5 ns).
3. Step down, both ranges. out3 moves by 12.8% (high) and 9.7% (low) within 2 to 3 ns. With the schematic array instead of the extracted one this falls to 9.2% and 4.7%, so about half comes from the drain tracks. The largest couplings into out3's tracks are from d2_5 (21 fF to d3_0 and 20 fF to d3_4), and a group's drain falls within 1 to 2 ns once its cascode turns off, because its own units discharge it.

Each form below is the same deck on a copy of the sink at tt, with the peaks of the joint step up and down in the high range, then up and down in the low range:

| Form | High up | High down | Low up | Low down |
|---|---|---|---|---|
| as built | 19.7 | 12.8 | 10.3 | 9.7 |
| balance pull-down 5 kOhm instead of 15 kOhm | 11.5 | 12.8 | 14.4 | 9.7 |
| pull-up to d0 through the same 15 kOhm as the pull-down | 19.2 | 19.2 | 9.2 | 15.7 |
| the same with 5 kOhm | 11.3 | 14.6 | 13.9 | 12.6 |
| base group on the output's own bias | 19.1 | 13.0 | 8.8 | 10.4 |
| base group on its own bias, pull-down 5 kOhm (kept) | 11.2 | 13.0 | 9.9 | 10.4 |
| the same with 7 kOhm | 13.4 | 13.0 | 8.4 | 10.4 |
| kept form with a 1 um pull-up switch instead of 0.3 um | 11.0 | 16.5 | 10.0 | 12.7 |
| kept form with 50 kOhm in series with the cascode gates' pull-down | 10.2 | 16.2 | 10.0 | 13.7 |
| the same with 150 kOhm | 8.4 | 20.7 | 10.3 | 17.5 |

A faster pull-down fixes the high range but makes the low range worse, because there the units give up their charge later and the vcas dip, which had partly offset the rise of nmir, is left alone. Moving the base group onto the output's own bias removes the vcas dip from the victim. A slower pull-up, a wider one or a slower turn-off of the cascode gates all make the step down worse. On a step down the balance capacitors seem to have to give their charge back just as the units take theirs, within 1 to 2 ns, and any lag shows on nmir (-15 mV with 15 kOhm in the pull-up).

The kept form, run through the xtalk bench at tt, gives a joint peak of 12.98% (19.73% before) and a single-step peak of 5.24% (6.79%). The row xtalk_peak still misses at 10%. The joint step now takes 0.631 us to settle in the low range instead of 0.580 us, because a faster balance leaves a little more of the slow tail on nmir there. The single step still settles in 0.121 us, and the data crosstalk is 0.0022% (0.0019% before). The range step at tt takes 1.018 us, which is no slower than before. What is left is the step down, in both ranges, together with nmir's rise in the high range. Both need the balance capacitors to follow the units within a nanosecond or two, or a drain that falls more slowly when its group turns off, together with a balance that follows it.

## The core and the reference copy following the supply

The sections from here to "Regulator phase margin" describe the supply form, a revision of the circuits that met the rows line and ripple_shift and came within 0.02 points of psrr_low, and that was taken out of the product again at the end (last section of this file). With every output held at 0.6 V, the outputs rose 1.02% at tt and 1.53% at ss_cold from 1.08 to 1.32 V (bench/blocks/line_paths.sp, a DC sweep that also prints the core current, the OTA tail, the reference copy and the nodes between them, at each corner's production code). Three paths added up, each found by taking it out on its own:

1. The trim switches' gates are the trim pins, at vdd. As the supply rose, the closed switches' resistance fell and gm rose by 0.45% at tt and 0.87% at ss_cold (the same sweep with the trim pins tied to a fixed 1.2 V). The switches are now ten times wider, under 1% of their segment at 1.08 V, ss, 0 C.
2. The OTA's tail came from a long PMOS with its gate at vss and rose 62% over the span, and the OTA's offset moved with it. The tail is now fed by a fifth of M3 on pg, with the long PMOS below it as a bound for the start-up (6 to 13% over the span). The core then moved 0.11 to 0.15%.
3. The reference copy's drain was held at a fixed height above vss by a level shift, so its VSD took the whole supply, while M3's drain sits at nb, 0.2 V lower, where the Early effect is weaker: the copy rose 0.3% more than the core. M3, M4, the replica's PMOS and the copy now have the same PMOS cascode on a shared gate pcas, set by a copy of M1 into a small PMOS diode. Cascoding M3 alone moved the core by 1.8% (M3 and M4 must see the same VSD), and the cascode on M4 raised B's impedance, which left the loop's start-up state 55 degrees at tt until the nulling resistor went from 62 to 83 kOhm.

The first pcas bias followed the supply by only 68%: its bleed from vdd, there so that pcas exists before nb rises, carried a third of the bias and doubled over the span. A smaller diode then put pcas at 0.1 V, where the copy of M1 left saturation (33%). The kept form (diode 0.4 / 5 um, copy 0.74 / 4 um, a 100 um bleed) follows it by 84%. With the outputs held the line is then 0.15 / 0.19 / 0.18% at tt / ss_cold / ff_hot.

pcas sits near vdd until the core conducts, and on a 1 us ramp the cascodes then held M3 back while the start-up pulled pg ever lower: pg reached 0.86 V under vdd and the outputs rang for 2 us. The start-up now holds pcas at vss while it is active.

## Outputs riding the supply: the unit drains

With each output driving its CML pair, the tail rides the supply and the output rose 0.8 to 0.96% more than with the output held (line_paths.sp with held=0, codes 12 low and 31 high). The output unit's drain rose 17 mV in the low range and 30 mV in the high range against 6 and 10 mV for the reference slices, through the minimum-length cascode's gain of about 20. Longer and thick-oxide cascodes had failed before (section "Low range moving with the supply at ff_hot").

The supply form gave each output's cascode gates an amplifier of its own (circuit/cas_reg.spice) that holds the base group's unit drain at the drain of reference slice 0. The line with the CML pairs riding is 0.09 to 0.17% at the three corners (line_paths.sp), and the main bench's error against nominal fell from 3.1% to 0.65% at tt, since the output units now sit at the reference units' VDS. Two forms failed on the way:

1. The four amplifiers' reference inputs on r0 itself. A step on one output swings its amplifier's tail, and the input devices' gate capacitance carried it onto r0 and into every other output: the xtalk bench's single step gave 14.5% and the joint step 38.6% at tt. Each amplifier now sees r0 through about 200 kOhm and 0.5 pF: 5.8% and 14.2%.
2. The amplifier alone on the output's 1 pF, slewing it at 0.35 V/us after start-up, so the outputs overshot by 46% and rang until 4.3 us after the ramp began. About 100 kOhm from vcas, the output's former bias, now brings the node up with the supply, and the amplifier holds it within millivolts of vcas once settled.

## Ripple rectified at pg

A 50 mV ripple at 10 MHz moved every output's mean by -0.57% at tt (the ripple bench). pg followed the ripple by only 74% while pgf, whose capacitor returns to vdd, followed it fully, so M3 and M4 rectified the VSG ripple left between them and the loop moved pg's mean to hold the core current. With the cascodes and the regulated outputs it was -0.34%, and 2 pF from pg to vdd brought it to -0.13% (ripple bench at tt on copies of the cells). The form kept, Cc on a cascode node of the OTA (next section) and 8 pF from pg to vdd, gives -0.02%.

## Supply ripple near the loop's crossover

psrr_low, the output current change per 100 mV of ripple with the outputs held, peaked at 0.3 to 0.6 MHz: 2.7% at tt, code 12, low range, before this work and 2.1 to 3.4% with the cascodes and the regulators (the psrr block deck bench/blocks/psrr_ac.sp at each corner). Below 10 kHz it fell from 0.41% to 0.05% with the cascodes. Near the core loop's crossover the loop no longer held pg to vdd, pg strayed from vdd by 4 to 7% of the ripple, and the filter's pole at 0.2 MHz passed about half of that to the reference copy's VSG. Each attempt is the psrr block deck on a copy of the cells, code 12, low range:

1. A capacitor from pg to vdd, 0.3 to 3 pF, so pg follows vdd by itself: 3.45 to 3.58% at tt against 3.43%. The capacitor slowed the OTA's output as much as it steadied pg, because the Miller capacitor still tied pg to B.
2. The ramp balance network taken from A to vss, to vdd, or out: 4.3%, 4.8% and 4.7% at tt.
3. The filter's resistor four and sixteen times longer: 1.5% at tt and 2.6% at ss_cold, then no better. Above the pole the copy lost the VSG correction that the loop makes for M3's VSD, because pcas follows vdd by only 84%. With an ideal pcas the floor was 1.0 to 1.1%, set by the long resistor's own capacitance to the substrate, which kept pgf from following vdd better than 98.8%.
4. A second filter with the same pole on the copy's cascode gate, so that the copy keeps step with M3 in both VSG and VSD, and a pole of 12 kHz (320 kOhm and 40 pF on pgf, 1.28 MOhm and 10 pF on the cascode gate): 0.36 / 0.40 / 0.31% at tt / ss_cold / ff_hot, the best so far. But the bypass hangs the 40 pF on pg while the start-up runs. The OTA could not slew it back after the kick, the outputs sat 2.5 times high for 20 us and then relaxed with the filter's 13 us, and the loop's start-up state had 49.6 degrees at tt. It was not kept.
5. The supply form: the Miller capacitor returns to fold_n, the source of an NMOS cascode in the OTA's output branch, which is referenced to vss as B is, so pg has no capacitance to B or A. The second filter of attempt 4 on the cascode gate stays, at the first filter's 0.2 MHz pole, with its own bypass. The crossover is then set by M4's gm against pg's capacitance, and 2 and 5 pF from pg to vdd left the loop 54 to 64 degrees, so the follower is 8 pF (66 to 72 degrees, start-up state 68 to 69). The cascode gate's bias first hung below a bounded copy on pg, whose bound made it follow vdd by 32% and put that ripple on fold_n, and B with it; it is now an unbounded copy. pg now follows vdd within 1.5% at every frequency, and psrr_low is 0.7 to 1.2%. What is left is the VSG correction above the pole again, and a lower pole brings back the start-up of attempt 4.

In the whole run S10 that form gave 0.30 to 0.32%, the best figure, against 0.7 to 1.2% from the block deck (which holds the outputs without the 100 Ohm and reads out0 only). The row stays open in signoff/pending.

## DC code sweeps that fell back to a transient operating point

In run S10c the dnl bench's code sweep needed ngspice's transient fallback in 15 of its 20 mismatch samples at ss_cold, and the noise bench's sweep at ss_cold as well. Each regulator took its tail and its second stage's pull-up from copies on pg with a long PMOS, its gate at vss, in series to bound them while the start-up holds pg low. On a copy of one failing sample (ss_cold, sample 1) every one of the 64 code points went to gmin stepping, and code 14 in the high range failed it and source stepping too. Without the two bounds no point failed, 46 of 64 went to gmin stepping and the sweep took 79 s against 131 s. The bounds are gone; while pg is held low the amplifiers only lift the cascode gates. A longer itl2 (20 to 60) did not help, and a smaller rshunt (1 GOhm) did not either.

## The model bench's core copies on one pcas

The model bench builds 30 copies of the core loop for the spread of G, renaming each copy's loop nets from a fixed list. pcas, new in the core, was not on the list, so the 30 copies shared one cascode gate and one start-up pull-down on it, and the block's operating point needed the transient fallback at tt (run S10c). The copies' own nets are now every net of the core blocks in the top except the supplies, the trim pins, nmir and the bypass gate (bench/fit_model.py, loop_nets, with its tests).

## Regulator phase margin

The first regulator had a 42 kOhm nulling resistor, below 1/gm of its second stage (54 kOhm at ff_hot), so the zero stayed in the right half plane, and the loop had 46 to 55 degrees over the corners (bench/regloop.py). At 83 kOhm it has 75 to 80 degrees.

## Longer output cascodes against the serializer's noise

Under the serializer's supply noise (bench/blocks/serializer_noise.sp, tt, code 12, low range) an output that drives its CML pair sees its tail swing by about 0.48 V peak to peak. The unit cascodes, 3 / 0.13 um with a strong DIBL (gds/gm about 0.06), pass more current on the swing's high side than they lose on its low side. The unit drains then rise by 1.0 to 1.3 mV on average, while a reference slice's drain rises by 0.3 mV, and the outputs carry 0.12% more current over 200 ns of noise (0.14% over its first 100 ns). With the unit drains held by a 10 nF capacitor each on a copy of the top, the cascodes' own rectification reached the output unopposed, +4.9%.

A copy of the sink with every unit cascode at 11.5 / 0.5 um, the same W/L, was tried to cut the DIBL. It made things worse: the shift rose from 0.27% to 0.37% (both at reltol 1e-3, 100 ns of noise), and vcas rose by 2.0 mV instead of 0.35 mV, because the larger gates couple more of the tail's swing. The longer device also has the lower threshold in this kit (see the off cascodes above), so the unit drains sat at 0.30 V against the reference slices' 0.14 V and the outputs ran 9.7% high at DC. It was not taken.

## The supply form taken out again

Runs S10c and S10, `signoff run signoff/needlebias.toml` on the supply form (commits b5cb3a2 and 3a3ac21), met line (0.10 to 0.17%), ripple_shift, the regulators' rows and every row met before, but the dnl bench's DC code sweep needed ngspice's transient fallback in 15 (S10c) and 18 (S10) of its 60 mismatch samples, which the bench refuses, so the locked dnl row gave no value. The sweep also took 60 to 190 s a sample, two to three times as long as before. Copies of five failing samples (tt sample 2, ss_cold samples 2, 11 and 13, ff_hot sample 4) were run with one part of the form taken back each:

| Copy | What failed (points on the transient fallback, of 64) |
|---|---|
| as run | 1 to 12 |
| regulators out | ss_cold sample 2: none; ff_hot sample 4: 13 of the first 19 |
| OTA before the cascode compensation | ss_cold sample 2: 3; ff_hot sample 4: none |
| OTA tail back on the long PMOS with its gate at vss | tt sample 2 and ff_hot samples 4 and 8: none; ss_cold samples 2 and 11: 3 and 2 |
| that, with the regulators' gain cut to a fifth | ss_cold samples 11 and 2: none and 12 |
| trim switches back to their old width | ff_hot sample 4: 3 |
| core without its PMOS cascodes, or the copy's cascode gate unfiltered | ff_hot sample 4: 9 and 12 |
| the start-up's hold on pcas out | ff_hot sample 4: 10 |

Sweep settings did not help either: itl2 of 20 to 100, rshunt of 1 and 0.1 GOhm, vntol of 10 and 100 uV, the codes swept backwards, each range swept on its own, and half-code steps each left one to four failing points. So the OTA's tail copy on pg makes the sweeps fail at tt and ff_hot and the regulators at ss_cold, and no single change mends every sample. The circuits are back to the form of run S9 (commit c806417), with the benches, rows and records of the supply work kept, and the supply rows stand open in signoff/pending. The supply form stays in the project's history for the next attempt, which must start from a DC sweep that converges on every sample.

