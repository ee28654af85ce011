* needlebias mirror array alone: every group's current in both ranges
.include ../circuit/reference.spice
.include ../circuit/cas_bias.spice

vsupply vdd 0 {vdd}

* core stand-in
* a diode-connected copy of M3 on pg takes 10 uA from a source with 10 MOhm across it
icore pg 0 10u
rcore pg 0 10meg
xcore pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* range, 0 then 1, through 1 kOhm
vrange range 0 dc 0
bhi hi_src 0 v = {vdd} * v(range)
rhi hi_src hi 1k

* reference slices and their cascodes, as in the top level
xreference vdd 0 pg hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference
xcas_bias vdd 0 nmir vcas cas_bias

* array under test
xarray 0 nmir r0 r1 r2 r3 r4 r5 r6 r7
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 mirror_array

* output cascodes, every group on its own drain
* Each unit keeps its own cascode (the sink's W 3u L 0.13u on vcas), so every unit drain
* sits where the sink holds it, while each group's current is read on its own.
.subckt group_cascodes vcas d0 d1 d2 d3 d4 d5 o0 o1 o2 o3 o4 o5
xcas0_0 o0 vcas d0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_1 o0 vcas d0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_2 o0 vcas d0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas0_3 o0 vcas d0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas1_0 o1 vcas d1 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas2_0 o2 vcas d2 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas2_1 o2 vcas d2 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_0 o3 vcas d3 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_1 o3 vcas d3 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_2 o3 vcas d3 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas3_3 o3 vcas d3 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_0 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_1 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_2 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_3 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_4 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_5 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_6 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas4_7 o4 vcas d4 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_0 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_1 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_2 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_3 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_4 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_5 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_6 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_7 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_8 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_9 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_10 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_11 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_12 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_13 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_14 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
xcas5_15 o5 vcas d5 0 sg13_lv_nmos w=3u l=0.13u ng=1
.ends group_cascodes
xcascodes0 vcas d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 o0_0 o0_1 o0_2 o0_3 o0_4 o0_5 group_cascodes
xcascodes1 vcas d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 group_cascodes
xcascodes2 vcas d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 group_cascodes
xcascodes3 vcas d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 o3_0 o3_1 o3_2 o3_3 o3_4 o3_5 group_cascodes

* group outputs at 0.6 V through 100 Ohm
vload0_0 load0_0 0 0.6
vload0_1 load0_1 0 0.6
vload0_2 load0_2 0 0.6
vload0_3 load0_3 0 0.6
vload0_4 load0_4 0 0.6
vload0_5 load0_5 0 0.6
vload1_0 load1_0 0 0.6
vload1_1 load1_1 0 0.6
vload1_2 load1_2 0 0.6
vload1_3 load1_3 0 0.6
vload1_4 load1_4 0 0.6
vload1_5 load1_5 0 0.6
vload2_0 load2_0 0 0.6
vload2_1 load2_1 0 0.6
vload2_2 load2_2 0 0.6
vload2_3 load2_3 0 0.6
vload2_4 load2_4 0 0.6
vload2_5 load2_5 0 0.6
vload3_0 load3_0 0 0.6
vload3_1 load3_1 0 0.6
vload3_2 load3_2 0 0.6
vload3_3 load3_3 0 0.6
vload3_4 load3_4 0 0.6
vload3_5 load3_5 0 0.6
rload0_0 load0_0 o0_0 100
rload0_1 load0_1 o0_1 100
rload0_2 load0_2 o0_2 100
rload0_3 load0_3 o0_3 100
rload0_4 load0_4 o0_4 100
rload0_5 load0_5 o0_5 100
rload1_0 load1_0 o1_0 100
rload1_1 load1_1 o1_1 100
rload1_2 load1_2 o1_2 100
rload1_3 load1_3 o1_3 100
rload1_4 load1_4 o1_4 100
rload1_5 load1_5 o1_5 100
rload2_0 load2_0 o2_0 100
rload2_1 load2_1 o2_1 100
rload2_2 load2_2 o2_2 100
rload2_3 load2_3 o2_3 100
rload2_4 load2_4 o2_4 100
rload2_5 load2_5 o2_5 100
rload3_0 load3_0 o3_0 100
rload3_1 load3_1 o3_1 100
rload3_2 load3_2 o3_2 100
rload3_3 load3_3 o3_3 100
rload3_4 load3_4 o3_4 100
rload3_5 load3_5 o3_5 100

.control
set num_threads=1
save v(range) i(vload0_0) i(vload0_1) i(vload0_2) i(vload0_3) i(vload0_4) i(vload0_5) i(vload1_0) i(vload1_1) i(vload1_2) i(vload1_3) i(vload1_4) i(vload1_5) i(vload2_0) i(vload2_1) i(vload2_2) i(vload2_3) i(vload2_4) i(vload2_5) i(vload3_0) i(vload3_1) i(vload3_2) i(vload3_3) i(vload3_4) i(vload3_5)
dc vrange 0 1 1
set wr_singlescale
wrdata array_dnl.txt v(range) i(vload0_0) i(vload0_1) i(vload0_2) i(vload0_3) i(vload0_4) i(vload0_5) i(vload1_0) i(vload1_1) i(vload1_2) i(vload1_3) i(vload1_4) i(vload1_5) i(vload2_0) i(vload2_1) i(vload2_2) i(vload2_3) i(vload2_4) i(vload2_5) i(vload3_0) i(vload3_1) i(vload3_2) i(vload3_3) i(vload3_4) i(vload3_5)
.endc

.end
