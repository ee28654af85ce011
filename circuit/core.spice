* beta multiplier core, K = 4, with 4-bit trim of R
.subckt core vdd vss pg nb b trim_0 trim_1 trim_2 trim_3 pcas

* pmos pair
* 10 uA each, L 2 um for an Early voltage near 23 V
xm3 a_top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xm4 b_top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* pmos cascodes
* The replica's PMOS and the reference copy have the same cascode on pcas, so every copy on pg sits at
* M3's VSD, and that VSD follows pcas instead of the supply. Without them a copy's current rose about
* 0.4% from 1.08 to 1.32 V through its Early voltage, and its drain took the whole ripple.
xm3_cas nb pcas a_top vdd sg13_lv_pmos w=8u l=1u ng=1
xm4_cas b pcas b_top vdd sg13_lv_pmos w=8u l=1u ng=1

* cascode gate bias
* A copy of M1 at about a tenth of its current into a small PMOS diode puts pcas about 0.9 V under
* vdd, which leaves M3 0.29 V of VSD at 1.08 V and its cascode room above nb at ss, 0 C.
xcas_sink pcas nb vss vss sg13_lv_nmos w=0.74u l=4u ng=1
xcas_diode pcas pcas vdd vdd sg13_lv_pmos w=0.4u l=5u ng=1
* about 0.15 pF, so pcas follows vdd above the diode's own pole as well
xcas_follow pcas vdd cap_cmim w=10u l=10u
* Tens of nA from the supply, so pcas exists before nb has risen. A 20 um bleed drew a third of
* the bias and its rise with the supply kept pcas from following vdd.
xcas_bleed pcas vdd vss vss sg13_lv_nmos w=0.15u l=100u ng=1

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
* Each switch is under 1% of its segment at 1.08 V, ss, 0 C (708 Ohm um at L 0.13 um). Their gates
* are the trim pins, at vdd, and at a tenth of this width the falling on-resistance moved gm by
* 0.45% at tt and 0.9% at ss_cold from 1.08 to 1.32 V.
xm_sw3 seg3 trim_3 seg2 vss sg13_lv_nmos w=60u l=0.13u ng=10
xm_sw2 seg2 trim_2 seg1 vss sg13_lv_nmos w=120u l=0.13u ng=20
xm_sw1 seg1 trim_1 seg0 vss sg13_lv_nmos w=240u l=0.13u ng=40
xm_sw0 seg0 trim_0 vss vss sg13_lv_nmos w=480u l=0.13u ng=80
.ends core
