* snoramp pedestal: spread of the hold pedestal across codes 0, 1, 64, 128, 192 and 255

.include ../circuits/hold_core.sp
.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp
.include ../circuits/driver.sp
.include ../circuits/switch_rail.sp
.include ../circuits/level_shifter.sp
.include ../tests/cases/led.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

* SUPPLIES
* The supplies and the bench reference rise in the first microsecond. A DC operating point of the
* powered core failed at ss, 3.6 V and -20 C, even through ngspice's transient start.
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvddd vddd 0 pwl(0 0 1u {vddd})
Vvled vled 0 pwl(0 0 1u {vled})

* BENCH REFERENCE
Iref 0 iref pwl(0 0 1u 8u)
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* LED
Xled vled led_k led
Cpad_led led_k 0 2p

* SWITCHES
* Codes 0, 1, 64, 128, 192 and 255 from 10 us, each followed by 1 us of hold.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0 11.45u 0 11.451u {vddd}
+ 11.85u {vddd} 11.851u 0 12.95u 0 12.951u {vddd} 13.35u {vddd} 13.351u 0 17.6u 0 17.601u {vddd}
+ 18u {vddd} 18.001u 0 25.45u 0 25.451u {vddd} 25.85u {vddd} 25.851u 0 36.5u 0 36.501u {vddd}
+ 36.9u {vddd} 36.901u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.45u {vddd} 10.451u 0 11.45u 0 11.451u {vddd}
+ 11.95u {vddd} 11.951u 0 12.95u 0 12.951u {vddd} 16.6u {vddd} 16.601u 0 17.6u 0 17.601u {vddd}
+ 24.45u {vddd} 24.451u 0 25.45u 0 25.451u {vddd} 35.5u {vddd} 35.501u 0 36.5u 0 36.501u {vddd}
+ 49.7u {vddd} 49.701u 0)
Vramp ramp_drive 0 pwl(0 0 11.9u 0 11.901u {vddd} 11.95u {vddd} 11.951u 0 13.4u 0 13.401u {vddd}
+ 16.6u {vddd} 16.601u 0 18.05u 0 18.051u {vddd} 24.45u {vddd} 24.451u 0 25.9u 0 25.901u {vddd}
+ 35.5u {vddd} 35.501u 0 36.95u 0 36.951u {vddd} 49.7u {vddd} 49.701u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 10.45u 0 10.451u {vddd} 11.45u {vddd} 11.451u 0
+ 11.95u 0 11.951u {vddd} 12.95u {vddd} 12.951u 0 16.6u 0 16.601u {vddd} 17.6u {vddd} 17.601u 0
+ 24.45u 0 24.451u {vddd} 25.45u {vddd} 25.451u 0 35.5u 0 35.501u {vddd} 36.5u {vddd} 36.501u 0
+ 49.7u 0 49.701u {vddd})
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
Xreference iref copy vdda 0 reference_input
Xdistribution copy bias_in open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11
+ open12 open13 open14 open15 open16 open17 vdda 0 distribution
Xbias bias_in ramp_ref opamp_ref boost_ref nbias ncas vdda 0 channel_bias
Xcore ramp_ref boost_ref ramp ramp_low track track_low park park_low rst held sense node vdda vsw 0 hold_core
Xdriver held sense led_k opamp_ref nbias ncas 0 0 0 vdda vsw 0 driver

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
tran 5n 50.7u
meas tran vdda_level find v(vdda) at=10u
let threshold = vdda_level / 2
meas tran before_0 find v(held) at=10.425u
meas tran last_0 find v(held) at=10.445u
meas tran after_0 find v(held) at=10.65u
meas tran track_stop_0 when v(track)=$&threshold fall=1 from=10.44u
let stop_0 = track_stop_0
let pedestal_0_mv = 1000 * (after_0 - last_0 - (last_0 - before_0) * (stop_0 - 10.445e-6) / 20e-9)
meas tran before_1 find v(held) at=11.925u
meas tran last_1 find v(held) at=11.945u
meas tran after_1 find v(held) at=12.15u
meas tran track_stop_1 when v(track)=$&threshold fall=1 from=11.94u
meas tran ramp_stop_1 when v(ramp)=$&threshold fall=1 from=11.94u
let stop_1 = (track_stop_1 + ramp_stop_1 - abs(track_stop_1 - ramp_stop_1)) / 2
let pedestal_1_mv = 1000 * (after_1 - last_1 - (last_1 - before_1) * (stop_1 - 11.945e-6) / 20e-9)
meas tran before_64 find v(held) at=16.575u
meas tran last_64 find v(held) at=16.595u
meas tran after_64 find v(held) at=16.8u
meas tran track_stop_64 when v(track)=$&threshold fall=1 from=16.59u
meas tran ramp_stop_64 when v(ramp)=$&threshold fall=1 from=16.59u
let stop_64 = (track_stop_64 + ramp_stop_64 - abs(track_stop_64 - ramp_stop_64)) / 2
let pedestal_64_mv = 1000 * (after_64 - last_64 - (last_64 - before_64) * (stop_64 - 16.595e-6) / 20e-9)
meas tran before_128 find v(held) at=24.425u
meas tran last_128 find v(held) at=24.445u
meas tran after_128 find v(held) at=24.65u
meas tran track_stop_128 when v(track)=$&threshold fall=1 from=24.44u
meas tran ramp_stop_128 when v(ramp)=$&threshold fall=1 from=24.44u
let stop_128 = (track_stop_128 + ramp_stop_128 - abs(track_stop_128 - ramp_stop_128)) / 2
let pedestal_128_mv = 1000 * (after_128 - last_128 - (last_128 - before_128) * (stop_128 - 24.445e-6) / 20e-9)
meas tran before_192 find v(held) at=35.475u
meas tran last_192 find v(held) at=35.495u
meas tran after_192 find v(held) at=35.7u
meas tran track_stop_192 when v(track)=$&threshold fall=1 from=35.49u
meas tran ramp_stop_192 when v(ramp)=$&threshold fall=1 from=35.49u
let stop_192 = (track_stop_192 + ramp_stop_192 - abs(track_stop_192 - ramp_stop_192)) / 2
let pedestal_192_mv = 1000 * (after_192 - last_192 - (last_192 - before_192) * (stop_192 - 35.495e-6) / 20e-9)
meas tran before_255 find v(held) at=49.675u
meas tran last_255 find v(held) at=49.695u
meas tran after_255 find v(held) at=49.9u
meas tran track_stop_255 when v(track)=$&threshold fall=1 from=49.69u
meas tran ramp_stop_255 when v(ramp)=$&threshold fall=1 from=49.69u
let stop_255 = (track_stop_255 + ramp_stop_255 - abs(track_stop_255 - ramp_stop_255)) / 2
let pedestal_255_mv = 1000 * (after_255 - last_255 - (last_255 - before_255) * (stop_255 - 49.695e-6) / 20e-9)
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
