* cascode gate bias that follows the unit current
.subckt cas_bias vdd vss nmir vcas

* copy of the unit current
* the unit's L, with 1.6 units of width because its drain sits near 0.6 V and it has no cascode (about 2.3 uA low, 8.4 uA high at tt)
xsense mirror nmir vss vss sg13_lv_nmos w=16u l=6u ng=2

* PMOS mirror, 1:1
* L 2u for an Early voltage near 20 V, since the two drains sit far apart
xpdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xpcopy vcas mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* vcas diode
* the cascode's L with a twelfth of its W per unit of current, so vcas sits one cascode VGS plus about 0.17 V (tt, low range) above vss
xdiode vcas vcas vss vss sg13_lv_nmos w=0.24u l=0.13u ng=1
.ends cas_bias
