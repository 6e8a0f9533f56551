* snoramp droop: held voltage change over 200 us of hold after codes 255 and 0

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
* Code 255 from 1 us, holding from 14.2 us, then code 0 from 216.2 us, holding from 216.65 us.
Vrst rst_drive 0 pwl(0 0 1u 0 1.001u {vddd} 1.4u {vddd} 1.401u 0 216.2u 0 216.201u {vddd}
+ 216.6u {vddd} 216.601u 0)
Vtrack track_drive 0 pwl(0 0 1u 0 1.001u {vddd} 14.2u {vddd} 14.201u 0 216.2u 0 216.201u {vddd}
+ 216.65u {vddd} 216.651u 0)
Vramp ramp_drive 0 pwl(0 0 1.45u 0 1.451u {vddd} 14.2u {vddd} 14.201u 0)
Vpark park_drive 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 14.2u 0 14.201u {vddd} 216.2u {vddd} 216.201u 0
+ 216.65u 0 216.651u {vddd})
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
* Each hold is read from 0.5 us after its edge, once the pedestal has settled.
.control
save v(held)
tran 20n 417.2u
meas tran held_255_start find v(held) at=14.7u
meas tran held_255_end find v(held) at=214.7u
meas tran held_0_start find v(held) at=217.15u
meas tran held_0_end find v(held) at=417.15u
let change_255 = abs(held_255_end - held_255_start)
let change_0 = abs(held_0_end - held_0_start)
let droop_mv = 1000 * (change_255 + change_0 + abs(change_255 - change_0)) / 2
print droop_mv
* For the datasheet's plot
write droop.raw v(held)
rusage time
.endc
