* array side: unit current mismatch at 1.25 uA

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option seed=1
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
vhi hi_src 0 0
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
vfixed fixed_src 0 {supply}
rfixed fixed_src fixed 1k

* blocks under test
xreference vdd vss pg hi nmir vcas r0 r1 r2 r3 r4 r5 r6 r7 reference
xcas_bias vdd vss nmir vcas cas_bias
xarray vss nmir r0 r1 r2 r3 r4 r5 r6 r7
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 mirror_array
xsink0 vdd vss vcas out0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 c0 c1 c2 c3 c4 sink
xsink1 vdd vss vcas out1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 fixed fixed fixed fixed fixed sink
xsink2 vdd vss vcas out2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 fixed fixed fixed fixed fixed sink
xsink3 vdd vss vcas out3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 fixed fixed fixed fixed fixed sink
xwire_nmir nmir vss cparasitic c=150f
xwire_vcas vcas vss cparasitic c=150f

* output loads, 0.6 V through 100 Ohm
vload0 load0 0 0.6
vload1 load1 0 0.6
vload2 load2 0 0.6
vload3 load3 0 0.6
rload0 load0 out0 100
rload1 load1 out1 100
rload2 load2 out2 100
rload3 load3 out3 100

.options method=gear reltol=1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op

* output units only, since the reference units sit at a lower VDS
let unit = vector(28) * 0
let unit[0] = @n.xarray.xout0_1_0.nsg13_lv_nmos[ids]
let unit[1] = @n.xarray.xout1_1_0.nsg13_lv_nmos[ids]
let unit[2] = @n.xarray.xout2_1_0.nsg13_lv_nmos[ids]
let unit[3] = @n.xarray.xout3_1_0.nsg13_lv_nmos[ids]
let unit[4] = @n.xarray.xout0_2_0.nsg13_lv_nmos[ids]
let unit[5] = @n.xarray.xout0_2_1.nsg13_lv_nmos[ids]
let unit[6] = @n.xarray.xout1_2_0.nsg13_lv_nmos[ids]
let unit[7] = @n.xarray.xout1_2_1.nsg13_lv_nmos[ids]
let unit[8] = @n.xarray.xout2_2_0.nsg13_lv_nmos[ids]
let unit[9] = @n.xarray.xout2_2_1.nsg13_lv_nmos[ids]
let unit[10] = @n.xarray.xout3_2_0.nsg13_lv_nmos[ids]
let unit[11] = @n.xarray.xout3_2_1.nsg13_lv_nmos[ids]
let unit[12] = @n.xarray.xout0_0_0.nsg13_lv_nmos[ids]
let unit[13] = @n.xarray.xout0_0_1.nsg13_lv_nmos[ids]
let unit[14] = @n.xarray.xout0_0_2.nsg13_lv_nmos[ids]
let unit[15] = @n.xarray.xout0_0_3.nsg13_lv_nmos[ids]
let unit[16] = @n.xarray.xout1_0_0.nsg13_lv_nmos[ids]
let unit[17] = @n.xarray.xout1_0_1.nsg13_lv_nmos[ids]
let unit[18] = @n.xarray.xout1_0_2.nsg13_lv_nmos[ids]
let unit[19] = @n.xarray.xout1_0_3.nsg13_lv_nmos[ids]
let unit[20] = @n.xarray.xout2_0_0.nsg13_lv_nmos[ids]
let unit[21] = @n.xarray.xout2_0_1.nsg13_lv_nmos[ids]
let unit[22] = @n.xarray.xout2_0_2.nsg13_lv_nmos[ids]
let unit[23] = @n.xarray.xout2_0_3.nsg13_lv_nmos[ids]
let unit[24] = @n.xarray.xout3_0_0.nsg13_lv_nmos[ids]
let unit[25] = @n.xarray.xout3_0_1.nsg13_lv_nmos[ids]
let unit[26] = @n.xarray.xout3_0_2.nsg13_lv_nmos[ids]
let unit[27] = @n.xarray.xout3_0_3.nsg13_lv_nmos[ids]
let average = mean(unit)
let spread = sqrt(mean((unit - average) ^ 2) * 28 / 27)
let sigma_pct = 100 * spread / average
let unit_ua = average * 1e6
echo "unit_ua = $&unit_ua"
echo "sigma_pct = $&sigma_pct"
.endc

.end
