* needlebias quiescent supply current, code 31, high range
.include ../circuit/needlebias.spice
.options method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 1u {vdd})

* inputs from their own source, so i(vsupply) carries none of their current
vhigh high 0 pwl(0 0 1u {vdd})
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
rtrim_0 0 trim_0 1k
rtrim_1 0 trim_1 1k
rtrim_2 0 trim_2 1k
rtrim_3 high trim_3 1k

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
save i(vsupply) i(vout0)
* averages from a uniform grid over the last microsecond, so no meas line is printed
tran 10n 20u 19u 50n
linearize i(vsupply) i(vout0)
let idd_ua = -mean(i(vsupply)) * 1e6
let iout0_ua = -mean(i(vout0)) * 1e6
print idd_ua iout0_ua
.endc
