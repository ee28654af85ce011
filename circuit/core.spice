* beta multiplier core, K = 4, with 4-bit trim of R
.subckt core vdd vss pg nb b trim_0 trim_1 trim_2 trim_3

* pmos pair
* 10 uA each, L 2 um for an Early voltage near 23 V
xm3 nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xm4 b pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* diode
* W/L 3.7/2 um puts gm = 100 uS at 10 uA (gm/ID 10.0). The 7.4 um2 of gate halves the M1 to M2
* threshold mismatch of a 1.92/1 um device, and that mismatch across the 92 mV on R sets most of
* the spread that the trim must take out (0.9% of gm per mV).
xm1 nb nb vss vss sg13_lv_nmos w=3.7u l=2u ng=1

* four units of M1, separate so that each draws its own mismatch
xm2a b nb source vss sg13_lv_nmos w=3.7u l=2u ng=1
xm2b b nb source vss sg13_lv_nmos w=3.7u l=2u ng=1
xm2c b nb source vss sg13_lv_nmos w=3.7u l=2u ng=1
xm2d b nb source vss sg13_lv_nmos w=3.7u l=2u ng=1

* source resistor
* gm*R comes out near 0.92 here, not 1, so R is about 9.4 kOhm at code 8 and 7.8 kOhm for the fixed part
xr_main source seg3 vss rppd w=1u l=29.89u b=0
* binary segments of 218 Ohm (w 2 um, about 130 Ohm/um plus 35 Ohm of heads).
* gm follows R to the power -0.84 only, so the step is 1.8 to 2.5 % of gm. The sixteen codes span
* 37 % of gm, which leaves about 6 % beyond the ss_cold and ff_hot codes for mismatch.
xr_seg3 seg3 seg2 vss rppd w=2u l=13.145u b=0
xr_seg2 seg2 seg1 vss rppd w=2u l=6.44u b=0
xr_seg1 seg1 seg0 vss rppd w=2u l=3.085u b=0
xr_seg0 seg0 vss vss rppd w=2u l=1.41u b=0

* trim switches, a high bit shorts its segment
* each switch is under a tenth of its segment at 1.08 V, ss, 0 C (708 Ohm um at L 0.13 um)
xm_sw3 seg3 trim_3 seg2 vss sg13_lv_nmos w=6u l=0.13u ng=1
xm_sw2 seg2 trim_2 seg1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xm_sw1 seg1 trim_1 seg0 vss sg13_lv_nmos w=24u l=0.13u ng=4
xm_sw0 seg0 trim_0 vss vss sg13_lv_nmos w=48u l=0.13u ng=8
.ends core
