* snoramp steps: code 1 after code 0, LED current step in LSB 20 us after the code-1 strobe

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* Code 0 is strobed at 10 us and held for 20 us, so the loop reaches its code-0 state, and
* code 1 is strobed at 30 us. Each strobe is followed by 2 counts of sync, 8 of reset, 1 of gap
* and code counts of ramp, 50 ns each, as the control sets them.
Vrst rst_drive 0 pwl(0 0 10.1u 0 10.101u {vddd} 10.5u {vddd} 10.501u 0 30.1u 0 30.101u {vddd}
+ 30.5u {vddd} 30.501u 0)
Vtrack track_drive 0 pwl(0 0 10.1u 0 10.101u {vddd} 10.55u {vddd} 10.551u 0 30.1u 0 30.101u {vddd}
+ 30.6u {vddd} 30.601u 0)
Vramp ramp_drive 0 pwl(0 0 30.55u 0 30.551u {vddd} 30.6u {vddd} 30.601u 0)
Vpark park_drive 0 pwl(0 {vddd} 10.1u {vddd} 10.101u 0 10.55u 0 10.551u {vddd} 30.1u {vddd}
+ 30.101u 0 30.6u 0 30.601u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* Code 0 is averaged over the 2 us before the code-1 strobe, and code 1 over the 0.5 us that
* end 20 us after it, and for the record also 5 and 10 us after it. The offset is the sense node
* less the held node over the last 0.5 us.
.control
save i(vled_meter) v(xdut.sense) v(xdut.held)
tran 5n 50u
meas tran iled_code0 avg i(vled_meter) from=28u to=30u
meas tran iled_code1 avg i(vled_meter) from=49.5u to=50u
meas tran iled_5us avg i(vled_meter) from=34.5u to=35u
meas tran iled_10us avg i(vled_meter) from=39.5u to=40u
let code1_lsb = (iled_code1 - iled_code0) / (1m / 255)
let step_5us_lsb = (iled_5us - iled_code0) / (1m / 255)
let step_10us_lsb = (iled_10us - iled_code0) / (1m / 255)
print code1_lsb step_5us_lsb step_10us_lsb
let offset = v(xdut.sense) - v(xdut.held)
meas tran offset_v avg offset from=49.5u to=50u
let offset_mv = 1000 * offset_v
print offset_mv
* For the datasheet's plot
write steps.raw i(vled_meter)
rusage time
.endc
