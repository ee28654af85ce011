* array side: output compliance at code 31, high range

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 core_current=10u

.include ../../circuit/reference.spice
.include ../../circuit/cas_bias.spice
.include ../../circuit/mirror_array.spice
.include ../../circuit/sink.spice

* supply
vsupply vdd 0 {supply}
vground vss 0 0

* core stand-in
* a diode-connected copy of M3 sets pg for the core current
icore pg 0 {core_current}
xcore pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* control inputs through 1 kOhm
vhi hi_src 0 {supply}
rhi hi_src hi 1k
vcode0 c0_src 0 {supply}
vcode1 c1_src 0 {supply}
vcode2 c2_src 0 {supply}
vcode3 c3_src 0 {supply}
vcode4 c4_src 0 {supply}
rcode0 c0_src c0 1k
rcode1 c1_src c1 1k
rcode2 c2_src c2 1k
rcode3 c3_src c3 1k
rcode4 c4_src c4 1k
vfixed fixed_src 0 0
rfixed fixed_src fixed 1k

* blocks under test
xreference vdd vss pg hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference
xcas_bias vdd vss nmir vcas cas_bias
xarray vss nmir r0 r1 r2 r3 r4 r5 r6 r7
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 mirror_array
xsink0 vdd vss vcas nmir out0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 c0 c1 c2 c3 c4 sink
xsink1 vdd vss vcas nmir out1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 fixed fixed fixed fixed fixed sink
xsink2 vdd vss vcas nmir out2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 fixed fixed fixed fixed fixed sink
xsink3 vdd vss vcas nmir out3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 fixed fixed fixed fixed fixed sink
xwire_nmir nmir vss cparasitic c=150f
xwire_vcas vcas vss cparasitic c=150f

* output 0 swept directly, others at 0.6 V through 100 Ohm
vpin0 out0 0 0.6
vload1 load1 0 0.6
vload2 load2 0 0.6
vload3 load3 0 0.6
rload1 load1 out1 100
rload2 load2 out2 100
rload3 load3 out3 100

.options method=gear reltol=1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
dc vpin0 0.3 1.0 0.01
let sink_current = -i(vpin0)
meas dc current_low find sink_current at=0.3
meas dc current_high find sink_current at=1.0
let change_pct = 100 * (current_high - current_low) / current_high
let current_ua = current_high * 1e6
echo "change_pct = $&change_pct"
echo "current_ua = $&current_ua"
.endc

.end
