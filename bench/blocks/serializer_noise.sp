whole-circuit mean shift under the serializer's supply noise, outputs on CML pairs or held
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8 hi=0 code=12 held=0
.param quiet=100n noisy=200n tail=10n
.csparam quiet={quiet}
.csparam noisy={noisy}
.csparam half={quiet + noisy/2}
.csparam finish={quiet + noisy}
.csparam stop={quiet + noisy + tail}
* reltol 1e-4 even though the noisy part then takes about 400 steps a ns (20 minutes at tt).
* On 100 ns of noise at 1e-3 the current's mean shift read 0.27% against 0.14%, while the node means agreed within 0.05 mV.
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
* the PWL file's subcircuit, written by tools/serializer_noise.py, which must run first
.include ../../build/serializer_noise.spice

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

* every output at the one code
xdut vdd 0 out0 out1 out2 out3
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ range t0 t1 t2 t3 gmtest needlebias
igm 0 gmtest dc 0

* supply grid, with the noise in series at the source
vsupply supply 0 dc {supply}
xnoise supply noisy serializer_noise delay={quiet}
rgrid noisy grid 1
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

* CML pairs on the noisy vdd, held in one state
* Each output is the tail of a pair whose inputs sit 0.225 V below vdd, so the output node
* rides the supply as it does in the driver.
vcm vdd cm dc 0.225
vdata data cm dc -0.075
xload0 vdd 0 tail0 data cm cml_load
xload1 vdd 0 tail1 data cm cml_load
xload2 vdd 0 tail2 data cm cml_load
xload3 vdd 0 tail3 data cm cml_load

* outputs to their pairs, or held at 0.6 V through 100 Ohm when held = 1
vhold hold 0 dc 0.6
vout0 out0 sense0 dc 0
rpair0 sense0 tail0 {held > 0 ? 1g : 1m}
rhold0 sense0 hold {held > 0 ? 100 : 1g}
vout1 out1 sense1 dc 0
rpair1 sense1 tail1 {held > 0 ? 1g : 1m}
rhold1 sense1 hold {held > 0 ? 100 : 1g}
vout2 out2 sense2 dc 0
rpair2 sense2 tail2 {held > 0 ? 1g : 1m}
rhold2 sense2 hold {held > 0 ? 100 : 1g}
vout3 out3 sense3 dc 0
rpair3 sense3 tail3 {held > 0 ? 1g : 1m}
rhold3 sense3 hold {held > 0 ? 100 : 1g}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vout3) vdd out0 xdut.pg xdut.pgf xdut.nb xdut.b xdut.nmir
+ xdut.vcas xdut.xsink0.vcas_own xdut.d0_0 xdut.r0

* filesource sets no breakpoints. A PWL voltage source cuts the step tenfold after each of its points.
tran 1n $&stop 0 1n
set numdgt=12
set wr_singlescale
wrdata serializer_noise.txt i(vout0) vdd out0 xdut.pg xdut.pgf xdut.nb xdut.b xdut.nmir xdut.vcas
+ xdut.xsink0.vcas_own xdut.d0_0 xdut.r0

* supply at the pin
meas tran pin_mean avg v(vdd) from=$&quiet to=$&finish
meas tran pin_rms rms v(vdd) from=$&quiet to=$&finish
meas tran pin_max max v(vdd) from=$&quiet to=$&finish
meas tran pin_min min v(vdd) from=$&quiet to=$&finish
let pin_ac_mv = sqrt(pin_rms^2 - pin_mean^2)/1m
let pin_pp_mv = (pin_max - pin_min)/1m
echo pin rms_mv $&pin_ac_mv pp_mv $&pin_pp_mv

* Means are time-weighted. An output's shift is its excess charge from the start of the noise
* to the end of the tail, over the noisy time. A window that ends inside the noise would count
* C dV/dt of the output node: 75 fF swung by 0.1 V reads as 2% over 20 ns.
* Each loop unlets its results first, because a failed meas keeps the value it held before.
foreach output vout0 vout1 vout2 vout3
  unlet quiet_ua noisy_ua
  meas tran quiet_ua avg i($output) from=0 to=$&quiet
  meas tran noisy_ua avg i($output) from=$&quiet to=$&stop
  let shift_pct = 100*(noisy_ua/quiet_ua - 1)*(stop - quiet)/noisy
  let quiet_ua = -quiet_ua/1u
  echo current $output quiet_ua $&quiet_ua shift_pct $&shift_pct
end
* nodes over the noisy part and its second half
foreach node xdut.pg xdut.pgf xdut.nb xdut.b xdut.nmir xdut.vcas xdut.xsink0.vcas_own xdut.d0_0 out0 xdut.r0
  unlet quiet_v noisy_v late_v
  meas tran quiet_v avg v($node) from=0 to=$&quiet
  meas tran noisy_v avg v($node) from=$&quiet to=$&finish
  meas tran late_v avg v($node) from=$&half to=$&finish
  let shift_mv = (noisy_v - quiet_v)/1m
  let late_mv = (late_v - quiet_v)/1m
  echo node $node quiet_v $&quiet_v shift_mv $&shift_mv late_mv $&late_mv
end
.endc
.end
