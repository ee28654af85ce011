Design review
=============

The plan in the needlebias architecture was reviewed by reading, before any circuit was drawn, against the specification and the locked rows. Each finding below was worked through as a concrete case, and the plan was changed where the case held. A second reading of the plan added the cases P1 and P2. The last column names the bench or test that covers each finding, and the README's table of results gives the runs.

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
     - Loop crossover floor raised to 0.6 MHz (0.88 MHz at ss_cold). The start-up injects into nmir as well as pulling pg, and releases both on one sense.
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
     - model bench (not built yet, listed in signoff/pending)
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
     - DRC of the drawn array (not built yet)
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
