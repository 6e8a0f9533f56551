* snoramp settle: code 255 after code 0, time to within 1 LSB of the final LED current

.include ../circuits/snoramp.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include cosimulated.sp

.include surroundings.sp

* LOGIC INPUTS
* The clock starts at 7.5 us and RST_N is released at 8 us. Code 0 is strobed at 11 us and
* held, code 255 at 14 us.
Vclk clk_source 0 pulse(0 {vddd} 7.525u 1n 1n 24n 50n)
Vrst_n rst_n_source 0 pwl(0 0 8u 0 8.001u {vddd})
Vstrobe strobe_source 0 pwl(0 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0 14u 0 14.001u {vddd}
+ 14.5u {vddd} 14.501u 0)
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
* scripts/settle_time.tcl finds the last time the current is more than 1 LSB from its mean
* over the last 2 us of the run.
.control
shell ln -sf "$ROOT/build/rtl/snoramp_control.vvp" snoramp_control.vvp
save i(vled_meter) v(strobe) v(busy)
tran 5n 36u 0 2n
meas tran strobe_s when v(strobe)=0.5 rise=2

* CONTROL ANSWER
* A control that never ran leaves BUSY low, and the measures below then fail the run.
meas tran busy_code0 when v(busy)=0.5 rise=1 from=11u to=12u
meas tran busy_code255 when v(busy)=0.5 rise=1 from=14u to=15u
let busy_code0_ns = 1e9 * (busy_code0 - 11u)
let busy_code255_ns = 1e9 * (busy_code255 - 14u)
print busy_code0_ns busy_code255_ns
let iled = i(vled_meter)
set filetype=ascii
write settle.raw iled
rusage time
.endc
