* CML pair that sinks its tail current into one needlebias output
.subckt cml_load vdd vss tail inp inn

* pair
* W 16 um, L 0.5 um keeps the tail inside 0.3 to 1.0 V from 5 uA at ff_hot to 255 uA at ss_cold
xm_p out_n inp tail vss sg13_lv_nmos w=16u l=0.5u ng=1
xm_n out_p inn tail vss sg13_lv_nmos w=16u l=0.5u ng=1

* loads
* about 1 kOhm, so the drains stay 0.3 V above the tail at 255 uA
xr_p vdd out_n vss rppd w=1u l=6u b=0
xr_n vdd out_p vss rppd w=1u l=6u b=0
.ends cml_load
