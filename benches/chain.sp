* snoramp chain: LED current at codes 0, 1, 64, 128, 192 and 255

.include ../circuits/snoramp.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include cosimulated.sp

.include surroundings.sp

* LOGIC INPUTS
* RST_N is released at 8 us. Strobes at 10, 30.6, 51.2, 71.8, 92.4 and 113 us start codes 0, 1,
* 64, 128, 192 and 255, and each code is read from 20 to 20.5 us after its strobe, the settling
* time that the specification allows. Each code is set 0.5 us before its strobe.
Vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 8u 0 8.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 10u 0 10.001u {vddd} 10.5u {vddd} 10.501u 0 30.6u 0 30.601u {vddd}
+ 31.1u {vddd} 31.101u 0 51.2u 0 51.201u {vddd} 51.7u {vddd} 51.701u 0 71.8u 0 71.801u {vddd} 72.3u
+ {vddd} 72.301u 0 92.4u 0 92.401u {vddd} 92.9u {vddd} 92.901u 0 113u 0 113.001u {vddd} 113.5u {vddd}
+ 113.501u 0)
Vcode0 code0_source 0 pwl(0 0 30.1u 0 30.101u {vddd} 50.7u {vddd} 50.701u 0 112.5u 0 112.501u
+ {vddd})
Vcode1 code1_source 0 pwl(0 0 112.5u 0 112.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 112.5u 0 112.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 112.5u 0 112.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 112.5u 0 112.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 112.5u 0 112.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 50.7u 0 50.701u {vddd} 71.3u {vddd} 71.301u 0 91.9u 0 91.901u {vddd})
Vcode7 code7_source 0 pwl(0 0 71.3u 0 71.301u {vddd})

.include pins.sp

* MEASUREMENT
.control
save i(vled_meter) v(strobe) v(busy)
tran 5n 133.5u
meas tran iled_code0 avg i(vled_meter) from=30u to=30.5u
meas tran iled_code1 avg i(vled_meter) from=50.6u to=51.1u
meas tran iled_code64 avg i(vled_meter) from=71.2u to=71.7u
meas tran iled_code128 avg i(vled_meter) from=91.8u to=92.3u
meas tran iled_code192 avg i(vled_meter) from=112.4u to=112.9u
meas tran iled_code255 avg i(vled_meter) from=133u to=133.5u
rusage time
.endc
