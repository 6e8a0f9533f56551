* snoramp stress: largest voltage across any device terminal pair, codes 0, 255 and 0

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* Code 0 from 10 us, code 255 from 12 us and code 0 again from 30 us.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0 12u 0 12.001u {vddd} 12.4u
+ {vddd} 12.401u 0 30u 0 30.001u {vddd} 30.4u {vddd} 30.401u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.45u {vddd} 10.451u 0 12u 0 12.001u {vddd} 25.2u
+ {vddd} 25.201u 0 30u 0 30.001u {vddd} 30.45u {vddd} 30.451u 0)
Vramp ramp_drive 0 pwl(0 0 12.45u 0 12.451u {vddd} 25.2u {vddd} 25.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 10.45u 0 10.451u {vddd} 12u {vddd} 12.001u 0
+ 25.2u 0 25.201u {vddd} 30u {vddd} 30.001u 0 30.45u 0 30.451u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut iref rst track ramp park led_k vdda vddd 0 channel

* MEASUREMENT
* Every node voltage goes to stress.raw, where scripts/terminal_stress.tcl takes the largest
* difference between two terminals of one kit device. The reset after code 255 starts at 30 us.
.control
tran 5n 34u
meas tran vgate_reset max v(xdut.xcore.xswitch.gate) from=30u to=30.6u

set filetype=binary
write stress.raw

* SWITCHING RAIL
* The level is the highest VSW once VDDA is up, the dropout VDDA less VSW over the conversions,
* and the ripple the span of VSW over them.
meas tran vsw_max_v max v(xdut.vsw) from=2u to=34u
let drop = v(vdda) - v(xdut.vsw)
meas tran rail_drop_v avg drop from=10u to=34u
meas tran vsw_high max v(xdut.vsw) from=10u to=34u
meas tran vsw_low min v(xdut.vsw) from=10u to=34u
let rail_ripple_mv = 1000 * (vsw_high - vsw_low)
print rail_ripple_mv
rusage time
.endc
