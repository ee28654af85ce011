* rppd thermal noise against 4kTR, tt, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* the core's main resistor, fed 1 uA so that v(top) reads R in MOhm
iin 0 top dc 1u ac 1
xr top 0 0 rppd w=1u l=30.01u b=0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op
let ohm = v(top) / 1u
noise v(top) iin lin 1 1meg 1meg
setplot noise1
let expected = sqrt(4 * 1.380649e-23 * 300.15 * op1.ohm)
let ratio = onoise_spectrum / expected
print op1.ohm onoise_spectrum expected ratio
.endc
.end
