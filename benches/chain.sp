* snoramp chain: LED current at codes 0, 1, 64, 128, 192 and 255

.include ../circuits/snoramp.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include cosimulated.sp

.include surroundings.sp

* LOGIC INPUTS
* RST_N is released at 8 us. Strobes at 12, 16.75, 21.55, 30.5, 42.65 and 59 us start codes 0, 1,
* 64, 128, 192 and 255. Each code is set 0.5 us before its strobe, and each slot leaves 4 to 6 us
* for the driver to settle.
Vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 8u 0 8.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 12u 0 12.001u {vddd} 12.5u {vddd} 12.501u 0 16.75u 0 16.751u {vddd}
+ 17.25u {vddd} 17.251u 0 21.55u 0 21.551u {vddd} 22.05u {vddd} 22.051u 0 30.5u 0 30.501u {vddd} 31u
+ {vddd} 31.001u 0 42.65u 0 42.651u {vddd} 43.15u {vddd} 43.151u 0 59u 0 59.001u {vddd} 59.5u {vddd}
+ 59.501u 0)
Vcode0 code0_source 0 pwl(0 0 16.25u 0 16.251u {vddd} 21.05u {vddd} 21.051u 0 58.5u 0 58.501u
+ {vddd})
Vcode1 code1_source 0 pwl(0 0 58.5u 0 58.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 58.5u 0 58.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 58.5u 0 58.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 58.5u 0 58.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 58.5u 0 58.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 21.05u 0 21.051u {vddd} 30u {vddd} 30.001u 0 42.15u 0 42.151u {vddd})
Vcode7 code7_source 0 pwl(0 0 30u 0 30.001u {vddd})

.include pins.sp

* MEASUREMENT
* The LED current is averaged over the last half microsecond of each slot.
.control
save i(vled_meter) v(strobe) v(busy)
tran 5n 78.5u
meas tran iled_code0 avg i(vled_meter) from=16.15u to=16.65u
meas tran iled_code1 avg i(vled_meter) from=20.95u to=21.45u
meas tran iled_code64 avg i(vled_meter) from=29.9u to=30.4u
meas tran iled_code128 avg i(vled_meter) from=42.05u to=42.55u
meas tran iled_code192 avg i(vled_meter) from=58.4u to=58.9u
meas tran iled_code255 avg i(vled_meter) from=77.9u to=78.4u
rusage time
.endc
