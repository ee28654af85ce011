* beta multiplier core, K = 4, with 4-bit trim of R
.subckt core vdd vss pg nb b trim_0 trim_1 trim_2 trim_3

* pmos pair
* 10 uA each, L 2 um for an Early voltage near 23 V
xm3 nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xm4 b pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* diode
* W 1.92 um puts gm = 100 uS at 10.0 uA (gm/ID 10.0), L 1 um for output resistance at the low VDS of M2
xm1 nb nb vss vss sg13_lv_nmos w=1.92u l=1u ng=1

* four units of M1, separate so that each draws its own mismatch
xm2a b nb source vss sg13_lv_nmos w=1.92u l=1u ng=1
xm2b b nb source vss sg13_lv_nmos w=1.92u l=1u ng=1
xm2c b nb source vss sg13_lv_nmos w=1.92u l=1u ng=1
xm2d b nb source vss sg13_lv_nmos w=1.92u l=1u ng=1

* source resistor
* gm*R comes out near 0.92 here, not 1, so R is about 9.2 kOhm at code 8 and 7.82 kOhm for the fixed part
xr_main source seg3 vss rppd w=1u l=30.01u b=0
* binary segments of 195 Ohm (w 2 um, about 130 Ohm/um plus 35 Ohm of heads).
* gm follows R to the power -0.84 only, so the step is 1.6 to 2.2 % of gm.
xr_seg3 seg3 seg2 vss rppd w=2u l=11.77u b=0
xr_seg2 seg2 seg1 vss rppd w=2u l=5.75u b=0
xr_seg1 seg1 seg0 vss rppd w=2u l=2.74u b=0
xr_seg0 seg0 vss vss rppd w=2u l=1.235u b=0

* trim switches, a high bit shorts its segment
* each switch is under a tenth of its segment at 1.08 V, ss, 0 C (708 Ohm um at L 0.13 um)
xm_sw3 seg3 trim_3 seg2 vss sg13_lv_nmos w=6u l=0.13u ng=1
xm_sw2 seg2 trim_2 seg1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xm_sw1 seg1 trim_1 seg0 vss sg13_lv_nmos w=24u l=0.13u ng=4
xm_sw0 seg0 trim_0 vss vss sg13_lv_nmos w=48u l=0.13u ng=8
.ends core
