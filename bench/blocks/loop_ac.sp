core loop return ratio with a Tian probe between the OTA output and pg
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2 trim=8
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

* supply and trim
vdd vdd 0 {supply}
vtrim0 trim_0 0 {bit0*supply}
vtrim1 trim_1 0 {bit1*supply}
vtrim2 trim_2 0 {bit2*supply}
vtrim3 trim_3 0 {bit3*supply}

* loop, broken at the OTA output
xcore vdd 0 pg nb b trim_0 trim_1 trim_2 trim_3 core
* the start-up pair off (boost at vss), as in the top once the bypass has opened
xota vdd 0 b nb drive pg b 0 ota
xstartup vdd 0 nb pg nmir release startup
xreplica vdd 0 pg gmtest replica
vprobe drive pg dc 0 ac 0
iprobe 0 drive dc 0 ac 0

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
op
print v(nb) v(b) v(pg)

* voltage then current injection
alter vprobe acmag=1
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g

* return ratio, positive for a negative loop
let a = ac1.v(drive)
let b = ac1.i(vprobe)
let c = ac2.v(drive)
let d = ac2.i(vprobe)
let t = -1/(1 - 1/(2*(b*c - a*d) + a + d))
let tdb = db(t)
let tphase = 180/pi*cph(t)

* polarity first, since a latched loop has no crossover to measure
* negative only with a positive return ratio above one at low frequency
let dc_gain_db = tdb[0]
let negative = (real(t[0]) gt 0) and (dc_gain_db gt 0)
print dc_gain_db negative

meas ac ugf when tdb=0
meas ac phase_ugf find tphase when tdb=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz

* gain margin, where the phase reaches -180 degrees below 1 GHz
let crossed = vecmax(tphase lt -180)
if crossed > 0
  meas ac tdb_180 find tdb when tphase=-180
  let gain_margin_db = -tdb_180
  print gain_margin_db
else
  echo "the phase stays above -180 degrees up to 1 GHz"
end
.endc
.end
