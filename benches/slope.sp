* snoramp slope: ramp slope change between 3.0 V and 3.6 V of VDDA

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
* The supplies and the bench reference rise in the first microsecond. An operating point of
* the powered block, with the rail's bandgap and the level-shifter latches, failed at slow_cold.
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
* Reset from 11 us, once the rail and the reference have settled, then a 255-count ramp from
* 11.45 us to 24.2 us.
Vrst rst_drive 0 pwl(0 0 11u 0 11.001u {vddd} 11.4u {vddd} 11.401u 0)
Vtrack track_drive 0 pwl(0 0 11u 0 11.001u {vddd} 24.2u {vddd} 24.201u 0)
Vramp ramp_drive 0 pwl(0 0 11.45u 0 11.451u {vddd} 24.2u {vddd} 24.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 11u {vddd} 11.001u 0 24.2u 0 24.201u {vddd})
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
* The driver stays in, since the park switch ties the ramp node to its sense node.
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
* A vector does not survive the second transient, so the first slope is kept as a variable.
* The slope is taken over 200 counts of the ramp, from 13.45 us to 23.45 us.
.control
save v(held) v(vdda)
alterparam vdd=3.0
reset
tran 5n 24.5u
meas tran vdda_low avg v(vdda) from=13.45u to=23.45u
meas tran start_low find v(held) at=13.45u
meas tran end_low find v(held) at=23.45u
let slope_low = end_low - start_low
set slope_low = "$&slope_low"
alterparam vdd=3.6
reset
tran 5n 24.5u
meas tran vdda_high avg v(vdda) from=13.45u to=23.45u
meas tran start_high find v(held) at=13.45u
meas tran end_high find v(held) at=23.45u
let supply_pct = 100 * abs((end_high - start_high) / $slope_low - 1)
print supply_pct
rusage time
.endc
