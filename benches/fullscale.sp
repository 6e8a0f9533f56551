* snoramp fullscale: code-255 current at the row point against 3.3 V and 27 C

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* One code-255 conversion from 10 us, driven as the control would drive it, with 50 ns counts.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 23.2u {vddd} 23.201u 0)
Vramp ramp_drive 0 pwl(0 0 10.45u 0 10.451u {vddd} 23.2u {vddd} 23.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 23.2u 0 23.201u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* The second run returns the supplies to 3.3 V and the temperature to 27 C at the same
* process corner. VDDD and VLED stay at the corner's values.
.control
save i(vled_meter)
tran 5n 29.2u
meas tran iled_point avg i(vled_meter) from=28.6u to=29.1u
alterparam vdd=3.3
reset
option temp=27
tran 5n 29.2u
meas tran iled_reference avg i(vled_meter) from=28.6u to=29.1u
let error_pct = 100 * (tran1.iled_point / iled_reference - 1)
print error_pct
rusage time
.endc
