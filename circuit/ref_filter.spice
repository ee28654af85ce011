* low-pass between pg and the reference PMOS gate, bypassed during start-up
.subckt ref_filter vdd vss pg pgf release gate

* series resistor
* rppd 0.5 / 155 um, about 80 kOhm, so the pole sits near 0.2 MHz with the capacitor below
xr_filter pg pgf vss rppd w=0.5u l=155u b=0

* capacitor to vdd
* cap_cmim 81 / 81 um, about 10 pF. It returns to vdd so that pgf rides the supply ramp with
* the PMOS source and only the VSG has to settle through the resistor. At a fixed pole the
* resistor's noise at pgf falls as the capacitor grows, which is why it is not smaller.
xc_filter pgf vdd cap_cmim w=81u l=81u

* kick while the start-up is active
* minimum logic, it only drives the kick gates
xinvn kick release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp kick release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* About 50 uA at tt with the gate at 1.2 V, ten times the start-up's own kick on pg. With the
* bypass below it pulls pg as well, so the core starts before the supply has finished ramping.
xm_kick_top pgf kick stack vss sg13_lv_nmos w=1.5u l=2u ng=1
xm_kick_bottom stack kick vss vss sg13_lv_nmos w=1.5u l=2u ng=1
* After release the stack is held at pg, so the off kick sees no VDS. A kick to vss leaked
* 4 nA at ff_hot, 0.3 mV across the resistor, and moved every output by 0.2 to 0.3 %.
xm_hold stack kick pg vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bypass gate
* The bypass must outlast release, because pg is still moving when nb passes 0.3 V. Opened
* at release, a 1 us ramp leaves pgf 0.1 V high, with 0.9 us to relax through the resistor.
* The gate is set to vdd while the start-up is active and then let down by a small copy of the
* core current into 1 pF, so the switch opens 1 to 25 us after release (later on slow ramps
* and at ss_cold). It opens slowly, so its channel charge drains to pg rather than onto pgf.
* The capacitor returns to vdd because release can come at 0.5 V of a slow ramp, and the gate
* must keep rising with pg.
* The gate is also a port: while it is high it switches on the OTA's start-up pair, which
* helps slew pg with this filter's capacitor on it.
xm_gate_set gate release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_bias_copy bias pg vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1
xm_bias_diode bias bias vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xm_gate_enable gate release drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_gate_reset drain bias vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xc_gate gate vdd cap_cmim w=25.6u l=25.6u

* bypass switch
* One NMOS, since pg sits too low for a PMOS to conduct at ss, 0 C. L 0.5 um has a lower
* threshold here than the minimum length, and holds about 7 kOhm with its gate only 0.45 V
* above pg. Once open it sees no VDS, because no DC current flows in the filter, so it leaves
* no offset on pgf.
xm_bypass pg gate pgf vss sg13_lv_nmos w=5u l=0.5u ng=1
.ends ref_filter
