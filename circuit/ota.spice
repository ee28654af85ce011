* loop OTA, NMOS pair with Miller compensation across M4
.subckt ota vdd vss inp inn out pg cm boost

* tail bias
* The tail diode is fed by a fifth of M3 on pg, so the tail follows the core current and not the
* supply. A long PMOS with its gate at vss below it bounds the tail when pg is pulled low, because
* a degenerated load cannot carry a large tail and the OTA would then pull pg further down. That
* long PMOS alone set the tail before, which then rose 62% from 1.08 to 1.32 V, and the OTA's offset
* with it moved gm by about 0.2%.
xm_tail_source tail_feed pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xm_tail_bound nt vss tail_feed vdd sg13_lv_pmos w=1.2u l=10u ng=1
* gm/ID near 25 at 1.2 to 1.4 uA, so the tail saturates near 0.12 V
xm_tail_diode nt nt vss vss sg13_lv_nmos w=8u l=1u ng=1
xm_tail tail nt vss vss sg13_lv_nmos w=8u l=1u ng=1

* start-up pair
* While the filter's bypass holds its 10 pF on pg (port boost high, 1 to 25 us after release),
* a second NMOS pair on the same inputs, with its own tail and load, pulls on pg as well, so
* the slew on pg doubles. On a 1 us ramp at ss, 85 C, 1.08 V one pair slewed pg for 3.5 us.
* It is a whole OTA of its own, so its offset stays its own (-0.04 to +0.07 % of the core
* current when held on) and it fades as one when the bypass gate falls. Extra tail current in
* the main pair would drop the load's diode side and shift the outputs by up to 0.5 %.
* a copy of the tail, on the tail diode
xm_boost_tail tail_boost nt vss vss sg13_lv_nmos w=8u l=1u ng=1
* The switch is in the tail, at the lowest voltage, so it is off with the bypass gate at vss,
* and 2 / 0.5 um drops 1.5 to 3.2 mV with the gate at vdd.
xm_boost_switch tail_switch boost tail_boost vss sg13_lv_nmos w=2u l=0.5u ng=1
* exactly the main pair
xm_boost_inp mirror_boost inp tail_switch vss sg13_lv_nmos w=10u l=1u ng=1
xm_boost_inn out inn tail_switch vss sg13_lv_nmos w=10u l=1u ng=1
* Near M3's current density (1 uA in 0.8 / 2 um against 10 uA in 8 / 2 um), so the diode side
* sits near pg (-37 to +121 mV over the corners and crossings) and both drains see about the same VSD
xm_boost_load_diode mirror_boost mirror_boost vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1
xm_boost_load out mirror_boost vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1

* input pair
* 1 uA each in weak inversion (28 uS), so VGS sits about 0.2 V below the core's drains
xm_inp fold_p inp tail vss sg13_lv_nmos w=10u l=1u ng=1
xm_inn fold_n inn tail vss sg13_lv_nmos w=10u l=1u ng=1

* pair cascodes
* The Miller capacitor returns to fold_n, the low-impedance source of the output-side cascode, so
* pg has no capacitance to B or A and follows vdd by itself between the loop's crossover and the
* filter's pole. With Cc on pg itself, pg strayed from vdd by 4 to 7% of a ripple near 0.5 MHz.
xm_inp_cas mirror vbn fold_p vss sg13_lv_nmos w=10u l=0.5u ng=1
xm_inn_cas out vbn fold_n vss sg13_lv_nmos w=10u l=0.5u ng=1

* cascode gate bias
* A small, long NMOS diode on a tenth of M3's current puts fold_n about 0.2 V above the tail. The
* copy has no bound below it, because a bound with its gate at vss made vbn follow vdd by 32%.
xvbn_copy vbn pg vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1
xvbn_diode vbn vbn vss vss sg13_lv_nmos w=0.3u l=8u ng=1

* load
* 6.4 / 4 um, the area that holds its random offset. Each device has 103 kOhm of rppd in its
* source, which cuts its gm from 14 to about 6 uS and with it the load's noise against the pair's.
* The drop also puts the diode side one M3 VSG below vdd, where pg sits, so both load drains see
* the same VSD and the systematic offset is under 1 mV at tt.
xm_load_diode mirror mirror source_diode vdd sg13_lv_pmos w=6.4u l=4u ng=1
xm_load out mirror source_out vdd sg13_lv_pmos w=6.4u l=4u ng=1
xr_load_diode vdd source_diode vss rppd w=0.5u l=100u b=1
xr_load vdd source_out vss rppd w=0.5u l=100u b=1

* compensation
* About 5 pF from B into fold_n through 41 kOhm. The current it feeds back reaches pg through the
* cascode, so the crossover (1.4 to 1.9 MHz) is set by M4's gm against pg's capacitance, which is
* mostly the supply follower below, rather than by Cc.
xr_null fold_n zero vss rppd w=0.5u l=80u b=0
xc_miller cm zero cap_cmim w=57u l=57u

* supply follower
* About 8 pF from pg to vdd, so pg follows a fast ripple on vdd, and it sets the loop's crossover.
* With Cc on pg and no follower, pg followed a 10 MHz ripple by 74% only, M3 and M4 rectified the
* VSG ripple left between them, and the loop moved pg's mean to hold the core current while the
* filtered reference copy saw no ripple: a 50 mV ripple took 0.57% off every output. At 2 and
* 5 pF the loop had 54 to 64 degrees.
xc_follow pg vdd cap_cmim w=72u l=72u

* Cc no longer sits between pg, which rides a supply ramp, and B, so no ramp current reaches B
* and the equal network from pg to A that balanced it is gone.
.ends ota
