* needlebias whole circuit, start-up then codes 0, 12 and 31 in both ranges
.include ../circuit/needlebias.spice
.options method=gear reltol=1e-4

* states every 8 us from 16 us: lo 0, lo 12, lo 31, hi 0, hi 12, hi 31 (bench/main.py reads the same times)
vsupply vdd 0 pwl(0 0 10u {vdd})

* code bits, shared by the four outputs, 1 ns edges
vbit0 bit0 0 pwl(0 0 32u 0 32.001u {vdd} 40u {vdd} 40.001u 0 56u 0 56.001u {vdd})
vbit1 bit1 0 pwl(0 0 32u 0 32.001u {vdd} 40u {vdd} 40.001u 0 56u 0 56.001u {vdd})
vbit2 bit2 0 pwl(0 0 24u 0 24.001u {vdd} 40u {vdd} 40.001u 0 48u 0 48.001u {vdd})
vbit3 bit3 0 pwl(0 0 24u 0 24.001u {vdd} 40u {vdd} 40.001u 0 48u 0 48.001u {vdd})
vbit4 bit4 0 pwl(0 0 32u 0 32.001u {vdd} 40u {vdd} 40.001u 0 56u 0 56.001u {vdd})
vrange range 0 pwl(0 0 40u 0 40.001u {vdd})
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
rhi range hi 1k

* trim code 8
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
tran 10n 64u 0 50n
set wr_singlescale
wrdata main.txt i(vout0) i(vout1) i(vout2) i(vout3)
.endc
