* snoramp chain: LED current at codes 0, 1, 64, 128, 192 and 255

.include ../circuits/snoramp.sp
.include ../tests/cases/led.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvled vled 0 {vled}

* BENCH REFERENCE
Iref 0 iref 8u
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* LED
Vled_meter vled anode 0
Xled anode led_k led state={ledcase}
Cpad_led led_k 0 2p

* LOGIC INPUTS
* Strobes at 5, 9.75, 14.55, 23.5, 35.65 and 52 us for codes 0, 1, 64, 128, 192 and 255. Each
* code is set 0.5 us before its strobe, and each slot leaves 4 to 6 us for the driver to settle.
Vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 1u 0 1.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 5u 0 5.001u {vddd} 5.5u {vddd} 5.501u 0
+ 9.75u 0 9.751u {vddd} 10.25u {vddd} 10.251u 0
+ 14.55u 0 14.551u {vddd} 15.05u {vddd} 15.051u 0
+ 23.5u 0 23.501u {vddd} 24u {vddd} 24.001u 0
+ 35.65u 0 35.651u {vddd} 36.15u {vddd} 36.151u 0
+ 52u 0 52.001u {vddd} 52.5u {vddd} 52.501u 0)
Vcode0 code0_source 0 pwl(0 0 9.25u 0 9.251u {vddd} 14.05u {vddd} 14.051u 0 51.5u 0 51.501u {vddd})
Vcode1 code1_source 0 pwl(0 0 51.5u 0 51.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 51.5u 0 51.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 51.5u 0 51.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 51.5u 0 51.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 51.5u 0 51.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 14.05u 0 14.051u {vddd} 23u {vddd} 23.001u 0 35.15u 0 35.151u {vddd})
Vcode7 code7_source 0 pwl(0 0 23u 0 23.001u {vddd})
Rclk clk_source clk 50
Rrst_n rst_n_source rst_n 50
Rstrobe strobe_source strobe 50
Rcode0 code0_source code0 50
Rcode1 code1_source code1 50
Rcode2 code2_source code2 50
Rcode3 code3_source code3 50
Rcode4 code4_source code4 50
Rcode5 code5_source code5 50
Rcode6 code6_source code6 50
Rcode7 code7_source code7 50

Xdut iref clk rst_n strobe code7 code6 code5 code4 code3 code2 code1 code0 busy led_k vdda vddd 0 snoramp
Cload_busy busy 0 50f

* MEASUREMENT
* The LED current is averaged over the last half microsecond of each slot.
.control
save i(vled_meter) v(strobe) v(busy)
tran 5n 71.5u
meas tran iled_code0 avg i(vled_meter) from=9.15u to=9.65u
meas tran iled_code1 avg i(vled_meter) from=13.95u to=14.45u
meas tran iled_code64 avg i(vled_meter) from=22.9u to=23.4u
meas tran iled_code128 avg i(vled_meter) from=35.05u to=35.55u
meas tran iled_code192 avg i(vled_meter) from=51.4u to=51.9u
meas tran iled_code255 avg i(vled_meter) from=70.9u to=71.4u
.endc
