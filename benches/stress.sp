* snoramp stress: largest voltage across any device terminal pair, codes 0, 255 and 0

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

* SUPPLIES
* As the other benches' surroundings, but VDDD falls in 1 us from 62 us while code 255 is held.
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvddd vddd 0 pwl(0 0 1u {vddd} 62u {vddd} 63u 0)
Vvled vled 0 pwl(0 0 1u {vled})

* BENCH REFERENCE
Iref 0 iref pwl(0 0 1u 8u)
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* LED
.include ../tests/cases/led.sp
Vled_meter vled anode 0
Xled anode led_k led state={ledcase}
Cpad_led led_k 0 2p

* SWITCHES
* Code 0 from 10 us, code 255 from 12 us and code 0 again from 30 us. Code 255 from 32 us is
* ended by RST_N at 46 us, which raises rst for 1 us with park high, and code 255 from 48 us by
* VDDD falling at 62 us, when the control's park falls with it.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0 12u 0 12.001u {vddd} 12.4u
+ {vddd} 12.401u 0 30u 0 30.001u {vddd} 30.4u {vddd} 30.401u 0 32u 0 32.001u {vddd} 32.4u {vddd}
+ 32.401u 0 46u 0 46.001u {vddd} 47u {vddd} 47.001u 0 48u 0 48.001u {vddd} 48.4u {vddd} 48.401u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.45u {vddd} 10.451u 0 12u 0 12.001u {vddd} 25.2u
+ {vddd} 25.201u 0 30u 0 30.001u {vddd} 30.45u {vddd} 30.451u 0 32u 0 32.001u {vddd} 45.2u {vddd}
+ 45.201u 0 48u 0 48.001u {vddd} 61.2u {vddd} 61.201u 0)
Vramp ramp_drive 0 pwl(0 0 12.45u 0 12.451u {vddd} 25.2u {vddd} 25.201u 0 32.45u 0 32.451u {vddd}
+ 45.2u {vddd} 45.201u 0 48.45u 0 48.451u {vddd} 61.2u {vddd} 61.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 10.45u 0 10.451u {vddd} 12u {vddd} 12.001u 0
+ 25.2u 0 25.201u {vddd} 30u {vddd} 30.001u 0 30.45u 0 30.451u {vddd} 32u {vddd} 32.001u 0 45.2u 0
+ 45.201u {vddd} 48u {vddd} 48.001u 0 61.2u 0 61.201u {vddd} 62u {vddd} 63u 0)
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* Every node voltage goes to stress.raw, where scripts/terminal_stress.tcl takes the largest
* difference between two terminals of one kit device. The reset after code 255 starts at 30 us.
.control
save nointernals
tran 5n 66u
meas tran vgate_reset max v(xdut.xcore.xswitch.gate) from=30u to=30.6u

set filetype=binary
write stress.raw

* SWITCHING RAIL
* The level is the highest VSW once VDDA is up, the dropout VDDA less VSW over the first three
* conversions, and the ripple the span of VSW from the first conversion to the end.
meas tran vsw_max_v max v(xdut.vsw) from=2u to=66u
let drop = v(vdda) - v(xdut.vsw)
meas tran rail_drop_v avg drop from=10u to=34u
meas tran vsw_high max v(xdut.vsw) from=10u to=66u
meas tran vsw_low min v(xdut.vsw) from=10u to=66u
let rail_ripple_mv = 1000 * (vsw_high - vsw_low)
print rail_ripple_mv
rusage time
.endc
