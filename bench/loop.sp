* needlebias OTA loop, Tian probe between the OTA output and pg
.include ../circuit/needlebias.spice

* The top with the OTA's output on its own net, probe_a, and pg brought out as probe_x.
* Every other line is as in circuit/needlebias.spice (tests/test_loop_copy.py checks it).
.subckt needlebias_loop vdd vss out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4
+ code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest probe_a pg

xcore vdd vss pg nb b trim_0 trim_1 trim_2 trim_3 core
xota vdd vss b nb probe_a pg b ota
xstartup vdd vss nb pg nmir release startup
xfilter vdd vss pg pgf release ref_filter
xreplica vdd vss pg gmtest replica

xreference vdd vss pgf hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference
xcas_bias vdd vss nmir vcas cas_bias
xarray vss nmir r0 r1 r2 r3 r4 r5 r6 r7
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 mirror_array

xsink0 vdd vss vcas out0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 code0_0 code0_1 code0_2 code0_3 code0_4 sink
xsink1 vdd vss vcas out1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 code1_0 code1_1 code1_2 code1_3 code1_4 sink
xsink2 vdd vss vcas out2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 code2_0 code2_1 code2_2 code2_3 code2_4 sink
xsink3 vdd vss vcas out3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 code3_0 code3_1 code3_2 code3_3 code3_4 sink

xwire_pg pg vss cparasitic c=20f
xwire_pgf pgf vss cparasitic c=10f
xwire_nb nb vss cparasitic c=10f
xwire_b b vss cparasitic c=10f
xwire_nmir nmir vss cparasitic c=150f
xwire_vcas vcas vss cparasitic c=150f
.ends needlebias_loop

vsupply vdd 0 {vdd}

* code 12 on every output, low range, trim code 8
vhigh high 0 dc {vdd}
rcode0_0 0 code0_0 1k
rcode0_1 0 code0_1 1k
rcode0_2 high code0_2 1k
rcode0_3 high code0_3 1k
rcode0_4 0 code0_4 1k
rcode1_0 0 code1_0 1k
rcode1_1 0 code1_1 1k
rcode1_2 high code1_2 1k
rcode1_3 high code1_3 1k
rcode1_4 0 code1_4 1k
rcode2_0 0 code2_0 1k
rcode2_1 0 code2_1 1k
rcode2_2 high code2_2 1k
rcode2_3 high code2_3 1k
rcode2_4 0 code2_4 1k
rcode3_0 0 code3_0 1k
rcode3_1 0 code3_1 1k
rcode3_2 high code3_2 1k
rcode3_3 high code3_3 1k
rcode3_4 0 code3_4 1k
rhi 0 hi 1k
rtrim_0 0 trim_0 1k
rtrim_1 0 trim_1 1k
rtrim_2 0 trim_2 1k
rtrim_3 high trim_3 1k

vout0 out0_src 0 dc 0.6
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout0 out0_src out0 100
rout1 out1_src out1 100
rout2 out2_src out2 100
rout3 out3_src out3 100

xdut vdd 0 out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest probe_a probe_x needlebias_loop

* probe: v(probe_x) = v(probe_a) + vtian, itian into probe_x
vtian probe_x probe_a dc 0 ac 1
itian 0 probe_x dc 0 ac 0

.control
set num_threads=1
save v(probe_a) i(vtian)
set wr_singlescale

* voltage run
ac dec 40 1 1g
wrdata loop_voltage.txt v(probe_a)

* current run
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 1 1g
wrdata loop_current.txt i(vtian)
.endc
