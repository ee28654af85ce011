* low-pass between pg and the reference PMOS gate, with a start-up kick on pgf
.subckt ref_filter vdd vss pg pgf release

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
* About 50 uA at tt with the gate at 1.2 V, ten times the start-up's own kick on pg. That kick
* cannot move the 10 pF in time, so pgf gets its own pull-down and the core no longer waits for it.
xm_kick_top pgf kick stack vss sg13_lv_nmos w=1.5u l=2u ng=1
xm_kick_bottom stack kick vss vss sg13_lv_nmos w=1.5u l=2u ng=1
* After release the stack is held at pg, so the off kick sees no VDS. A kick to vss leaked
* 4 nA at ff_hot, 0.3 mV across the resistor, and moved every output by 0.2 to 0.3 %.
xm_hold stack kick pg vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ref_filter
