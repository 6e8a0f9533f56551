* snoramp stopped_clock: the clock stops for 100 us in a code-255 ramp, then restarts

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* Code 128 from 10 us, for reference. Code 255 from 30 us: its ramp starts at 30.45 us and the
* clock stops after 100 counts, at 35.45 us, for 100 us. At 135.45 us it runs the remaining 155
* counts, so track and ramp fall and park rises at 143.2 us. Code 128 again from 150 us.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0 30u 0 30.001u {vddd} 30.4u
+ {vddd} 30.401u 0 150u 0 150.001u {vddd} 150.4u {vddd} 150.401u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 16.85u {vddd} 16.851u 0 30u 0 30.001u {vddd}
+ 143.2u {vddd} 143.201u 0 150u 0 150.001u {vddd} 156.85u {vddd} 156.851u 0)
Vramp ramp_drive 0 pwl(0 0 10.45u 0 10.451u {vddd} 16.85u {vddd} 16.851u 0 30.45u 0 30.451u {vddd}
+ 143.2u {vddd} 143.201u 0 150.45u 0 150.451u {vddd} 156.85u {vddd} 156.851u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 16.85u 0 16.851u {vddd} 30u {vddd} 30.001u 0
+ 143.2u 0 143.201u {vddd} 150u {vddd} 150.001u 0 156.85u 0 156.851u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* The trip is where the guard's force output passes half of VSW. The LED current is judged from
* 2 us after the trip to the restart, and each code 128 over 0.5 us ending 20 us after its
* strobe. The node voltages from 29 us, on a 20 ns grid, go to stress.raw, where
* scripts/terminal_stress.tcl takes the largest difference between two terminals of one kit
* device. The grid holds the slow rise of the ramp node and the boosted gate, and the stress
* bench covers the forced state's edges at 5 ns.
.control
save nointernals
tran 20n 170u 29u 5n
meas tran vsw_v avg v(xdut.vsw) from=30u to=35u
let half = vsw_v / 2
set half_text = "$&half"
meas tran trip_us when v(xdut.force)=$half_text rise=1 from=35.45u to=135u
let stop_from = trip_us + 2u
set stop_text = "$&stop_from"
meas tran iled_stop max i(vled_meter) from=$stop_text to=135.45u
let stop_current_lsb = iled_stop / (1m / 255)
meas tran node_max_v max v(xdut.node) from=30u to=170u
meas tran iled_first avg i(vled_meter) from=29.5u to=30u
meas tran iled_after avg i(vled_meter) from=169.5u to=170u
let code128_shift_lsb = abs(iled_after - iled_first) / (1m / 255)
let trip_time_us = 1e6 * trip_us
print trip_time_us stop_current_lsb node_max_v code128_shift_lsb
linearize
set filetype=binary
write stress.raw
rusage time
.endc
