* match

.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp
.include ../circuits/hold_core.sp
.param vsw_level=3.0

* SUPPLIES
* VSW is ideal; the control lines come at its level, as the level shifters deliver them.
Vvdda vdda 0 {vdd}
Vvsw vsw 0 {vsw_level}

* BENCH REFERENCE
Iref 0 iref 8u
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* REFERENCE AND DISTRIBUTION
* Two outputs feed the two channels; the other sixteen stay open.
Xreference iref copy vdda 0 reference_input
Xdistribution copy bias_in1 bias_in2 open2 open3 open4 open5 open6 open7 open8 open9 open10
+ open11 open12 open13 open14 open15 open16 open17 vdda 0 distribution

* CONTROL LINES
* Code 255 in both channels: reset from 1 us, ramp from 1.45 us for 255 counts of 50 ns, hold
* at 14.2 us.
Vrst rst 0 pwl(0 0 1u 0 1.001u {vsw_level} 1.4u {vsw_level} 1.401u 0)
Vtrack track 0 pwl(0 0 1u 0 1.001u {vsw_level} 14.2u {vsw_level} 14.201u 0)
Vtrackb trackb 0 pwl(0 {vsw_level} 1u {vsw_level} 1.001u 0 14.2u 0 14.201u {vsw_level})
Vramp ramp 0 pwl(0 0 1.45u 0 1.451u {vsw_level} 14.2u {vsw_level} 14.201u 0)
Vrampb rampb 0 pwl(0 {vsw_level} 1.45u {vsw_level} 1.451u 0 14.2u 0 14.201u {vsw_level})
Vpark park 0 pwl(0 {vsw_level} 1u {vsw_level} 1.001u 0 14.2u 0 14.201u {vsw_level})
Vparkb parkb 0 pwl(0 0 1u 0 1.001u {vsw_level} 14.2u {vsw_level} 14.201u 0)

* CHANNELS
* Each channel has its own bias and hold core. The driver's loop holds sense at the held
* voltage, so an ideal follower stands in for it. The op-amp reference is loaded by a PMOS
* diode, as the op-amp loads it.
Xbias1 bias_in1 ramp_ref1 opamp_ref1 boost_ref1 nbias1 ncas1 vdda 0 channel_bias
Vramp_meter1 ramp_ref1 core_ref1 0
XPopamp1 opamp_ref1 opamp_ref1 vdda vdda sg13_hv_pmos w=10u l=2u ng=1
Xcore1 core_ref1 boost_ref1 ramp rampb track trackb park parkb rst held1 sense1 node1 vdda vsw 0 hold_core
Esense1 sense1 0 held1 0 1

Xbias2 bias_in2 ramp_ref2 opamp_ref2 boost_ref2 nbias2 ncas2 vdda 0 channel_bias
Vramp_meter2 ramp_ref2 core_ref2 0
XPopamp2 opamp_ref2 opamp_ref2 vdda vdda sg13_hv_pmos w=10u l=2u ng=1
Xcore2 core_ref2 boost_ref2 ramp rampb track trackb park parkb rst held2 sense2 node2 vdda vsw 0 hold_core
Esense2 sense2 0 held2 0 1

* WIRE LOADS
Cw_held1 held1 0 20f
Cw_held2 held2 0 20f
Cw_sense1 sense1 0 20f
Cw_sense2 sense2 0 20f

* MEASUREMENT
* The held voltages 0.5 us after the hold edge, once the pedestal has settled, and the two
* ramp references before the conversion, which is the bias chain's part of the difference.
.control
save v(held1) v(held2) i(vramp_meter1) i(vramp_meter2)
tran 5n 14.7u
meas tran held1_v find v(held1) at=14.7u
meas tran held2_v find v(held2) at=14.7u
meas tran ramp1_a find i(vramp_meter1) at=0.9u
meas tran ramp2_a find i(vramp_meter2) at=0.9u
let match_pct = 200 * (held1_v - held2_v) / (held1_v + held2_v)
let reference_match_pct = 200 * (ramp1_a - ramp2_a) / (ramp1_a + ramp2_a)
print match_pct reference_match_pct
rusage time
.endc

.end
