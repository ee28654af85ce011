* start-up, pulls pg down and charges nmir until nb has risen
.subckt startup vdd vss nb pg nmir release

* sense of nb
* weak pull-up, 0.4 to 0.7 uA, the only current left after release
xm_pullup sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* pulls sense low once nb passes about 0.3 V
xm_sense sense nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* inverter for the injector
* minimum-size, no static current once sense is low
xm_inv_p release sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xm_inv_n release sense vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* limited pull-down on pg
* about 5 uA at tt, so the OTA can take pg back as soon as it has a tail current
xm_kick pg sense vss vss sg13_lv_nmos w=0.15u l=4u ng=1

* injection into nmir
* about 30 uA at tt while the core is off, to charge the unit gate line early
xm_inject nmir release vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends startup
