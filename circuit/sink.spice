* one output: unit cascodes and their code switches
.subckt sink vdd vss vcas out d0 d1 d2 d3 d4 d5 code0 code1 code2 code3 code4

* base group, always on
* unit cascode W 3u L 0.13u: minimum L has the highest VT here, so an off cascode leaks under 4 nA at ff_hot
xcas0_0 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_1 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_2 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_3 out vcas d0 vss sg13_lv_nmos w=3u l=0.13u ng=1

* group 1, code bit 0
* code switches are minimum logic because they carry no DC current
xinvn1 code0_n code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1 code0_n code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn1 vcas code0 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp1 vcas code0_n gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull1 gate1 code0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas1_0 out gate1 d1 vss sg13_lv_nmos w=3u l=0.13u ng=1

* group 2, code bit 1
xinvn2 code1_n code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2 code1_n code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn2 vcas code1 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp2 vcas code1_n gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull2 gate2 code1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas2_0 out gate2 d2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas2_1 out gate2 d2 vss sg13_lv_nmos w=3u l=0.13u ng=1

* group 3, code bit 2
xinvn3 code2_n code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3 code2_n code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn3 vcas code2 gate3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp3 vcas code2_n gate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull3 gate3 code2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas3_0 out gate3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_1 out gate3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_2 out gate3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_3 out gate3 d3 vss sg13_lv_nmos w=3u l=0.13u ng=1

* group 4, code bit 3
xinvn4 code3_n code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4 code3_n code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn4 vcas code3 gate4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp4 vcas code3_n gate4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull4 gate4 code3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas4_0 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_1 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_2 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_3 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_4 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_5 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_6 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_7 out gate4 d4 vss sg13_lv_nmos w=3u l=0.13u ng=1

* group 5, code bit 4
xinvn5 code4_n code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5 code4_n code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn5 vcas code4 gate5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp5 vcas code4_n gate5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull5 gate5 code4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas5_0 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_1 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_2 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_3 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_4 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_5 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_6 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_7 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_8 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_9 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_10 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_11 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_12 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_13 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_14 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_15 out gate5 d5 vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends sink
