* snoramp top_codes: the ramp node at counts 239 to 255 of a code-255 conversion, steps in LSB

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* One code-255 conversion from 10 us: reset 8 counts, gap 1 and 255 counts of ramp from
* 10.45 us to 23.2 us, then the hold.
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
* Count k of the ramp ends at 10.45 us plus k times 50 ns, and the ramp node then stands where
* code k would be held. The LSB is the mean step from count 15 to count 255, so each step of
* the top codes is judged against the ramp's own slope. A guard that trips inside the ramp
* resets the node and gives a step far below zero. The held code 255 is read 1 us after the
* hold for the record.
.control
save v(xdut.node) v(xdut.held) v(xdut.force) v(xdut.vsw)
tran 5n 24.5u
meas tran node15 find v(xdut.node) at=11.2u
meas tran node255 find v(xdut.node) at=23.2u
let lsb = (node255 - node15) / 240
let steps = vector(16)
let previous = 0
meas tran previous find v(xdut.node) at=22.4u
let count = 240
while count <= 255
  let when = 10.45e-6 + count * 50e-9
  set when_text = "$&when"
  meas tran present find v(xdut.node) at=$when_text
  let steps[count - 240] = (present - previous) / lsb
  let previous = present
  let count = count + 1
end
let top_step_min_lsb = vecmin(steps)
let top_step_max_lsb = vecmax(steps)
meas tran force_max max v(xdut.force) from=10.5u to=24.5u
meas tran vsw_v avg v(xdut.vsw) from=10.5u to=11u
let guard_tripped = force_max gt vsw_v / 2
meas tran held255_v find v(xdut.held) at=24.2u
let lsb_mv = 1000 * lsb
echo "lsb_mv = $&lsb_mv"
echo "top_step_min_lsb = $&top_step_min_lsb"
echo "top_step_max_lsb = $&top_step_max_lsb"
echo "guard_tripped = $&guard_tripped"
echo "held255_v = $&held255_v"
rusage time
.endc
