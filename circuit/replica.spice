* replica of the core diode, its gm is the held figure
.subckt replica vdd vss pg rep

* same device as M3, 10 uA
xm2 rep pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1
* same device as M1, gm/ID 10.0 at 10 uA
xm1 rep rep vss vss sg13_lv_nmos w=3.7u l=2u ng=1
.ends replica
