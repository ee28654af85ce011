core current with the OTA's start-up boost held on and held off, at one trim code
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8 boost=0
.options method=gear reltol=1e-4

.include ../../circuit/core.spice
.include ../../circuit/ota.spice
.include ../../circuit/startup.spice
.include ../../circuit/replica.spice

* trim bits
.param bit3={floor(trim/8)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit0={trim - 2*floor(trim/2)}

* supply, trim bits and the boost port, which the bypass gate drives in the top
vdd vdd 0 {supply}
vtrim0 trim_0 0 {bit0*supply}
vtrim1 trim_1 0 {bit1*supply}
vtrim2 trim_2 0 {bit2*supply}
vtrim3 trim_3 0 {bit3*supply}
vboost boost 0 {boost*supply}

* loop
xcore vdd 0 pg nb b trim_0 trim_1 trim_2 trim_3 core
xota vdd 0 b nb pg pg b boost ota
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
* The replica carries the core current, which every output copies. With the boost on, the
* start-up pair's tail against the main tail, its diode side against pg, and the drop across
* its tail switch are printed too.
op
let id_off = @n.xreplica.xm1.nsg13_lv_nmos[ids]
let tail_off = @n.xota.xm_tail.nsg13_lv_nmos[ids]
alterparam boost = 1
reset
op
let id_on = @n.xreplica.xm1.nsg13_lv_nmos[ids]
let change_pct = 100*(id_on/op1.id_off - 1)
let core_ua = op1.id_off / 1u
let tail_ua = op1.tail_off / 1u
let boost_ratio = @n.xota.xm_boost_tail.nsg13_lv_nmos[ids] / @n.xota.xm_tail.nsg13_lv_nmos[ids]
let diode_to_pg_mv = (v(xota.mirror_boost) - v(pg)) / 1m
let switch_mv = (v(xota.tail_switch) - v(xota.tail_boost)) / 1m
echo boost core_ua $&core_ua tail_ua $&tail_ua change_pct $&change_pct boost_ratio $&boost_ratio diode_to_pg_mv $&diode_to_pg_mv switch_mv $&switch_mv
.endc
.end
