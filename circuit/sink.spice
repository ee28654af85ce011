* one output: unit cascodes, their code switches, and the charge balance on nmir
.subckt sink vdd vss vcas nmir out d0 d1 d2 d3 d4 d5 code0 code1 code2 code3 code4

* base group, always on
* unit cascode W 3u L 0.13u: minimum L has the highest VT here, so an off cascode leaks under 4 nA at ff_hot
* The base group sits on the shared vcas, which no switching here disturbs.
xcas0_0 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_1 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_2 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_3 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1

* switched groups' own cascode bias
* A group turning on draws its cascode gates' charge from here, not from the shared vcas, which
* dipped 140 to 240 mV on a 0 to 31 step and took every other output down by 75 % for a few ns.
* About 100 kOhm and 1 pF, so the shared vcas sees only the recharge, spread over 0.1 us.
xr_own vcas vcas_own vss rppd w=0.5u l=200u b=0
xc_own vcas_own vss cap_cmim w=26u l=26u

* group 1, code bit 0
* code switches are minimum logic because they carry no DC current
xinvn1 code0_n code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1 code0_n code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn1 vcas_own code0 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp1 vcas_own code0_n gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull1 gate1 code0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* About 50 kOhm into the cascode gates, so the group's unit drains move in 5 to 10 ns. In the
* drawn array each drain track runs beside other outputs' tracks (up to 15 fF), and a step in 1 ns
* coupled 10 to 20 % into their currents.
xr_slow1 gate1 slow1 vss rppd w=0.5u l=100u b=0
xcas1_0 out slow1 d1 vss sg13_lv_nmos w=3u l=0.13u ng=1
* charge balance on nmir
* An off group's units sit at VDS = 0 with about twice the channel charge of a saturated unit,
* and they take it from nmir: a 0 to 31 step moved nmir by 6 mV and the other outputs by 12 to
* 16 % for up to 1 us. NMOS capacitors on nmir give that charge back. Their channel is on (source
* and drain at vss) while the group is on, and gone (at the base drain d0) while it is off.
* One 6.4 / 5 um for every two units, at the units' L so they follow the units over range and
* corner, sized on the xtalk bench. The high level is d0 and not vdd, because a full swing put its
* overlap charge on nmir too. The switches are of minimum length, whose high VT keeps their leakage
* out of d0 (a 1 um pull-down added 17 nA to a code-0 output at ff_hot), and about 15 kOhm in the
* pull-down lets the capacitors take their charge about as slowly as the units give it up.
xr_balance1 balance1 balance_low1 vss rppd w=0.5u l=30u b=0
xbalance_low1 balance_low1 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance_high1 balance1 code0_n d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance1_0 balance1 nmir balance1 vss sg13_lv_nmos w=3.2u l=5u ng=1

* group 2, code bit 1
xinvn2 code1_n code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2 code1_n code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn2 vcas_own code1 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp2 vcas_own code1_n gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull2 gate2 code1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr_slow2 gate2 slow2 vss rppd w=0.5u l=100u b=0
xcas2_0 out slow2 d2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas2_1 out slow2 d2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xr_balance2 balance2 balance_low2 vss rppd w=0.5u l=30u b=0
xbalance_low2 balance_low2 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance_high2 balance2 code1_n d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance2_0 balance2 nmir balance2 vss sg13_lv_nmos w=6.4u l=5u ng=1

* group 3, code bit 2
xinvn3 code2_n code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3 code2_n code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn3 vcas_own code2 gate3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp3 vcas_own code2_n gate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull3 gate3 code2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr_slow3 gate3 slow3 vss rppd w=0.5u l=100u b=0
xcas3_0 out slow3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_1 out slow3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_2 out slow3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_3 out slow3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xr_balance3 balance3 balance_low3 vss rppd w=0.5u l=30u b=0
xbalance_low3 balance_low3 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance_high3 balance3 code2_n d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance3_0 balance3 nmir balance3 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance3_1 balance3 nmir balance3 vss sg13_lv_nmos w=6.4u l=5u ng=1

* group 4, code bit 3
xinvn4 code3_n code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4 code3_n code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn4 vcas_own code3 gate4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp4 vcas_own code3_n gate4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull4 gate4 code3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr_slow4 gate4 slow4 vss rppd w=0.5u l=100u b=0
xcas4_0 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_1 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_2 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_3 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_4 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_5 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_6 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_7 out slow4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xr_balance4 balance4 balance_low4 vss rppd w=0.5u l=30u b=0
xbalance_low4 balance_low4 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance_high4 balance4 code3_n d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance4_0 balance4 nmir balance4 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance4_1 balance4 nmir balance4 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance4_2 balance4 nmir balance4 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance4_3 balance4 nmir balance4 vss sg13_lv_nmos w=6.4u l=5u ng=1

* group 5, code bit 4
xinvn5 code4_n code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5 code4_n code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn5 vcas_own code4 gate5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp5 vcas_own code4_n gate5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull5 gate5 code4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr_slow5 gate5 slow5 vss rppd w=0.5u l=100u b=0
xcas5_0 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_1 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_2 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_3 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_4 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_5 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_6 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_7 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_8 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_9 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_10 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_11 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_12 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_13 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_14 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_15 out slow5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xr_balance5 balance5 balance_low5 vss rppd w=0.5u l=30u b=0
xbalance_low5 balance_low5 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance_high5 balance5 code4_n d0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbalance5_0 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_1 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_2 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_3 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_4 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_5 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_6 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
xbalance5_7 balance5 nmir balance5 vss sg13_lv_nmos w=6.4u l=5u ng=1
.ends sink
