* snoramp stress: largest voltage across any device terminal pair, codes 0, 255 and 0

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
* Code 0 from 2 us, code 255 from 4 us and code 0 again from 22 us.
Vrst rst_drive 0 pwl(0 0 2u 0 2.001u {vddd} 2.4u {vddd} 2.401u 0 4u 0 4.001u {vddd} 4.4u {vddd}
+ 4.401u 0 22u 0 22.001u {vddd} 22.4u {vddd} 22.401u 0)
Vtrack track_drive 0 pwl(0 0 2u 0 2.001u {vddd} 2.45u {vddd} 2.451u 0 4u 0 4.001u {vddd} 17.2u
+ {vddd} 17.201u 0 22u 0 22.001u {vddd} 22.45u {vddd} 22.451u 0)
Vramp ramp_drive 0 pwl(0 0 4.45u 0 4.451u {vddd} 17.2u {vddd} 17.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 2.45u 0 2.451u {vddd} 4u {vddd} 4.001u 0 17.2u 0
+ 17.201u {vddd} 22u {vddd} 22.001u 0 22.45u 0 22.451u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut iref rst track ramp park led_k vdda vddd 0 channel

* MEASUREMENT
* Every node voltage goes to stress.raw, where scripts/terminal_stress.tcl takes the largest
* difference between two terminals of one kit device. The reset after code 255 starts at 22 us.
.control
tran 5n 26u
meas tran vgate_reset max v(xdut.xcore.xswitch.gate) from=22u to=22.6u
set filetype=binary
write stress.raw
.endc
