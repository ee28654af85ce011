* array side: one output over every code in both ranges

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
vhi hi_src 0 0
rhi hi_src hi 1k
vcode0 c0_src 0 0
vcode1 c1_src 0 0
vcode2 c2_src 0 0
vcode3 c3_src 0 0
vcode4 c4_src 0 0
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

* results live in the const plot, because every op opens a plot of its own
op
let level = v(vdd)
set opplot = $curplot
setplot const
let supply_level = {$opplot}.level
destroy $opplot
let current = vector(64) * 0
let nmir_level = vector(2) * 0
let vcas_level = vector(2) * 0
let ref_vds = vector(2) * 0
let out_vds = vector(2) * 0
let bias_current = vector(2) * 0
let ref_margin = vector(2) * 0
let out_margin = vector(2) * 0

* every code in both ranges
let range = 0
while range < 2
  alter vhi dc = range * $&supply_level
  let code = 0
  while code < 32
    let bit = 0
    let rest = code
    while bit < 5
      let level = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let drive = level * $&supply_level
      if bit = 0
        alter vcode0 dc = drive
      end
      if bit = 1
        alter vcode1 dc = drive
      end
      if bit = 2
        alter vcode2 dc = drive
      end
      if bit = 3
        alter vcode3 dc = drive
      end
      if bit = 4
        alter vcode4 dc = drive
      end
      let bit = bit + 1
    end
    op
    let sample = vector(8)
    let sample[0] = -i(vload0)
    let sample[1] = v(nmir)
    let sample[2] = v(vcas)
    let sample[3] = v(r0)
    let sample[4] = v(d0_5)
    let sample[5] = @n.xcas_bias.xsense.nsg13_lv_nmos[ids]
    let sample[6] = v(nmir) - v(r0) - @n.xreference.xcas0.nsg13_lv_nmos[vdss]
    let sample[7] = v(out0) - v(d0_5) - @n.xsink0.xcas5_0.nsg13_lv_nmos[vdss]
    set opplot = $curplot
    setplot const
    let sample = {$opplot}.sample
    destroy $opplot
    let current[32 * range + code] = sample[0]
    if code = 31
      let nmir_level[range] = sample[1]
      let vcas_level[range] = sample[2]
      let ref_vds[range] = sample[3]
      let out_vds[range] = sample[4]
      let bias_current[range] = sample[5]
      let ref_margin[range] = sample[6]
      let out_margin[range] = sample[7]
    end
    let code = code + 1
  end
  let range = range + 1
end

* error and DNL against (4 + code) x 1.25 uA x range
let worst_error = 0
let worst_dnl = 0
let range = 0
while range < 2
  let lsb = 1.25e-6 * (1 + 3 * range)
  let code = 0
  while code < 32
    let index = 32 * range + code
    let error = 100 * (current[index] / ((4 + code) * lsb) - 1)
    let current_ua = current[index] * 1e6
    echo "range $&range code $&code current_ua $&current_ua error_pct $&error"
    if abs(error) > worst_error
      let worst_error = abs(error)
    end
    if code > 0
      let step = (current[index] - current[index - 1]) / (current[32 * range + 31] - current[32 * range]) * 31
      let dnl = step - 1
      if abs(dnl) > worst_dnl
        let worst_dnl = abs(dnl)
      end
    end
    let code = code + 1
  end
  let range = range + 1
end
echo "error_pct = $&worst_error"
echo "dnl_lsb = $&worst_dnl"
let range_ratio = current[63] / current[31]
let nmir_low = nmir_level[0]
let nmir_high = nmir_level[1]
let vcas_low = vcas_level[0]
let vcas_high = vcas_level[1]
let ref_vds_low = ref_vds[0]
let ref_vds_high = ref_vds[1]
let out_vds_low = out_vds[0]
let out_vds_high = out_vds[1]
let bias_ua_low = bias_current[0] * 1e6
let bias_ua_high = bias_current[1] * 1e6
let ref_cascode_margin_low = ref_margin[0]
let ref_cascode_margin_high = ref_margin[1]
let out_cascode_margin_low = out_margin[0]
let out_cascode_margin_high = out_margin[1]
echo "range_ratio = $&range_ratio"
echo "nmir_low = $&nmir_low"
echo "nmir_high = $&nmir_high"
echo "vcas_low = $&vcas_low"
echo "vcas_high = $&vcas_high"
echo "ref_vds_low = $&ref_vds_low"
echo "ref_vds_high = $&ref_vds_high"
echo "out_vds_low = $&out_vds_low"
echo "out_vds_high = $&out_vds_high"
echo "bias_ua_low = $&bias_ua_low"
echo "bias_ua_high = $&bias_ua_high"
echo "ref_cascode_margin_low = $&ref_cascode_margin_low"
echo "ref_cascode_margin_high = $&ref_cascode_margin_high"
echo "out_cascode_margin_low = $&out_cascode_margin_low"
echo "out_cascode_margin_high = $&out_cascode_margin_high"
.endc

.end
