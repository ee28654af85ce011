* reference branch: 10 uA copy and the eight slice cascodes
.subckt reference vdd vss pg hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7

* 10 uA copy on pg
* W 8u L 2u: exactly the core's M3, so it carries the core current (Early voltage near 23 V)
xcopy top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* drain level shift
* The gate is at vss and the well at its own source, so the copy's drain sits one PMOS VSG above vss
* (0.59 V at tt), nearer M3's drain at node A than nmir is. With its drain at nmir the copy runs about 1% high.
xlevel nmir vss top top sg13_lv_pmos w=8u l=2u ng=1

* range inverter
* minimum length logic, sized only to switch a gate line
xinvn hi_n hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp hi_n hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cascode gate of slices 2 to 7
* the pass gate carries no DC current, so small devices will do
xpassn vcas hi_n cas_hi vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp vcas hi cas_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1
* pull-down keeps the off cascodes at VGS <= 0
xpull cas_hi hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* slice cascodes
* Twice the output cascode's width. They sit at 0.02 to 0.06 V of VDS against 0.4 V for the output
* cascodes, and the extra width takes back the VGS that DIBL and triode add there, so the units match in VDS.
xcas0 nmir vcas r0 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas1 nmir vcas r1 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas2 nmir cas_hi r2 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas3 nmir cas_hi r3 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas4 nmir cas_hi r4 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas5 nmir cas_hi r5 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas6 nmir cas_hi r6 vss sg13_lv_nmos w=6u l=0.13u ng=1
xcas7 nmir cas_hi r7 vss sg13_lv_nmos w=6u l=0.13u ng=1

* range-step kick
* In the high range two slices alone must lift nmir and its 60 to 70 pF of unit gates by about 0.1 V,
* a 0.45 us time constant at ff_hot. On a rising hi a pulse of about 0.18 us (rppd into cap_cmim, then a NAND)
* turns on a PMOS into nmir that brings most of that charge. 1 / 1.5 um left -6 to +9% of the step
* at the three corners, where 1 / 1 um overshot by 33% at ss_cold.
xdelay_r hi hi_late vss rppd w=0.5u l=200u b=0
xdelay_c hi_late vss cap_cmim w=40u l=40u
xlate_n late_n hi_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlate_p late_n hi_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand_n1 kick_n hi nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand_n2 nand_mid late_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand_p1 kick_n hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand_p2 kick_n late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xkick nmir kick_n vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1
.ends reference
