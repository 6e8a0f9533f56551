* snoramp code0: LED current at code 0 in LSB, one mismatch sample a run

.include ../circuits/channel.sp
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

* SWITCHES
Vrst rst_drive 0 pwl(0 0 2u 0 2.001u {vddd} 2.4u {vddd} 2.401u 0)
Vtrack track_drive 0 pwl(0 0 2u 0 2.001u {vddd} 2.45u {vddd} 2.451u 0)
Vramp ramp_drive 0 pwl(0 0)
Vpark park_drive 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 2.45u 0 2.451u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut iref rst track ramp park led_k vdda vddd 0 channel

* MEASUREMENT
.control
save i(vled_meter)
tran 5n 8u
meas tran iled avg i(vled_meter) from=7u to=8u
let current_lsb = iled / (1m / 255)
print current_lsb
.endc
