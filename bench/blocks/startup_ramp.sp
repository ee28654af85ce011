whole-circuit start-up on a supply ramp of length ramp, both ranges, codes 0 and 31
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 ramp=10u trim=8 hi=0 code=0
.csparam ramp={ramp}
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

* supply ramp
vdd vdd 0 pwl 0 0 {ramp} {supply}

* Inputs are tied through 1 kOhm, so a high pin follows the ramp. The unused side of each
* pin gets 1 GOhm, which alterparam can swap.
rcode_hi vdd code {code > 0 ? 1k : 1g}
rcode_lo code 0 {code > 0 ? 1g : 1k}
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

* outputs held at 0.6 V through 100 Ohm
vout0 o0 0 0.6
vout1 o1 0 0.6
vout2 o2 0 0.6
vout3 o3 0 0.6
rout0 o0 out0 100
rout1 o1 out1 100
rout2 o2 out2 100
rout3 o3 out3 100

* every code pin on the one code net
xdut vdd 0 out0 out1 out2 out3
+ code code code code code code code code code code
+ code code code code code code code code code code
+ range t0 t1 t2 t3 gmtest needlebias

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
let stop = ramp + 20u
let window = stop - 2u
let worst_us = 0
foreach hi_k 0 1
 foreach code_k 0 31
  alterparam hi = $hi_k
  alterparam code = $code_k
  reset
  save v(vdd) i(vout0) i(vout1) i(vout2) i(vout3) v(xdut.pg) v(xdut.pgf) v(xdut.nb) v(xdut.release) v(xdut.xfilter.gate)
  tran 10n $&stop uic

* last exit from the 1% band of each output after the supply passes 1.08 V
  let t_supply = 1e3
  meas tran t_supply when v(vdd)=1.0799 rise=1
  let expected = (4 + $code_k) * 1.25u * (1 + 3 * $hi_k)
  let settle_us = 0
  let i_min_ua = 1e6
  let i_max_ua = 0
  foreach out i(vout0) i(vout1) i(vout2) i(vout3)
    meas tran i_final avg $out from=$&window to=$&stop
    let band_hi = 1.01*i_final
    let band_lo = 0.99*i_final
* A band edge that is never crossed keeps its zero, because a failed meas leaves the old value.
* The lower edge is always crossed on the way up from zero.
    let t_hi = 0
    let t_lo = 0
    meas tran t_hi when $out=band_hi cross=last
    meas tran t_lo when $out=band_lo cross=last
    let t_exit = (max(t_hi, t_lo) - t_supply)/1u
    let i_ua = -i_final/1u
* an output stuck outside half to twice its nominal current gets the whole run
    if (-i_final < 0.5*expected) | (-i_final > 2*expected)
      let t_exit = stop/1u
    end
    let settle_us = max(settle_us, t_exit)
    let i_min_ua = min(i_min_ua, i_ua)
    let i_max_ua = max(i_max_ua, i_ua)
  end
  meas tran pgf_release find v(xdut.pgf) when v(xdut.release)=0.5 rise=1
  meas tran pg_release find v(xdut.pg) when v(xdut.release)=0.5 rise=1
  meas tran t_release when v(xdut.release)=0.5 rise=1
  let t_release_us = t_release/1u
  let pgf_lag_mv = (pgf_release - pg_release)/1m

* what is left across the filter once the bypass has opened
  let end_time = stop - 100n
  meas tran pg_end find v(xdut.pg) at=$&end_time
  meas tran pgf_end find v(xdut.pgf) at=$&end_time
  let filter_offset_uv = (pgf_end - pg_end)/1u
  let gate_drive = v(xdut.xfilter.gate) - v(xdut.pg)
  let t_open = 0
  meas tran t_open when gate_drive=0.25 fall=last
  let bypass_open_us = t_open/1u
  echo case hi $hi_k code $code_k settle_us $&settle_us i_min_ua $&i_min_ua i_max_ua $&i_max_ua release_us $&t_release_us pgf_lag_mv $&pgf_lag_mv filter_offset_uv $&filter_offset_uv bypass_open_us $&bypass_open_us
  let worst_us = max(worst_us, settle_us)
 end
end
let ramp_us = ramp/1u
echo "ramp_us = $&ramp_us"
echo "settle_us = $&worst_us"
.endc
.end
