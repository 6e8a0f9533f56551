* snoramp supply: mean VDDA current through a code-255 conversion and hold

.include ../circuits/snoramp.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include cosimulated.sp

.include surroundings.sp

* LOGIC INPUTS
* The clock starts at 7.5 us and RST_N is released at 8 us and code 255 is strobed at 14 us.
* RST_N is low again from 35 to 41 us, so the reset's own current is measured too.
Vclk clk_source 0 pulse(0 {vddd} 7.525u 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 8u 0 8.001u {vddd} 35u {vddd} 35.001u 0)
Vstrobe strobe_source 0 pwl(0 0 14u 0 14.001u {vddd} 14.5u {vddd} 14.501u 0)
Vcode0 code0_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode1 code1_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode2 code2_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode3 code3_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode4 code4_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode5 code5_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode6 code6_source 0 pwl(0 0 13.5u 0 13.501u {vddd})
Vcode7 code7_source 0 pwl(0 0 13.5u 0 13.501u {vddd})

.include pins.sp

* MEASUREMENT
* The mean is taken over 20 us from the strobe, which holds the whole conversion, and over the
* last 5 us of the reset.
.control
shell ln -sf "$ROOT/build/rtl/snoramp_control.vvp" snoramp_control.vvp
save i(vvdda) v(busy)
tran 5n 41u 0 2n
meas tran ivdda avg i(vvdda) from=14u to=34u
meas tran ivdda_reset avg i(vvdda) from=36u to=41u
let ivdda_ua = -ivdda * 1e6
let ivdda_reset_ua = -ivdda_reset * 1e6
print ivdda_ua ivdda_reset_ua

* CONTROL ANSWER
* A control that never ran leaves BUSY low, and the measure below then fails the run.
meas tran busy_code255 when v(busy)=0.5 rise=1 from=14u to=15u
let busy_code255_ns = 1e9 * (busy_code255 - 14u)
print busy_code255_ns
rusage time
.endc
