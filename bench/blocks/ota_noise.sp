* OTA gain and load-to-pair noise in the whole circuit, 40 uA on out0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8
.options method=gear reltol=1e-4

.include ../../circuit/core.spice
.include ../../circuit/ota.spice
.include ../../circuit/startup.spice
.include ../../circuit/ref_filter.spice
.include ../../circuit/replica.spice
.include ../../circuit/reference.spice
.include ../../circuit/cas_bias.spice
.include ../../circuit/mirror_array.spice
.include ../../circuit/sink.spice
.include ../../circuit/needlebias.spice

* trim bits
.param bit3={floor(trim/8)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit0={trim - 2*floor(trim/2)}

vsupply vdd 0 {supply}

* code 28 on every output, low range
rcode_hi vdd code_hi 1k noisy=0
rcode_lo code_lo 0 1k noisy=0
rt0_hi vdd t0 {bit0 > 0 ? 1k : 1g} noisy=0
rt0_lo t0 0 {bit0 > 0 ? 1g : 1k} noisy=0
rt1_hi vdd t1 {bit1 > 0 ? 1k : 1g} noisy=0
rt1_lo t1 0 {bit1 > 0 ? 1g : 1k} noisy=0
rt2_hi vdd t2 {bit2 > 0 ? 1k : 1g} noisy=0
rt2_lo t2 0 {bit2 > 0 ? 1g : 1k} noisy=0
rt3_hi vdd t3 {bit3 > 0 ? 1k : 1g} noisy=0
rt3_lo t3 0 {bit3 > 0 ? 1g : 1k} noisy=0

* outputs at 0.6 V through noiseless 100 Ohm
vout0 out0_src 0 dc 0.6 ac 0
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout0 out0_src out0 100 noisy=0
rout1 out1_src out1 100 noisy=0
rout2 out2_src out2 100 noisy=0
rout3 out3_src out3 100 noisy=0

xdut vdd 0 out0 out1 out2 out3
+ code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_hi code_hi
+ code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_hi code_hi
+ code_lo t0 t1 t2 t3 gmtest needlebias

* Test current into node B for the OTA's gain. In the closed loop the OTA still gives
* v(pg) = A (v(b) - v(nb)), so no loop has to be broken.
itest 0 xdut.b dc 0 ac 1n

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set sqrnoise

* operating point
op
let gm1 = @n.xdut.xota.xm_inn.nsg13_lv_nmos[gm]
let gds1 = @n.xdut.xota.xm_inn.nsg13_lv_nmos[gds]
let gds2 = @n.xdut.xota.xm_load.nsg13_lv_pmos[gds]
let gain_expected = gm1 / (gds1 + gds2)
let gain_expected_db = db(gain_expected)
let gm_pair_us = gm1 / 1u
let gm_load_us = @n.xdut.xota.xm_load.nsg13_lv_pmos[gm] / 1u
let gm_id_pair = gm1 / @n.xdut.xota.xm_inn.nsg13_lv_nmos[ids]
let gm_id_load = @n.xdut.xota.xm_load.nsg13_lv_pmos[gm] / abs(@n.xdut.xota.xm_load.nsg13_lv_pmos[ids])
let tail_ua = @n.xdut.xota.xm_tail.nsg13_lv_nmos[ids] / 1u
let vsd_mirror = v(vdd) - v(xdut.xota.mirror)
let vsd_out = v(vdd) - v(xdut.pg)
let offset_mv = (v(xdut.b) - v(xdut.nb)) / 1m
let iout0_ua = -i(vout0) / 1u
let idd_ua = -i(vsupply) / 1u
print gm_pair_us gm_load_us gm_id_pair gm_id_load tail_ua vsd_mirror vsd_out offset_mv iout0_ua idd_ua
echo "gain_expected_db = $&gain_expected_db"
set op_plot = $curplot

* gain at low frequency
ac lin 1 10 10
let gain = mag(v(xdut.pg)) / mag(v(xdut.b) - v(xdut.nb))
let gain_db = db(gain)
let gain_ratio = gain / {$op_plot}.gain_expected
echo "gain_db = $&gain_db"
echo "gain_ratio = $&gain_ratio"

* load-to-pair noise, as a ratio of powers at the output, with the load's source resistors
alter itest acmag=0
alter vout0 acmag=1
* generator names hold dots, so they are quoted, one to an expression
noise v(out0, out0_src) vout0 lin 1 1k 1k 1
let pair = "onoise_n.xdut.xota.xm_inp.nsg13_lv_nmos"
let pair = pair + "onoise_n.xdut.xota.xm_inn.nsg13_lv_nmos"
let load = "onoise_n.xdut.xota.xm_load_diode.nsg13_lv_pmos"
let load = load + "onoise_n.xdut.xota.xm_load.nsg13_lv_pmos"
let load = load + "onoise_n.xdut.xota.xr_load_diode.nr1"
let load = load + "onoise_n.xdut.xota.xr_load.nr1"
let ratio_1k = load / pair
let noise_1k_pa = sqrt(onoise_spectrum) / 100 / 1p
echo "ratio_1k = $&ratio_1k"
echo "noise_1k_pa = $&noise_1k_pa"
noise v(out0, out0_src) vout0 lin 1 1meg 1meg 1
let pair = "onoise_n.xdut.xota.xm_inp.nsg13_lv_nmos"
let pair = pair + "onoise_n.xdut.xota.xm_inn.nsg13_lv_nmos"
let load = "onoise_n.xdut.xota.xm_load_diode.nsg13_lv_pmos"
let load = load + "onoise_n.xdut.xota.xm_load.nsg13_lv_pmos"
let load = load + "onoise_n.xdut.xota.xr_load_diode.nr1"
let load = load + "onoise_n.xdut.xota.xr_load.nr1"
let ratio_1meg = load / pair
let noise_1meg_pa = sqrt(onoise_spectrum) / 100 / 1p
echo "ratio_1meg = $&ratio_1meg"
echo "noise_1meg_pa = $&noise_1meg_pa"
.endc
.end
