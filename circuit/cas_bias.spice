* cascode gate bias that follows the unit current
.subckt cas_bias vdd vss nmir vcas

* copy of the unit current
* the unit's L with 1.6 units of width, because its drain sits near 0.6 V with no cascode (about 2.3 uA low, 8.2 uA high at tt)
xsense mirror nmir vss vss sg13_lv_nmos w=12.8u l=5u ng=2

* PMOS mirror, 1:1
* L 2u for an Early voltage near 20 V, since the two drains sit far apart
xpdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xpcopy vcas mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* vcas diode and its degeneration
* The resistor adds I x R to vcas, so the unit VDS spreads more between the ranges than a plain diode allows
* (0.14 V low, 0.24 V high at tt). The low range then fits under nmir at ff_hot and the high range keeps what compliance needs.
* Diode W 0.7u with 30u of rppd (about 15 kOhm) was tuned on the main and comply benches.
xdiode vcas vcas degen vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xdegen degen vss vss rppd w=0.5u l=30u b=0
.ends cas_bias
