* needlebias DNL over every code of both ranges
.include ../circuit/needlebias.spice

vsupply vdd 0 {vdd}

* one swept code on all four outputs, bit k of v(code) behind 1 kOhm on each pin
* The code steps by whole codes. Ramping the bits between codes took twice the Newton
* iterations, because the points after each ramp still fell back to gmin stepping.
.func bit(c, w) {floor((c + 0.25) / w) - 2 * floor((c + 0.25) / (2 * w))}
vcode code 0 dc 0
bbit0 bit0 0 v = {vdd} * bit(v(code), 1)
bbit1 bit1 0 v = {vdd} * bit(v(code), 2)
bbit2 bit2 0 v = {vdd} * bit(v(code), 4)
bbit3 bit3 0 v = {vdd} * bit(v(code), 8)
bbit4 bit4 0 v = {vdd} * bit(v(code), 16)
rcode0_0 bit0 code0_0 1k
rcode0_1 bit1 code0_1 1k
rcode0_2 bit2 code0_2 1k
rcode0_3 bit3 code0_3 1k
rcode0_4 bit4 code0_4 1k
rcode1_0 bit0 code1_0 1k
rcode1_1 bit1 code1_1 1k
rcode1_2 bit2 code1_2 1k
rcode1_3 bit3 code1_3 1k
rcode1_4 bit4 code1_4 1k
rcode2_0 bit0 code2_0 1k
rcode2_1 bit1 code2_1 1k
rcode2_2 bit2 code2_2 1k
rcode2_3 bit3 code2_3 1k
rcode2_4 bit4 code2_4 1k
rcode3_0 bit0 code3_0 1k
rcode3_1 bit1 code3_1 1k
rcode3_2 bit2 code3_2 1k
rcode3_3 bit3 code3_3 1k
rcode3_4 bit4 code3_4 1k

* range, the outer sweep
vrange range 0 dc 0
bhi hi_src 0 v = {vdd} * v(range)
rhi hi_src hi 1k

* trim code 8
vtrim_0 trim_0_src 0 dc 0
vtrim_1 trim_1_src 0 dc 0
vtrim_2 trim_2_src 0 dc 0
vtrim_3 trim_3_src 0 dc {vdd}
rtrim_0 trim_0_src trim_0 1k
rtrim_1 trim_1_src trim_1 1k
rtrim_2 trim_2_src trim_2 1k
rtrim_3 trim_3_src trim_3 1k

* outputs at 0.6 V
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

* A point that will not converge goes to gmin stepping after 10 iterations, not 50.
* KLU needs about a third fewer iterations than the default solver on this sweep, with
* the same currents. It must stay out of .noise decks.
.options itl2=10 klu

.control
set num_threads=1
save v(code) v(range) i(vout0) i(vout1) i(vout2) i(vout3)

* code inside, range outside, so every point starts from the one before
dc vcode 0 31 1 vrange 0 1 1
set wr_singlescale
wrdata dnl.txt v(range) i(vout0) i(vout1) i(vout2) i(vout3)
.endc
