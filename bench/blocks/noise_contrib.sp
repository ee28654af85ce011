* needlebias noise contributions at 1 MHz, 40 uA on out0, tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.include ../../circuit/core.spice
.include ../../circuit/ota.spice
.include ../../circuit/startup.spice
.include ../../circuit/replica.spice
.include ../../circuit/reference.spice
.include ../../circuit/cas_bias.spice
.include ../../circuit/mirror_array.spice
.include ../../circuit/sink.spice
.include ../../circuit/ref_filter.spice
.include ../../circuit/needlebias.spice

vsupply vdd 0 {supply}

* low range code 28 first, then the high range at code 4
vsel sel 0 dc 0
bsel_low low_src 0 v = {supply} * (1 - v(sel))
bsel_high high_src 0 v = {supply} * v(sel)
vhigh always 0 dc {supply}
rcode0_0 0 code0_0 1k noisy=0
rcode0_1 0 code0_1 1k noisy=0
rcode0_2 always code0_2 1k noisy=0
rcode0_3 low_src code0_3 1k noisy=0
rcode0_4 low_src code0_4 1k noisy=0
rcode1_0 0 code1_0 1k noisy=0
rcode1_1 0 code1_1 1k noisy=0
rcode1_2 always code1_2 1k noisy=0
rcode1_3 low_src code1_3 1k noisy=0
rcode1_4 low_src code1_4 1k noisy=0
rcode2_0 0 code2_0 1k noisy=0
rcode2_1 0 code2_1 1k noisy=0
rcode2_2 always code2_2 1k noisy=0
rcode2_3 low_src code2_3 1k noisy=0
rcode2_4 low_src code2_4 1k noisy=0
rcode3_0 0 code3_0 1k noisy=0
rcode3_1 0 code3_1 1k noisy=0
rcode3_2 always code3_2 1k noisy=0
rcode3_3 low_src code3_3 1k noisy=0
rcode3_4 low_src code3_4 1k noisy=0
rhi high_src hi 1k noisy=0

* trim code 8
rtrim_0 0 trim_0 1k noisy=0
rtrim_1 0 trim_1 1k noisy=0
rtrim_2 0 trim_2 1k noisy=0
rtrim_3 always trim_3 1k noisy=0

* outputs at 0.6 V through noiseless 100 Ohm
vout0 out0_src 0 dc 0.6 ac 1
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout0 out0_src out0 100 noisy=0
rout1 out1_src out1 100 noisy=0
rout2 out2_src out2 100 noisy=0
rout3 out3_src out3 100 noisy=0

xdut vdd 0 out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest needlebias

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set sqrnoise

* Every generator's share of v(out0)^2 in V^2/Hz. Divide by 1e4 for A^2/Hz in out0.
noise v(out0, out0_src) vout0 lin 1 1meg 1meg 1
set low_plot = $curplot
alter vsel dc = 1
noise v(out0, out0_src) vout0 lin 1 1meg 1meg 1
set high_plot = $curplot

* each noise run opens one plot, so name them rather than count them
setplot $low_plot
print all
setplot $high_plot
print all
.endc
.end
