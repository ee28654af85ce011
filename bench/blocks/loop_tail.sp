OTA tail headroom and loop quiescent current, taken from a settled transient
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2
.options method=gear reltol=1e-4

.include ../../circuit/core.spice
.include ../../circuit/ota.spice
.include ../../circuit/startup.spice
.include ../../circuit/replica.spice

* supply ramp, trim code 8
vdd vdd 0 pwl 0 0 10u {supply}
vtrim0 trim_0 0 0
vtrim1 trim_1 0 0
vtrim2 trim_2 0 0
rtrim3 vdd trim_3 10k

* loop
xcore vdd 0 pg nb b trim_0 trim_1 trim_2 trim_3 core
* the start-up pair off (boost at vss), as in the top once the bypass has opened
xota vdd 0 b nb pg pg b 0 ota
xstartup vdd 0 nb pg nmir release startup
xreplica vdd 0 pg gmtest replica

* stand-in for the reference and the unit gates
xref_copy nmir pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xref_diode nmir nmir 0 0 sg13_lv_nmos w=40u l=4u ng=1
xgates nmir 0 cap_cmim w=182.6u l=182.6u

* wire loads
xwire_pg pg 0 cparasitic c=20f
xwire_nb nb 0 cparasitic c=10f
xwire_b b 0 cparasitic c=10f
xwire_nmir nmir 0 cparasitic c=150f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save v(nb) v(b) v(pg) v(xota.tail) v(xota.nt)
save @n.xota.xm_tail.nsg13_lv_nmos[vdss] @n.xota.xm_tail.nsg13_lv_nmos[ids]
save @n.xcore.xm3.nsg13_lv_pmos[ids] @n.xcore.xm4.nsg13_lv_pmos[ids]
save @n.xreplica.xm2.nsg13_lv_pmos[ids] @n.xreplica.xm1.nsg13_lv_nmos[gm]
save @n.xota.xm_tail_diode.nsg13_lv_nmos[ids] @n.xstartup.xm_pullup.nsg13_lv_pmos[ids]
save @n.xstartup.xm_kick.nsg13_lv_nmos[ids] @n.xstartup.xm_inject.nsg13_lv_pmos[ids]
save @n.xstartup.xm_inv_p.nsg13_lv_pmos[ids]
tran 10n 20u uic

* tail headroom
meas tran tail_vds find v(xota.tail) at=20u
meas tran tail_vdsat find @n.xota.xm_tail.nsg13_lv_nmos[vdss] at=20u
let tail_margin_mv = (tail_vds - tail_vdsat)/1m

* quiescent per block, PMOS currents are negative
meas tran i_m3 find @n.xcore.xm3.nsg13_lv_pmos[ids] at=20u
meas tran i_m4 find @n.xcore.xm4.nsg13_lv_pmos[ids] at=20u
meas tran i_replica find @n.xreplica.xm2.nsg13_lv_pmos[ids] at=20u
meas tran i_tail_diode find @n.xota.xm_tail_diode.nsg13_lv_nmos[ids] at=20u
meas tran i_tail find @n.xota.xm_tail.nsg13_lv_nmos[ids] at=20u
meas tran i_pullup find @n.xstartup.xm_pullup.nsg13_lv_pmos[ids] at=20u
meas tran i_inverter find @n.xstartup.xm_inv_p.nsg13_lv_pmos[ids] at=20u
meas tran i_kick find @n.xstartup.xm_kick.nsg13_lv_nmos[ids] at=20u
meas tran i_inject find @n.xstartup.xm_inject.nsg13_lv_pmos[ids] at=20u
meas tran gm_replica find @n.xreplica.xm1.nsg13_lv_nmos[gm] at=20u
let core_ua = abs(i_m3 + i_m4)/1u
let replica_ua = abs(i_replica)/1u
let ota_ua = (abs(i_tail_diode) + abs(i_tail))/1u
let startup_ua = (abs(i_pullup) + abs(i_inverter) + abs(i_kick) + abs(i_inject))/1u
let gm_us = gm_replica/1u
print tail_margin_mv core_ua replica_ua ota_ua startup_ua gm_us
.endc
.end
