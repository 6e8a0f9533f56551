* snoramp release: largest LED current from the control's release after power-up through a code-0 conversion

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* While RST_N is low the control holds rst and park high and track and ramp low, so rst and
* park follow VDDD up. The control releases at 8 us with rst falling and park staying high.
* A code-0 strobe at 9 us then gives 2 counts of sync, 8 of reset, 1 of gap and the hold
* from 9.55 us, 50 ns each, as the control sets them.
Vrst rst_drive 0 pwl(0 0 1u {vddd} 8u {vddd} 8.001u 0 9.1u 0 9.101u {vddd} 9.5u {vddd} 9.501u 0)
Vtrack track_drive 0 pwl(0 0 9.1u 0 9.101u {vddd} 9.55u {vddd} 9.551u 0)
Vramp ramp_drive 0 pwl(0 0)
Vpark park_drive 0 pwl(0 0 1u {vddd} 9.1u {vddd} 9.101u 0 9.55u 0 9.551u {vddd})
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* From the release to 5 us after the code-0 hold. The result starts out of reach of the
* measure, so a failed measure cannot pass an old value.
.control
save i(vled_meter)
tran 5n 14.55u
let iled_max = -1
meas tran iled_max max i(vled_meter) from=8u to=14.55u
if iled_max < -0.5
  echo "ERROR: no LED current measured"
  quit 1
end
let iled_max_ua = iled_max * 1e6
print iled_max_ua
rusage time
.endc
