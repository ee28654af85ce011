* loop OTA, NMOS pair with Miller compensation across M4
.subckt ota vdd vss inp inn out pg cm

* tail bias
* 2 uA, one fifth of the 8/2 pg device at the same L
xm_tail_copy nt pg vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
* gm/ID near 25 at 2.2 uA, so the tail saturates near 0.12 V
xm_tail_diode nt nt vss vss sg13_lv_nmos w=8u l=1u ng=1
* 1:1 with its diode
xm_tail tail nt vss vss sg13_lv_nmos w=8u l=1u ng=1

* input pair
* 1 uA each in weak inversion (33 uS), so VGS sits about 0.2 V below the core's drains
xm_inp mirror inp tail vss sg13_lv_nmos w=10u l=1u ng=1
xm_inn out inn tail vss sg13_lv_nmos w=10u l=1u ng=1

* load
* L 4 um for gain and low noise. W/L is twice the tail copy's, so one load device can carry
* the whole tail when pg is pulled low. With a weaker load the OTA latched at pg = 0.3 V
* (ff, 85 C) with both pair devices in triode.
xm_load_diode mirror mirror vdd vdd sg13_lv_pmos w=6.4u l=4u ng=1
xm_load out mirror vdd vdd sg13_lv_pmos w=6.4u l=4u ng=1

* compensation
* Rz and Cc hang on the pg port rather than on out. Both are the same net in the top, but a
* loop probe placed between out and pg then sees the whole loop, not a local loop through Cc.
* 62 kOhm, well above 1/gm4 (13 kOhm), because the path through A adds gm3/gm1 to the zero
* and the zero must stay in the left half-plane at every corner
xr_null pg zero vss rppd w=0.5u l=120u b=0
* 2.5 pF, crossover 1.7 MHz at tt. A larger Cc slows the supply ramp, because the pair must
* carry Cc times the ramp rate while pg follows vdd, and that offset pulls the core current low.
xc_miller cm zero cap_cmim w=40.5u l=40.5u
.ends ota
