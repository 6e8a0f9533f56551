* snoramp pedestal: spread of the hold pedestal across codes 0, 1, 64, 128, 192 and 255

.include ../circuits/hold_core.sp
.include ../circuits/reference_input.sp
.include ../circuits/driver.sp
.include ../circuits/switch_rail.sp
.include ../circuits/level_shifter.sp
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
Xled vled led_k led
Cpad_led led_k 0 2p

* SWITCHES
* Codes 0, 1, 64, 128, 192 and 255 from 1 us, each followed by 1 us of hold.
Vrst rst_drive 0 pwl(0 0 1u 0 1.001u {vddd} 1.4u {vddd} 1.401u 0 2.45u 0 2.451u {vddd}
+ 2.85u {vddd} 2.851u 0 3.95u 0 3.951u {vddd} 4.35u {vddd} 4.351u 0 8.6u 0 8.601u {vddd}
+ 9u {vddd} 9.001u 0 16.45u 0 16.451u {vddd} 16.85u {vddd} 16.851u 0 27.5u 0 27.501u {vddd}
+ 27.9u {vddd} 27.901u 0)
Vtrack track_drive 0 pwl(0 0 1u 0 1.001u {vddd} 1.45u {vddd} 1.451u 0 2.45u 0 2.451u {vddd}
+ 2.95u {vddd} 2.951u 0 3.95u 0 3.951u {vddd} 7.6u {vddd} 7.601u 0 8.6u 0 8.601u {vddd}
+ 15.45u {vddd} 15.451u 0 16.45u 0 16.451u {vddd} 26.5u {vddd} 26.501u 0 27.5u 0 27.501u {vddd}
+ 40.7u {vddd} 40.701u 0)
Vramp ramp_drive 0 pwl(0 0 2.9u 0 2.901u {vddd} 2.95u {vddd} 2.951u 0 4.4u 0 4.401u {vddd}
+ 7.6u {vddd} 7.601u 0 9.05u 0 9.051u {vddd} 15.45u {vddd} 15.451u 0 16.9u 0 16.901u {vddd}
+ 26.5u {vddd} 26.501u 0 27.95u 0 27.951u {vddd} 40.7u {vddd} 40.701u 0)
Vpark park_drive 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 1.45u 0 1.451u {vddd} 2.45u {vddd} 2.451u 0
+ 2.95u 0 2.951u {vddd} 3.95u {vddd} 3.951u 0 7.6u 0 7.601u {vddd} 8.6u {vddd} 8.601u 0
+ 15.45u 0 15.451u {vddd} 16.45u {vddd} 16.451u 0 26.5u 0 26.501u {vddd} 27.5u {vddd} 27.501u 0
+ 40.7u 0 40.701u {vddd})
Rrst rst_drive rst_pin 50
Rtrack track_drive track_pin 50
Rramp ramp_drive ramp_pin 50
Rpark park_drive park_pin 50

* LOGIC BUFFERS
Xbuffer_rst rst_logic rst_pin vddd 0 sg13g2_buf_2
Xbuffer_track track_logic track_pin vddd 0 sg13g2_buf_2
Xbuffer_ramp ramp_logic ramp_pin vddd 0 sg13g2_buf_2
Xbuffer_park park_logic park_pin vddd 0 sg13g2_buf_2

* LEVEL SHIFTERS
Xrail vdda vsw 0 switch_rail
Xshift_rst rst_logic rst rst_low 0 0 vddd vsw 0 level_shifter
Xshift_track track_logic track track_low 0 0 vddd vsw 0 level_shifter
Xshift_ramp ramp_logic ramp ramp_low 0 0 vddd vsw 0 level_shifter
Xshift_park park_logic park park_low 0 0 vddd vsw 0 level_shifter

* CHANNEL
Xreference iref ramp_ref opamp_ref boost_ref nbias ncas vdda 0 reference_input
Xcore ramp_ref boost_ref ramp ramp_low track track_low park park_low rst held sense vdda vsw 0 hold_core
Xdriver held sense led_k opamp_ref nbias ncas 0 0 vdda vsw 0 driver

* WIRE LOADS
Cw_held held 0 20f
Cw_sense sense 0 20f
Cw_ramp_ref ramp_ref 0 20f
Cw_boost_ref boost_ref 0 20f
Cw_opamp_ref opamp_ref 0 20f

