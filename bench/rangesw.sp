* needlebias range switch settling, code 12, hi stepped up and back
.include ../circuit/needlebias.spice
.options method=gear reltol=1e-4

* hi rises at 20 us and falls at 30 us (bench/rangesw.py reads the same times)
vsupply vdd 0 pwl(0 0 10u {vdd})
vrange range 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
rhi range hi 1k

* code 12 on every output, trim code 8
rcode0_0 0 code0_0 1k
rcode0_1 0 code0_1 1k
rcode0_2 vdd code0_2 1k
rcode0_3 vdd code0_3 1k
rcode0_4 0 code0_4 1k
rcode1_0 0 code1_0 1k
rcode1_1 0 code1_1 1k
rcode1_2 vdd code1_2 1k
rcode1_3 vdd code1_3 1k
rcode1_4 0 code1_4 1k
rcode2_0 0 code2_0 1k
rcode2_1 0 code2_1 1k
rcode2_2 vdd code2_2 1k
rcode2_3 vdd code2_3 1k
rcode2_4 0 code2_4 1k
rcode3_0 0 code3_0 1k
rcode3_1 0 code3_1 1k
rcode3_2 vdd code3_2 1k
rcode3_3 vdd code3_3 1k
rcode3_4 0 code3_4 1k
rtrim_0 0 trim_0 1k
rtrim_1 0 trim_1 1k
rtrim_2 0 trim_2 1k
rtrim_3 vdd trim_3 1k

vout0 out0_src 0 dc 0.6
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout0 out0_src out0 100
rout1 out1_src out1 100
rout2 out2_src out2 100
rout3 out3_src out3 100

xdut vdd 0 out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest needlebias

.control
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vout3)
tran 5n 40u 0 20n
set wr_singlescale
wrdata rangesw.txt i(vout0) i(vout1) i(vout2) i(vout3)
.endc
