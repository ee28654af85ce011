* OTA alone with pg held low and B well above nb, where a weak load once held the loop
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 pg_level=0.3
.options method=gear reltol=1e-4

.include ../../circuit/ota.spice

vdd vdd 0 {supply}

* B at 0.6 V and nb at 0.4 V steer the whole tail into the diode side
vinp b 0 0.6
vinn nb 0 0.4
vpg pg 0 {pg_level}
* the start-up pair off (boost at vss), as in the top once the bypass has opened
xota vdd 0 b nb pg pg b 0 ota

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op

* The OTA must source current into pg here, or the loop can rest with pg low.
let tail_ua = @n.xota.xm_tail.nsg13_lv_nmos[ids] / 1u
let diode_ua = abs(@n.xota.xm_load_diode.nsg13_lv_pmos[ids]) / 1u
let pull_up_ua = i(vpg) / 1u
print tail_ua diode_ua pull_up_ua

* the same over every pg level that the start-up can leave
dc vpg 0 0.6 0.01
let pull_up = i(vpg) / 1u
let pull_up_min_ua = vecmin(pull_up)
print pull_up_min_ua
.endc
.end
