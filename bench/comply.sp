* needlebias output compliance at 175 uA, out0 swept 0.3 to 1.0 V
.include ../circuit/needlebias.spice

vsupply vdd 0 {vdd}

* code 31 on every output, high range
vhigh high 0 dc {vdd}
rcode0_0 high code0_0 1k
rcode0_1 high code0_1 1k
rcode0_2 high code0_2 1k
rcode0_3 high code0_3 1k
rcode0_4 high code0_4 1k
rcode1_0 high code1_0 1k
rcode1_1 high code1_1 1k
rcode1_2 high code1_2 1k
rcode1_3 high code1_3 1k
rcode1_4 high code1_4 1k
rcode2_0 high code2_0 1k
rcode2_1 high code2_1 1k
rcode2_2 high code2_2 1k
rcode2_3 high code2_3 1k
rcode2_4 high code2_4 1k
rcode3_0 high code3_0 1k
rcode3_1 high code3_1 1k
rcode3_2 high code3_2 1k
rcode3_3 high code3_3 1k
rcode3_4 high code3_4 1k
rhi high hi 1k

* trim code swept as the outer loop, bit k of v(trimcode)
vtrimcode trimcode 0 dc 0
btrim_0 trim_0_src 0 v = {vdd} * (floor((v(trimcode) + 0.25) / 1) - 2 * floor((v(trimcode) + 0.25) / 2))
btrim_1 trim_1_src 0 v = {vdd} * (floor((v(trimcode) + 0.25) / 2) - 2 * floor((v(trimcode) + 0.25) / 4))
btrim_2 trim_2_src 0 v = {vdd} * (floor((v(trimcode) + 0.25) / 4) - 2 * floor((v(trimcode) + 0.25) / 8))
btrim_3 trim_3_src 0 v = {vdd} * (floor((v(trimcode) + 0.25) / 8) - 2 * floor((v(trimcode) + 0.25) / 16))
rtrim_0 trim_0_src trim_0 1k
rtrim_1 trim_1_src trim_1 1k
rtrim_2 trim_2_src trim_2 1k
rtrim_3 trim_3_src trim_3 1k

* out0 is the swept pin itself, the others sit at 0.6 V
vout0 out0 0 dc 0.6
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout1 out1_src out1 100
rout2 out2_src out2 100
rout3 out3_src out3 100

xdut vdd 0 out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest needlebias

.control
set num_threads=1
save v(trimcode) i(vout0)
set wr_singlescale

* every trim code, out0 swept inside; bench/comply.py picks the code nearest 175 uA at 0.6 V
dc vout0 0.3 1.0 0.02 vtrimcode 0 15 1
wrdata comply.txt v(trimcode) i(vout0)
.endc
