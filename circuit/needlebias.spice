* needlebias top level
.subckt needlebias vdd vss out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4
+ code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest

* core loop
xcore vdd vss pg nb b trim_0 trim_1 trim_2 trim_3 core
xota vdd vss b nb pg pg b bypass ota
xstartup vdd vss nb pg nmir release startup
xfilter vdd vss pg pgf release bypass ref_filter
xreplica vdd vss pg gmtest replica

* reference side
xreference vdd vss pgf hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference
xcas_bias vdd vss nmir vcas cas_bias
xarray vss nmir r0 r1 r2 r3 r4 r5 r6 r7
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 mirror_array

* output sinks
xsink0 vdd vss vcas nmir out0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 code0_0 code0_1 code0_2 code0_3 code0_4 sink
xsink1 vdd vss vcas nmir out1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 code1_0 code1_1 code1_2 code1_3 code1_4 sink
xsink2 vdd vss vcas nmir out2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 code2_0 code2_1 code2_2 code2_3 code2_4 sink
xsink3 vdd vss vcas nmir out3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 code3_0 code3_1 code3_2 code3_3 code3_4 sink

* estimated wire loads
* nmir has none here, because it runs inside the drawn array, whose extraction carries it
xwire_pg pg vss cparasitic c=20f
xwire_pgf pgf vss cparasitic c=10f
xwire_nb nb vss cparasitic c=10f
xwire_b b vss cparasitic c=10f
xwire_vcas vcas vss cparasitic c=150f
.ends needlebias
