* snoramp powerup: terminal voltages and sink current while the supplies rise

.include ../circuits/channel.sp
.include ../tests/cases/led.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0 order=0

* SUPPLIES
* Each supply rises in 1 us, 3 us after the one before. Orders 0 and 1 raise VLED first,
* orders 2 and 3 last. Orders 0 and 2 raise VDDA before VDDD.
Vvled vled 0 pwl(0 0 {order < 2 ? 1u : 7u} 0 {order < 2 ? 2u : 8u} {vled})
Vvdda vdda 0 pwl(0 0 {order == 1 ? 7u : order == 2 ? 1u : 4u} 0 {order == 1 ? 8u : order == 2 ? 2u : 5u} {vdd})
Vvddd vddd 0 pwl(0 0 {order == 0 ? 7u : order == 3 ? 1u : 4u} 0 {order == 0 ? 8u : order == 3 ? 2u : 5u} {vddd})

* BENCH REFERENCE
* The bench reference is on from the start.
Iref 0 iref 8u
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* LED
Vled_meter vled anode 0
Xled anode led_k led state={ledcase}
Cpad_led led_k 0 2p

* SWITCHES
* The control is held in reset, so rst and park follow VDDD and track and ramp stay low.
Erst rst_drive 0 vddd 0 1
Epark park_drive 0 vddd 0 1
Rrst rst_drive rst 50
Rpark park_drive park 50
Rtrack track 0 50
Rramp ramp 0 50

Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel
.include bias.sp

* MEASUREMENT
* scripts/terminal_stress.tcl reads stress.raw. The sink current is the sense voltage over
* the nominal 1.02 kOhm.
.control
save nointernals
tran 5n 28u
meas tran vsense_peak max v(xdut.sense)
let isink_peak_ua = vsense_peak / 1.02k * 1e6
print isink_peak_ua
set filetype=binary
write stress.raw

* RAIL START
* VSW 2 us after VDDA reaches 3.0 V, or its final value where that is lower, against VSW at
* the end of the run, 20 us after the last supply has risen.
meas tran vdda_final find v(vdda) at=27.9u
let threshold = 2.999
if vdda_final < 3.0
  let threshold = vdda_final - 0.001
end
meas tran vdda_ready when v(vdda)=$&threshold rise=1
let check_time = vdda_ready + 2u
meas tran vsw_check find v(xdut.vsw) at=$&check_time
meas tran vsw_final find v(xdut.vsw) at=27.9u
let rail_start_pct = 100 * abs(vsw_check / vsw_final - 1)
let rail_settled_v = vsw_final
print rail_start_pct rail_settled_v
rusage time
.endc
