* regulated cascode gate of one output, holds the base unit drain at the reference slice drain
.subckt cas_reg vdd vss pg ref sense gate

* tail, a copy on pg
* A tenth of M3, so the tail follows the core current and not the supply. It has no bound: while
* the start-up holds pg low the amplifier runs on more current and lifts the cascode gates, which
* is harmless, and a long PMOS with its gate at vss in series with each copy left the DC code
* sweeps at ss_cold needing the transient fallback.
xtail_copy tail pg vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1

* reference input filter
* All four outputs' amplifiers share ref. A step on one output swings its amplifier's tail,
* and the input device's gate capacitance carried that onto ref and into every other output.
* About 200 kOhm and 0.5 pF give each amplifier its own copy of ref, 0.1 us behind it.
xr_ref ref ref_own vss rppd w=0.5u l=380u b=0
xc_ref ref_own vss cap_cmim w=18u l=18u

* input pair
* PMOS, because both inputs sit only 0.1 to 0.3 V above vss. 100 um2 each and the load's 40 um2
* keep the input offset near 0.7 mV (one sigma), which moves the output by under 0.05%.
* Each in its own well at the tail, so the sources sit low enough for the tail at 1.08 V.
xin_ref first ref_own tail tail sg13_lv_pmos w=10u l=10u ng=1
xin_sense mirror sense tail tail sg13_lv_pmos w=10u l=10u ng=1

* load
* The diode is on the sense side, so a rising unit drain lifts first and the second stage pulls
* the cascode gates down.
xload_diode mirror mirror vss vss sg13_lv_nmos w=4u l=10u ng=1
xload first mirror vss vss sg13_lv_nmos w=4u l=10u ng=1

* second stage
* Twice the load's width at twice its current, so first rests at the load diode's VGS and the
* stage adds no systematic offset. Its pull-up is a copy on pg, unbounded like the tail.
xstage gate first vss vss sg13_lv_nmos w=8u l=10u ng=1
xpull_copy gate pg vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1

* compensation
* Miller across the second stage, whose output carries the 1 pF and every cascode gate. The nulling
* resistor, about 83 kOhm, is above 1/gm of the stage at every corner (54 kOhm at ff_hot). At
* 42 kOhm the zero stayed in the right half plane, and the loop had 46 to 55 degrees.
xr_null gate zero vss rppd w=0.5u l=160u b=0
xc_miller zero first cap_cmim w=36u l=36u
.ends cas_reg
