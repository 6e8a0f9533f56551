* snoramp supply: mean VDDA current through a code-255 conversion and hold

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
Vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 1u 0 1.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 7u 0 7.001u {vddd} 7.5u {vddd} 7.501u 0)
Vcode0 code0_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode1 code1_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
Vcode7 code7_source 0 pwl(0 0 6.5u 0 6.501u {vddd})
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
* The mean is taken over 20 us from the strobe, which holds the whole conversion.
.control
save i(vvdda)
tran 5n 27u
meas tran ivdda avg i(vvdda) from=7u to=27u
let ivdda_ua = -ivdda * 1e6
print ivdda_ua
.endc
