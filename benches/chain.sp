* snoramp chain: LED current at codes 0, 1, 64, 128, 192 and 255

.include ../circuits/snoramp.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include cosimulated.sp

.include surroundings.sp

* LOGIC INPUTS
* The clock starts at 7.5 us and RST_N is released at 8 us. Strobes at 9, 29.4, 49.8, 70.2, 90.6
* and 111 us start codes 0, 1, 64, 128, 192 and 255, and each code is read from 20 to 20.3 us
* after its strobe, the settling time that the specification allows. Each code is set 0.5 us
* before its strobe.
Vclk clk_source 0 pulse(0 {vddd} 7.525u 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 8u 0 8.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 9u 0 9.001u {vddd} 9.5u {vddd} 9.501u 0 29.4u 0 29.401u {vddd}
+ 29.9u {vddd} 29.901u 0 49.8u 0 49.801u {vddd} 50.3u {vddd} 50.301u 0 70.2u 0 70.201u {vddd} 70.7u
+ {vddd} 70.701u 0 90.6u 0 90.601u {vddd} 91.1u {vddd} 91.101u 0 111u 0 111.001u {vddd} 111.5u {vddd}
+ 111.501u 0)
Vcode0 code0_source 0 pwl(0 0 28.9u 0 28.901u {vddd} 49.3u {vddd} 49.301u 0 110.5u 0 110.501u
+ {vddd})
Vcode1 code1_source 0 pwl(0 0 110.5u 0 110.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 110.5u 0 110.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 110.5u 0 110.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 110.5u 0 110.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 110.5u 0 110.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 49.3u 0 49.301u {vddd} 69.7u {vddd} 69.701u 0 90.1u 0 90.101u {vddd})
Vcode7 code7_source 0 pwl(0 0 69.7u 0 69.701u {vddd})

.include pins.sp

* MEASUREMENT
.control
save i(vled_meter) v(strobe) v(busy)
tran 5n 131.3u
meas tran iled_code0 avg i(vled_meter) from=29u to=29.3u
meas tran iled_code1 avg i(vled_meter) from=49.4u to=49.7u
meas tran iled_code64 avg i(vled_meter) from=69.8u to=70.1u
meas tran iled_code128 avg i(vled_meter) from=90.2u to=90.5u
meas tran iled_code192 avg i(vled_meter) from=110.6u to=110.9u
meas tran iled_code255 avg i(vled_meter) from=131u to=131.3u
rusage time
.endc
