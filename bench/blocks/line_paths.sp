whole-circuit output current against the supply, outputs held or riding, with the paths probed
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8 hi=0 code=0 held=0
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
vout0 out0 tail0x dc 0
vout1 out1 tail1x dc 0
vout2 out2 tail2x dc 0
vout3 out3 tail3x dc 0
* riding: the pair's tail; held: 0.6 V
rride0 tail0x tail0 {held > 0 ? 1g : 1m}
rride1 tail1x tail1 {held > 0 ? 1g : 1m}
rride2 tail2x tail2 {held > 0 ? 1g : 1m}
rride3 tail3x tail3 {held > 0 ? 1g : 1m}
vheld held_src 0 dc 0.6
rheld0 tail0x held_src {held > 0 ? 100 : 1g}
rheld1 tail1x held_src {held > 0 ? 100 : 1g}
rheld2 tail2x held_src {held > 0 ? 100 : 1g}
rheld3 tail3x held_src {held > 0 ? 100 : 1g}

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
save all @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xota.xm_tail.nsg13_lv_nmos[ids] @n.xdut.xreference.xcopy.nsg13_lv_pmos[ids] @n.xdut.xcore.xm3.nsg13_lv_pmos[ids]
dc vdd 1.08 1.32 0.04
let n = length(v(vdd)) - 1
let m = 3
let i_out = -i(vout0)
let i_core = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let out_pct = 100*(i_out[n]/i_out[0] - 1)
let out_up_pct = 100*(i_out[n]/i_out[m] - 1)
let out_down_pct = 100*(i_out[0]/i_out[m] - 1)
let core_pct = 100*(i_core[n]/i_core[0] - 1)
let i_tail = @n.xdut.xota.xm_tail.nsg13_lv_nmos[ids]
let i_copy = @n.xdut.xreference.xcopy.nsg13_lv_pmos[ids]
let i_m3 = @n.xdut.xcore.xm3.nsg13_lv_pmos[ids]
let copy_pct = 100*(i_copy[n]/i_copy[0] - 1)
let m3_pct = 100*(i_m3[n]/i_m3[0] - 1)
let pgpgf_uv = (v(xdut.pg)[n]-v(xdut.pgf)[n] - v(xdut.pg)[0]+v(xdut.pgf)[0])/1u
let tail_pct = 100*(i_tail[n]/i_tail[0] - 1)
let sg_mv = ((v(vdd)[n] - v(xdut.pgf)[n]) - (v(vdd)[0] - v(xdut.pgf)[0]))/1m
let top_mv = (v(xdut.xreference.top)[n] - v(xdut.xreference.top)[0])/1m
let nmir_mv = (v(xdut.nmir)[n] - v(xdut.nmir)[0])/1m
let vcas_mv = (v(xdut.vcas)[n] - v(xdut.vcas)[0])/1m
let d0_mv = (v(xdut.d0_0)[n] - v(xdut.d0_0)[0])/1m
let r0_mv = (v(xdut.r0)[n] - v(xdut.r0)[0])/1m
let out_mv = (v(out0)[n] - v(out0)[0])/1m
echo line out_pct $&out_pct up $&out_up_pct down $&out_down_pct core_pct $&core_pct tail_pct $&tail_pct copy_pct $&copy_pct m3_pct $&m3_pct pgpgf_uv $&pgpgf_uv
echo path sg_mv $&sg_mv top_mv $&top_mv nmir_mv $&nmir_mv vcas_mv $&vcas_mv d0_mv $&d0_mv r0_mv $&r0_mv out_mv $&out_mv
echo op nb $&v(xdut.nb)[m] top $&v(xdut.xreference.top)[m] pg $&v(xdut.pg)[m] vcas $&v(xdut.vcas)[m] r0 $&v(xdut.r0)[m] d0 $&v(xdut.d0_0)[m]
.endc
.end
