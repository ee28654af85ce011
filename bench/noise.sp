* needlebias output noise at 40 uA, 1 MHz
.include ../circuit/needlebias.spice

vsupply vdd 0 {vdd}

* sel = 0: low range, code 28; sel = 1: high range, code 4
vsel sel 0 dc 0
bsel_low low_src 0 v = {vdd} * (1 - v(sel))
bsel_high high_src 0 v = {vdd} * v(sel)
vhigh always 0 dc {vdd}
rcode0_0 0 code0_0 1k noisy=0
rcode0_1 0 code0_1 1k noisy=0
rcode0_2 always code0_2 1k noisy=0
rcode0_3 low_src code0_3 1k noisy=0
rcode0_4 low_src code0_4 1k noisy=0
rcode1_0 0 code1_0 1k noisy=0
rcode1_1 0 code1_1 1k noisy=0
rcode1_2 always code1_2 1k noisy=0
rcode1_3 low_src code1_3 1k noisy=0
rcode1_4 low_src code1_4 1k noisy=0
rcode2_0 0 code2_0 1k noisy=0
rcode2_1 0 code2_1 1k noisy=0
rcode2_2 always code2_2 1k noisy=0
rcode2_3 low_src code2_3 1k noisy=0
rcode2_4 low_src code2_4 1k noisy=0
rcode3_0 0 code3_0 1k noisy=0
rcode3_1 0 code3_1 1k noisy=0
rcode3_2 always code3_2 1k noisy=0
rcode3_3 low_src code3_3 1k noisy=0
rcode3_4 low_src code3_4 1k noisy=0
rhi high_src hi 1k noisy=0

* trim code 8
rtrim_0 0 trim_0 1k noisy=0
rtrim_1 0 trim_1 1k noisy=0
rtrim_2 0 trim_2 1k noisy=0
rtrim_3 always trim_3 1k noisy=0

* out0's noise current is read as the voltage across its 100 Ohm.
* The bench's own resistors are noiseless (noisy=0), because the sense resistor alone
* adds 12.9 pA/rtHz and the inputs' source resistors are not part of the IP.
vout0 out0_src 0 dc 0.6 ac 1
vout1 out1_src 0 dc 0.6
vout2 out2_src 0 dc 0.6
vout3 out3_src 0 dc 0.6
rout0 out0_src out0 100 noisy=0
rout1 out1_src out1 100 noisy=0
rout2 out2_src out2 100 noisy=0
rout3 out3_src out3 100 noisy=0

xdut vdd 0 out0 out1 out2 out3
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ hi trim_0 trim_1 trim_2 trim_3 gmtest needlebias

.control
set num_threads=1
noise v(out0, out0_src) vout0 dec 10 100k 10meg
alter vsel dc = 1
noise v(out0, out0_src) vout0 dec 10 100k 10meg

* point 10 of dec 10 from 100 kHz is 1 MHz; both results are read in the last plot
let at_hz = noise1.frequency[10]
let low_pa = noise1.onoise_spectrum[10] / 100 * 1e12
let high_pa = noise3.onoise_spectrum[10] / 100 * 1e12
let out_pa = (low_pa + high_pa + abs(low_pa - high_pa)) / 2
print at_hz low_pa high_pa out_pa
.endc
