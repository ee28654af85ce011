replica gm over the 16 trim codes at 27 C, then one code at 0 and 85 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 bit0=0 bit1=0 bit2=0 bit3=0
.options method=gear reltol=1e-4

.include ../../circuit/core.spice
.include ../../circuit/ota.spice
.include ../../circuit/startup.spice
.include ../../circuit/replica.spice

* supply and trim bits
vdd vdd 0 {supply}
vtrim0 trim_0 0 {bit0*supply}
vtrim1 trim_1 0 {bit1*supply}
vtrim2 trim_2 0 {bit2*supply}
vtrim3 trim_3 0 {bit3*supply}

* loop
xcore vdd 0 pg nb b trim_0 trim_1 trim_2 trim_3 core
* the start-up pair off (boost at vss), as in the top once the bypass has opened
xota vdd 0 b nb pg pg b 0 ota
xstartup vdd 0 nb pg nmir release startup
xreplica vdd 0 pg gmtest replica

* stand-in for the reference
xref_copy nmir pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xref_diode nmir nmir 0 0 sg13_lv_nmos w=40u l=4u ng=1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* the code held at 0 and 85 C, 8 at tt
let hold = 8

* sweep at 27 C
* nb is printed with each point, since an op that fell back to the zero-current state shows nb near 0
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  op
  let gm_us = @n.xreplica.xm1.nsg13_lv_nmos[gm]/1u
  let id_ua = @n.xreplica.xm1.nsg13_lv_nmos[ids]/1u
  echo code $&code gm_us $&gm_us id_ua $&id_ua nb $&v(nb)
  let code = code + 1
end

* held code over temperature
let b0 = hold % 2
let b1 = floor(hold/2) % 2
let b2 = floor(hold/4) % 2
let b3 = floor(hold/8) % 2
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
reset
foreach celsius 0 27 85
  option temp=$celsius
  op
  let gm_us = @n.xreplica.xm1.nsg13_lv_nmos[gm]/1u
  echo temp $celsius code $&hold gm_us $&gm_us nb $&v(nb)
end
.endc
.end
