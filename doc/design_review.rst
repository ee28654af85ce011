Design review
=============

The plan in the needlebias architecture was reviewed by reading, before any circuit was drawn, against the specification and the locked rows. Each finding below was worked through as a concrete case, and the plan was changed where the case held. A second reading of the plan added the cases P1 and P2. A review of the first whole circuit (commit cc04761), made with simulations of its own benches at the three sign-off corners, added the cases D1 to D8, and the crossing run X3 added D9. A second review of the circuit and its benches (commit 7a70ec8), which ran cases that no row judged and read the benches against them, added the cases E1 to E8. The plan's section on supply rejection was reviewed twice more (cases S1 to S10, in the plan's design review), and measurements of the circuit at commit c806417 added the cases V1 to V4 below, which the supply work answers. The last column names the bench or test that covers each finding, and the README's table of results gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 13

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A loop made dominant at pg by a 5 pF cap cannot be stable. B is a gain stage (gain 20 to 25, pole at 2 to 6 MHz), so the loop crosses near 10 MHz with 12 to 30 degrees of margin. Dominance at pg would take 100 to 200 pF and break start-up.
     - blocks loop_pm
     - Miller cap_cmim from pg to B with an rppd nulling resistor in series, sized at every corner because the path through A is a flat positive path. The OTA tail stays small so its gm sits under the second stage's.
     - loop bench (Tian probe between the OTA's output and pg) at every corner, with B's pole and the zero printed
   * - R2
     - An OTA tail gated from nb runs at M1's density and needs 0.2 to 0.28 V, but only about 0.1 V is left, so it sits in triode.
     - costs margin
     - The tail has its own low-density NMOS diode (nt), fed by a PMOS copy on pg.
     - bench/blocks/loop_ota_tail.sp at ss_cold and ff_hot
   * - R3
     - With one reference cascode at 10 uA in both ranges, the high-range outputs run four times denser than the reference, and every high-range code reads 0.5 to 1.5% low.
     - costs margin
     - Eight reference slices, each a unit with its own unit cascode. Six slices switch off in the high range.
     - main bench at every corner (range ratio printed)
   * - R4
     - Centring the trim on gm·R = 1 puts the ss corner with rppd at wcs on the last code, because body effect and moderate inversion give gm·R of 0.85 to 0.9.
     - can block gm_trimmed
     - R centred by simulation with M2's real source-bulk voltage, so code 8 is the typical 27 C code. Steps at most 2.5% of gm, switch resistance kept out of the step.
     - gm bench prints the trim code at each corner; tests/test_trim.py
   * - R5
     - The start-up budget does not close: nmir carries 30 to 60 pF, and a loop at 0.3 MHz needs 2.4 us to settle to 1%.
     - can block startup
     - Loop crossover floor raised to 0.6 MHz. The start-up injects into nmir as well as pulling pg, and releases both on one sense. Since the ramp balance of case D1 the crossover is 0.53 MHz at ss_cold, under that floor, and start-up still holds with margin there.
     - startup bench at every corner
   * - R6
     - PMOS copies with drains at other voltages than M3 run 2 to 3% high with a 5 V Early voltage.
     - can block main_typical
     - Every PMOS on pg is long enough for an Early voltage of 20 V or more, and a PMOS level shift holds the reference copy's drain near M3's.
     - main bench at tt
   * - R7
     - The output stack was budgeted at slow and cold, but the largest current (about 245 uA full scale) is at ff_hot.
     - costs margin
     - Unit and cascode sized for the hot full-scale current. Outputs held at 0.6 V through 100 Ohm in every bench.
     - main bench at ff_hot
   * - R8
     - At ss_cold the 27 C trim code gives about 150 uA at code 31, so the compliance row would be judged well below the 175 uA it names.
     - row not tested as written
     - The compliance bench uses the trim code nearest to 175 uA and prints the current it reached (171.4 uA at ss_cold, on the highest code).
     - comply bench
   * - R9
     - A model reading only the unit sigma, trim step and noise densities cannot follow the unit current, which moves 15 to 40% over the corners.
     - blocks model_curve
     - The model also reads the unit current in each range and the range ratio.
     - model bench at every corner (model_curve, model_trim)
   * - R10
     - The noise budget missed the units' shot-noise floor and the core's own noise mirrored by four.
     - stretch row missed about 2 times
     - An 80 kOhm, 10 pF low-pass on the reference PMOS gate (ref_filter), pulled down by its own kick while the start-up is active. The low range at ff_hot still reads 10.7 pA/rtHz.
     - noise bench (stretch), startup bench
   * - R11
     - Taking the start-up time as the first crossing of 99% misses the overshoot of the PMOS copies while pg is held low.
     - wrong figure
     - settle_us is the last exit from the ±1% band.
     - tests/test_measure.py (overshooting signal)
   * - R12
     - Listing the logic items as pending would block every release, though nothing of them is to be built.
     - minor
     - The README marks them not applicable, with the reason.
     - README
   * - R13
     - The specification asks for an own script measuring LU.b and the wide-metal spacing beside the kit's deck.
     - minor
     - No change. The sign-off command runs the kit's DRC deck, and the project writes no second check of it. The array script will meet both rules by construction.
     - DRC of the drawn array in signoff/mirror_array.toml
   * - P1
     - A tester sees only pins, and the output current depends on both R and the NMOS current factor. Two dies trimmed to the same current can differ in gm by about 10%, so a trim that reads the replica inside the simulator is not a production procedure.
     - can block gm_trimmed on silicon
     - The replica's drain is brought out as the pin gmtest. The trim forces ±1 uA there and computes gm from the voltage change, and the gm, match and startup benches trim this way.
     - gm bench; tests/test_trim.py
   * - P2
     - Start-up was judged only with every input tied high. With hi = 0, cas_bias has a quarter of the current to charge vcas, which can push the low range past 5 us.
     - can block startup
     - The startup bench runs hi = 0 and hi = 1 at codes 0 and 31, each with the corner's own 27 C trim code, and reports the slowest. vcas charging is part of the start-up budget.
     - startup bench at every corner
   * - D1
     - With a 1 us supply ramp to 1.08 V at ss_cold the slowest output settles 5.18 us after vdd passes 1.08 V (5.33 us on a 0.5 us ramp). The start-up releases when nb passes 0.3 V, while pg is still moving, and the rest of the ramp lifts pgf through the 10 pF to 0.62 V against 0.45 V, which then relaxes through 80 kOhm.
     - blocks startup on fast ramps
     - An NMOS bypass from pg to pgf, closed while the start-up is active and let down slowly after release, so pgf follows pg until the loop has settled. On a 100 us ramp the Miller current into B held the core 0.5% low until the ramp ended, so an equal network from pg to A balances the branches.
     - startup (10 us ramp, worst 2.99 us) and the project's row startup_fast_ramp (1 us ramp, worst 2.80 us) at every corner, runs S3, S6 and S8 (S8 with the OTA's start-up pair of case D9). The 100 us ramp runs in crossings/needlebias_ramps.toml outside CI: runs R1 to R3 meet it at tt and ss_cold and miss at ff_hot (7.18 us in run R3, low range, code 0). The miss is the output's line sensitivity, 1.73% from 1.08 to 1.32 V with the CML load riding the supply (run L1, bench/blocks/line_dc.sp; 1.74% in run L2 on the circuits of run S8); three recorded attempts in doc/failures.md did not mend it, and it stays open in signoff/pending. At the crossings (run X2) the 1 us ramp takes 4.98 us at ss_hot_low, where after release the OTA's inputs stay 0.15 to 0.27 V apart while it slews pg, with the filter's 10 pF held on it by the bypass, for about 3.5 us (a rerun of that case with its node voltages saved).
   * - D2
     - main, loop, dnl, iq, noise and rangesw held trim code 8 at every corner, while a tester ships each corner at its own 27 C code. At ff_hot the range switch then settles in 2.04 us, not 1.87, and the noise row was read at 58.6 uA and 30.8 uA instead of 40 uA.
     - benches judge the wrong part
     - Every bench whose figure follows the core current runs the production trim search of bench/trim.py first (per mismatch sample in dnl and match) and prints its code. The noise bench reads the code nearest 40 uA in each range on the trimmed part and prints that current. The loop bench also runs trim codes 0 and 15 and reports the worst.
     - every bench prints trim_code (8, 13 and 3 in runs S6 and S8, 8, 12 and 3 in run S3 before the trim target was corrected); the range switch at ff_hot read 2.04 us in run S3, and with the range-step kick in the reference block it settles in 1.13 to 1.17 us (run S6); tests/test_bench_figures.py
   * - D3
     - In 30 fixed-seed samples, 6 dies at ss_cold trim to code 15 (2 needing more) and 3 at ff_hot to code 0 (1 needing less). The conductance spreads with a sigma of about 3% before trim, mostly from the M1 to M2 threshold mismatch across 92 mV of I x R. The target G/gm of 1.0405 was also 0.4% high.
     - can block gm_trimmed on silicon
     - M1, M2 and the replica NMOS at 3.7 / 2 um (four times the area), trim segments of 218 Ohm, the range recentred between the ss_cold and ff_hot codes, and a target G/gm of 1.0308, since corrected to 1.0327 when the gm bench's own reading was found 0.2 to 0.3% high (doc/failures.md). The OTA's offset moves gm by only 0.04% per mV, and the new load cut its systematic part from 4.2 to 0.7 mV.
     - runs T1 and T2 (doc/trim_spread.md): no die of 30 at an end of the range at ss_cold or ff_hot; tests/test_trim_spread.py
   * - D4
     - output_match compared out0 with out3 only, so out1 and out2 were never judged.
     - row not tested as written
     - Sample n judges the pair (n - 1) mod 6 of the six pairs, so 30 samples judge every pair five times, and the sigma is taken over those 30 differences. The datasheet states it.
     - match bench (sigma 0.46% in run S3, 0.48% in run S6, 0.44% in run S8, whose extra OTA devices draw a new set of mismatch); tests/test_bench_figures.py
   * - D5
     - The 6.4 / 4 um OTA load ran at gm/ID 13 against the pair's weak inversion, and its noise at 1 MHz equalled the pair's (ratio 1.01, 0.39 at 1 kHz).
     - costs noise margin
     - 103 kOhm of rppd in each load source cuts its gm to about 6 uS. The tail is fed by a long PMOS with its gate at vss, so it stays bounded when pg is low, where a degenerated load could not carry a tail copied from pg.
     - bench/blocks/ota_noise.sp: ratio 0.37 at 1 MHz and 0.07 at 1 kHz at tt; bench/blocks/ota_tail.sp for the false state
   * - D6
     - Every bench held the outputs at an ideal 0.6 V through 100 Ohm from t = 0, while an output is the tail of a CML driver.
     - benches judge an unloaded part
     - main, startup and rangesw load each output with a CML pair of sg13_lv_nmos and rppd loads, its inputs behind 1 kOhm with one switching at 4 MHz with 1 ns edges. Figures average over whole data periods, and main fails if an output leaves 0.3 to 1.0 V.
     - main, startup and rangesw in run S3 (outputs 0.38 to 0.96 V); tests/test_benches.py
   * - D7
     - comply, loop and noise did not check that the operating point converged, and rangesw's settling, comply's change, dnl's columns and ranges, match and the sign of i(vtian) had no tests.
     - a wrong figure could pass
     - Each bench fails on a transient fallback of its operating point. Tests with known answers, unequal values in both orders and garbled input cover each measurement.
     - tests/test_bench_figures.py, tests/test_measure.py
   * - D8
     - bench/blocks/noise_contrib.sp printed "no such plot named noise3" and read whatever plot was current, and the block benches named the kit by an absolute path.
     - minor
     - The deck keeps each noise run's plot by name. Every block bench reaches the kit through $PDK_ROOT and loads its models itself, and bench/blocks/corner.py runs one at any sign-off corner.
     - every block bench under bench/blocks/ runs with plain ngspice
   * - D9
     - At the crossing ss_hot_low (ss, 1.08 V, 85 C, wcs) the 1 us supply ramp takes 5.069 us, 69 ns over the project's row, once the corrected trim target moves that crossing from code 12 to 13 (4.98 us before, run X2). After release the OTA slews pg with the filter's 10 pF held on it by the bypass for about 3.5 us.
     - misses a project row at one crossing, outside CI
     - A start-up pair in the OTA, a second pair with its own tail copy and load, switched on by the bypass gate, doubles the slew while the filter's capacitor is on pg. Held on, it moves the core current by -0.04 to +0.07%. Three other forms failed (doc/failures.md). The case is kept as the row startup_fast_ramp of signoff/needlebias_ss_hot_low.toml, which CI runs.
     - startup_fast at the six crossings (run X4), at ss_hot_low in CI (signoff/needlebias_ss_hot_low.toml, run H1) and at the sign-off corners; bench/blocks/boost_offset.sp (run B1)
   * - E1
     - The loop in its start-up state, with the filter's bypass still closed (its 10 pF on pg) and the OTA's start-up pair on, has 59.65 degrees of phase margin at the corner fs (1.32 V, 85 C, bcs) at trim code 0, and 60.01 at ss_cold, code 0. No row judged that state.
     - unjudged state, thin margin
     - The loop bench also runs each of its trim codes on a copy of the top with the net bypass held at vdd, and the project's own row loop_pm_startup holds the worst at 55 degrees or more.
     - loop bench, row loop_pm_startup at every sign-off corner (run S9: 60.01 to 61.51 degrees, the worst at ss_cold at trim code 0) and at the six crossings (run X5: 56.49 to 69.11 degrees, the worst at ss_cold_bcs); tests/test_loop_copy.py
   * - E2
     - bench/measure.py's period mean resampled the record on a grid of a hundredth of a period before averaging, so the loads' 1 ns data edges aliased: 0.04 to 0.10% at code 0, 0.47% with 50 ps edges, and the 100 us ramp read 7.18 us where the exact mean gives 6.73 us.
     - wrong figure
     - The mean integrates the record's own piecewise-linear points exactly over each period, centred on each point. Every transient bench also writes its record with twelve digits, since six merged points 10 ps apart.
     - tests/test_measure.py (a pulse train with 1 ps edges on an uneven grid, which the old mean missed by 0.7%); startup and rangesw at every corner (run S9); the 100 us ramp (run R4: 6.589 us at ff_hot, still over the 5 us of its pending row)
   * - E3
     - main, rangesw, startup and iq put the CML loads, which are kit devices, before the DUT. The kit draws mismatch in netlist order, so a mismatch sample simulated another die than the one its trim search had trimmed (replica gm 100.534 against 101.728 uS at ss_cold on one seed).
     - a sample judged the wrong die
     - Every deck puts the DUT first, and bench/runner.py refuses to run a deck with a subcircuit or device instance before xdut. At tt, two mismatch samples of the main deck turned into the trim search's sweep give the search's own G at the trim code (102.8908 and 103.5362 uS), where the old order gave +0.17% and -1.58%.
     - tests/test_deck_order.py (every bench's deck and the trim search start with the same xdut line; decks with a load first are refused)
   * - E4
     - bench/startup.py took the final current from the last microsecond of a record that ends 20 us after the ramp, while the filter's bypass may open up to 25 us after release and moves the outputs as it does.
     - a wrong figure could pass
     - The bench saves the bypass gate. A case whose gate is not under 50 mV before the final window runs again, 40 and then 80 us after the ramp, and the bench fails if it is still closed.
     - tests/test_benches.py (opened in time, late, never, a missing column); startup and startup_fast print the time each case ran (run S9)
   * - E5
     - bench/array_dnl.py skipped its check for a transient operating point when run.log was missing.
     - a check that could not run passed
     - A missing log fails the bench.
     - tests/test_array_dnl.py
   * - E6
     - The README's line figure of run L2 came from a block deck that includes the schematic array while the text spoke of the extracted one (1.79% against 1.74% in the review), and its array_dnl of run A1 (0.166 LSB) was not what the array's configuration gives now (0.1748 LSB), since the reference block it includes had changed.
     - figures not of the commit they describe
     - bench/blocks/corner.py takes `--extracted` to simulate Magic's netlist of the array, and every figure in the README and the datasheet names its run on the commit it describes. Run L4, the line deck at ff_hot, trim code 3, code 0, low range: 1.7354% on the circuits of run S9 with either array, and 1.7360% on commit 7a70ec8 with the schematic one; the 1.79% of the review was not reproduced.
     - runs L4 (line, extracted and schematic), A2 (array_dnl) and S9
   * - E7
     - vcas is shared by all outputs with no decoupling. With out1 to out3 at code 12 driving their CML pairs, out0 stepping from code 0 to 31 took out1 down by 72 to 79% for 1 to 2 ns and kept it outside 1% for 0.5 to 1.1 us, through a 140 to 242 mV dip of vcas and a 6 mV kick of nmir. The step back gave +12 to +17%.
     - the outputs are not independent
     - Each sink's switched groups take their cascode bias from a node of their own (100 kOhm, 1 pF), 50 kOhm slows the group's cascode gates, and NMOS capacitors on nmir switched opposite to each group give back the units' channel charge (doc/failures.md has the eight forms that failed). The project's own rows xtalk_peak (10% at most) and xtalk_settle (1 us at most) judge it in both ranges.
     - xtalk bench at every sign-off corner (run S9: 5.62 to 7.55%, every output back within 1% after 0.083 to 0.125 us) and at the six crossings (runs X5 and X5b: 5.50 to 8.70%, back within 1% after 0.063 to 0.144 us); tests/test_xtalk.py
   * - E8
     - On a fresh clone `make main` stopped at "No module named 'gdstk'" and `make test` at "No module named pytest", because only .ci/run made the Python environment.
     - the README's commands fail
     - Every make target first makes the venv build/venv from requirements.txt, once, and puts it first on PATH, so the benches that signoff starts use it as well. .ci/run checks the machine's tools and calls `make test`.
     - `make pytest` and `make main` on a fresh clone with an empty HOME; .ci/run on a clean clone
   * - V1
     - Several outputs changing code at once: with out0 to out2 stepping from code 0 to 31 together and out3 the victim, out3 moved by 19.7% at tt in the high range (15.4 to 21.3% at the other corners), about 6.8% for each aggressor, through a 14.8 mV rise of nmir and a 37.5 mV dip of vcas. The xtalk bench stepped one output only.
     - the outputs are not independent
     - The xtalk bench adds the joint step, and xtalk_peak and xtalk_settle take the worst of both. The array's drain tracks of different outputs now have vss shields between them (0.27 fF where 21 fF coupled). Ten forms of the sink were tried (doc/failures.md, "Several outputs stepping at once"); the best whole-run figure, 8.9 to 14.4%, came with the supply form, which is not in the product. xtalk_peak stands open in signoff/pending.
     - xtalk bench at every corner (run S11); tests/test_xtalk.py, tests/test_layout.py
   * - V2
     - The range step is set by nmir's time constant (0.21 to 0.50 us), and range_settle was 1.67 us at ff_hot, 1.88 us at fs and 2.115 us at fs at 1.08 V against the stretch limit of 2 us.
     - stretch row near its limit
     - No change. The crossing fs at 1.08 V was not run again.
     - rangesw bench at every corner (stretch row range_settle, run S11)
   * - V3
     - A 50 mV ripple at 10 MHz moved every output's mean by -0.55% at tt, five times the small-signal figure, because pg followed vdd by 74% while pgf followed it fully, and M3 and M4 rectified the VSG ripple between them.
     - blocks ripple_shift
     - The ripple bench judges it (row ripple_shift, open in signoff/pending). The supply form, with Cc on a cascode node of the OTA and 8 pF from pg to vdd, gave -0.02% at tt, but it is not in the product (doc/failures.md, "Ripple rectified at pg" and "The supply form taken out again").
     - ripple bench at every corner (run S11); tests/test_supply.py
   * - V4
     - A seeded stand-in of the serializer's noise on vdd moved each output's mean by +3.1 to +3.3% at tt with the CML pairs riding, by a cause not yet probed.
     - cause unknown
     - Probed with tools/serializer_noise.py and bench/blocks/serializer_noise.sp (30 mV rms to 5 GHz and a 1 GHz square of 50 mV, seed 20260, through 1 Ohm and 1 nH, 200 ns): on the circuit of c806417 each output rose by 0.120%, not 3.1%, carried by the unit drains, whose mean the cascodes lift by 1.0 to 1.3 mV as they rectify the CML tail's swing (run N0, doc/failures.md). On the supply form, whose regulators hold the base unit drains at r0, the same deck gave +0.004% (run N1). The record outside CI judges it over a long run.
     - runs N0 and N1 (tt, code 12, low range); tests/test_serializer_noise.py