* MEASUREMENT
* The pedestal is the held voltage 200 ns after the track edge less the ramp extrapolated from
* the held voltage 25 ns and 5 ns before the edge to where the ramp stops. The ramp stops where
* the first of the track and ramp lines falls through half of VDDA after its level shifter, as the
* model bench takes it. Code 0 has no ramp edge, so its stop is the track line's.
.control
save v(held) v(track) v(ramp) v(vdda)
tran 5n 41.7u
meas tran vdda_level find v(vdda) at=1u
let threshold = vdda_level / 2
meas tran before_0 find v(held) at=1.425u
meas tran last_0 find v(held) at=1.445u
meas tran after_0 find v(held) at=1.65u
meas tran track_stop_0 when v(track)=$&threshold fall=1 from=1.44u
let stop_0 = track_stop_0
let pedestal_0_mv = 1000 * (after_0 - last_0 - (last_0 - before_0) * (stop_0 - 1.445e-6) / 20e-9)
meas tran before_1 find v(held) at=2.925u
meas tran last_1 find v(held) at=2.945u
meas tran after_1 find v(held) at=3.15u
meas tran track_stop_1 when v(track)=$&threshold fall=1 from=2.94u
meas tran ramp_stop_1 when v(ramp)=$&threshold fall=1 from=2.94u
let stop_1 = (track_stop_1 + ramp_stop_1 - abs(track_stop_1 - ramp_stop_1)) / 2
let pedestal_1_mv = 1000 * (after_1 - last_1 - (last_1 - before_1) * (stop_1 - 2.945e-6) / 20e-9)
meas tran before_64 find v(held) at=7.575u
meas tran last_64 find v(held) at=7.595u
meas tran after_64 find v(held) at=7.8u
meas tran track_stop_64 when v(track)=$&threshold fall=1 from=7.59u
meas tran ramp_stop_64 when v(ramp)=$&threshold fall=1 from=7.59u
let stop_64 = (track_stop_64 + ramp_stop_64 - abs(track_stop_64 - ramp_stop_64)) / 2
let pedestal_64_mv = 1000 * (after_64 - last_64 - (last_64 - before_64) * (stop_64 - 7.595e-6) / 20e-9)
meas tran before_128 find v(held) at=15.425u
meas tran last_128 find v(held) at=15.445u
meas tran after_128 find v(held) at=15.65u
meas tran track_stop_128 when v(track)=$&threshold fall=1 from=15.44u
meas tran ramp_stop_128 when v(ramp)=$&threshold fall=1 from=15.44u
let stop_128 = (track_stop_128 + ramp_stop_128 - abs(track_stop_128 - ramp_stop_128)) / 2
let pedestal_128_mv = 1000 * (after_128 - last_128 - (last_128 - before_128) * (stop_128 - 15.445e-6) / 20e-9)
meas tran before_192 find v(held) at=26.475u
meas tran last_192 find v(held) at=26.495u
meas tran after_192 find v(held) at=26.7u
meas tran track_stop_192 when v(track)=$&threshold fall=1 from=26.49u
meas tran ramp_stop_192 when v(ramp)=$&threshold fall=1 from=26.49u
let stop_192 = (track_stop_192 + ramp_stop_192 - abs(track_stop_192 - ramp_stop_192)) / 2
let pedestal_192_mv = 1000 * (after_192 - last_192 - (last_192 - before_192) * (stop_192 - 26.495e-6) / 20e-9)
meas tran before_255 find v(held) at=40.675u
meas tran last_255 find v(held) at=40.695u
meas tran after_255 find v(held) at=40.9u
meas tran track_stop_255 when v(track)=$&threshold fall=1 from=40.69u
meas tran ramp_stop_255 when v(ramp)=$&threshold fall=1 from=40.69u
let stop_255 = (track_stop_255 + ramp_stop_255 - abs(track_stop_255 - ramp_stop_255)) / 2
let pedestal_255_mv = 1000 * (after_255 - last_255 - (last_255 - before_255) * (stop_255 - 40.695e-6) / 20e-9)
let pedestals = vector(6)
let pedestals[0] = pedestal_0_mv
let pedestals[1] = pedestal_1_mv
let pedestals[2] = pedestal_64_mv
let pedestals[3] = pedestal_128_mv
let pedestals[4] = pedestal_192_mv
let pedestals[5] = pedestal_255_mv
let spread_mv = vecmax(pedestals) - vecmin(pedestals)
print pedestal_0_mv pedestal_1_mv pedestal_64_mv pedestal_128_mv pedestal_192_mv pedestal_255_mv
print spread_mv
rusage time
.endc
