* loop OTA, NMOS pair with Miller compensation across M4
.subckt ota vdd vss inp inn out pg cm boost

* tail bias
* The tail diode is fed by a long PMOS with its gate at vss rather than by a copy on pg, so the
* tail stays bounded (1.3 to 2.7 uA over the corners) when pg is pulled low. A degenerated load
* cannot carry the tail of a copy on pg there, and the OTA would then pull pg further down.
* An rppd feed bounds the tail as well, but together with the rppd load it left ngspice
* unable to find the operating point at ff_hot.
xm_tail_source nt vss vdd vdd sg13_lv_pmos w=0.6u l=10u ng=1
* gm/ID near 25 at 1.9 uA, so the tail saturates near 0.12 V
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
xm_inp mirror inp tail vss sg13_lv_nmos w=10u l=1u ng=1
xm_inn out inn tail vss sg13_lv_nmos w=10u l=1u ng=1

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
* Rz and Cc hang on the pg port rather than on out. Both are the same net in the top, but a
* loop probe placed between out and pg then sees the whole loop, not a local loop through Cc.
* 62 kOhm, well above 1/gm4 (13 kOhm), because the path through A adds gm3/gm1 to the zero
* and the zero must stay in the left half-plane at every corner
xr_null pg zero vss rppd w=0.5u l=120u b=0
* 2.5 pF, crossover near 1.3 MHz at tt
xc_miller cm zero cap_cmim w=40.5u l=40.5u

* ramp balance
* While the supply ramps, pg follows it and Cc pours C dV/dt (33 nA on a 100 us ramp) into B
* alone, so M2 carries more than M1 and the core runs 0.5 % low until the ramp ends. An equal
* network from pg to A pours the same current into M1, and the two branches stay balanced.
xr_balance pg zero_balance vss rppd w=0.5u l=120u b=0
xc_balance inn zero_balance cap_cmim w=40.5u l=40.5u
.ends ota
