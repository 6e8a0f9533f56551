* snoramp code0: LED current at code 0 in LSB, one mismatch sample a run

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* One code-0 conversion from 10 us.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.45u {vddd} 10.451u 0)
Vramp ramp_drive 0 pwl(0 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 10.45u 0 10.451u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
.control
save i(vled_meter)
tran 5n 16u
meas tran iled avg i(vled_meter) from=15u to=16u
let current_lsb = iled / (1m / 255)
print current_lsb
rusage time
.endc
