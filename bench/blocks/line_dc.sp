whole-circuit output current against the supply, with CML loads riding it, one code and range
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8 hi=0 code=0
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
.include ../cml_load.spice

* trim bits
.param bit3={floor(trim/8)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit0={trim - 2*floor(trim/2)}
.param c0={code - 2*floor(code/2)}
.param c1={floor(code/2) - 2*floor(code/4)}
.param c2={floor(code/4) - 2*floor(code/8)}
.param c3={floor(code/8) - 2*floor(code/16)}
.param c4={floor(code/16)}

* the supply, swept from 1.08 to 1.32 V
vdd vdd 0 dc {supply}

* Pins are tied through 1 kOhm to vdd or vss, as a tester ties them.
rc0 code_0 0 {c0 > 0 ? 1g : 1k}
rc0h vdd code_0 {c0 > 0 ? 1k : 1g}
rc1 code_1 0 {c1 > 0 ? 1g : 1k}
rc1h vdd code_1 {c1 > 0 ? 1k : 1g}
rc2 code_2 0 {c2 > 0 ? 1g : 1k}
rc2h vdd code_2 {c2 > 0 ? 1k : 1g}
rc3 code_3 0 {c3 > 0 ? 1g : 1k}
rc3h vdd code_3 {c3 > 0 ? 1k : 1g}
rc4 code_4 0 {c4 > 0 ? 1g : 1k}
rc4h vdd code_4 {c4 > 0 ? 1k : 1g}
rhi_hi vdd range {hi > 0 ? 1k : 1g}
rhi_lo range 0 {hi > 0 ? 1g : 1k}
rt0_hi vdd t0 {bit0 > 0 ? 1k : 1g}
rt0_lo t0 0 {bit0 > 0 ? 1g : 1k}
rt1_hi vdd t1 {bit1 > 0 ? 1k : 1g}
rt1_lo t1 0 {bit1 > 0 ? 1g : 1k}
rt2_hi vdd t2 {bit2 > 0 ? 1k : 1g}
rt2_lo t2 0 {bit2 > 0 ? 1g : 1k}
rt3_hi vdd t3 {bit3 > 0 ? 1k : 1g}
rt3_lo t3 0 {bit3 > 0 ? 1g : 1k}

* Each output is the tail of a CML pair whose inputs sit 0.225 V below vdd, so the
* output node rides the supply as it does in the driver. The pair is held in one state.
vcm vdd cm dc 0.225
vdata data cm dc -0.075
xload0 vdd 0 tail0 data cm cml_load
xload1 vdd 0 tail1 data cm cml_load
xload2 vdd 0 tail2 data cm cml_load
xload3 vdd 0 tail3 data cm cml_load
vout0 out0 tail0 dc 0
vout1 out1 tail1 dc 0
vout2 out2 tail2 dc 0
vout3 out3 tail3 dc 0

* every output at the one code
xdut vdd 0 out0 out1 out2 out3
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ range t0 t1 t2 t3 gmtest needlebias
igm 0 gmtest dc 0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
dc vdd 1.08 1.32 0.04
* out0 current, the base group's unit drain, a reference slice's unit drain, the cascode
* gate, and an off group's unit drain, which carries that group's cascode leakage
let i_ua = -i(vout0)/1u
print i_ua v(out0) v(xdut.d0_0) v(xdut.r0) v(xdut.vcas) v(xdut.d0_1)
let n = length(i_ua) - 1
let change_pct = 100*(i_ua[n]/i_ua[0] - 1)
let d_rise_mv = (v(xdut.d0_0)[n] - v(xdut.d0_0)[0])/1m
let r_rise_mv = (v(xdut.r0)[n] - v(xdut.r0)[0])/1m
let vcas_rise_mv = (v(xdut.vcas)[n] - v(xdut.vcas)[0])/1m
echo line change_pct $&change_pct d_rise_mv $&d_rise_mv r_rise_mv $&r_rise_mv vcas_rise_mv $&vcas_rise_mv
.endc
.end
