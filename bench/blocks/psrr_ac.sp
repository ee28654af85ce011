whole-circuit output current ripple against supply ripple, outputs held at 0.6 V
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

* the supply through the grid
vdd vdd_pin 0 dc {supply} ac 1
rgrid vdd_pin grid 1
lgrid grid vdd 1n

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

* outputs held
vout0 out0 0 dc 0.6
vout1 out1 0 dc 0.6
vout2 out2 0 dc 0.6
vout3 out3 0 dc 0.6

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
op
let idc = -i(vout0)
print idc v(xdut.pg) v(xdut.pgf) v(xdut.vcas) v(xdut.nmir) v(xdut.d0_0)
ac dec 10 1k 1g
let pct = 100*0.1*mag(i(vout0))/op1.idc/mag(v(vdd))
let pg_rel = mag(v(xdut.pg)/v(vdd))
let pgf_rel = mag(v(xdut.pgf)/v(vdd))
let vcas_rel = mag(v(xdut.vcas)/v(vdd))
let nmir_mv = 100*mag(v(xdut.nmir)/v(vdd))
let top_rel = mag(v(xdut.xreference.top)/v(vdd))
print pct pg_rel pgf_rel vcas_rel nmir_mv top_rel
let worst_low = vecmax(pct[0,40])
let worst_high = vecmax(pct[40,60])
echo psrr worst_low $&worst_low worst_high $&worst_high
.endc
.end
