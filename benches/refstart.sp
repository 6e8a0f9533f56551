* refstart

.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp
.param order=0
.param supply_start={order == 0 ? 1u : 5u}
.param source_start={order == 0 ? 5u : 1u}

* SUPPLY AND SOURCE
Vdda vdda 0 pwl(0 0 {supply_start} 0 {supply_start + 1u} {vdd})
Iref 0 iref pwl(0 0 {source_start} 0 {source_start + 1u} 8u)
Rshunt iref 0 1meg
Cpad iref 0 2p

* SOLVER
* At slow_cold the default sparse solver's pivoting at the unpowered start filled the matrix
* twenty times over, and the run took three minutes; KLU takes seconds.
.options klu

* CHANNEL LOAD
* A channel's bias with its references loaded as the channel loads them: a cascoded PMOS
* diode at the ramp mirror and plain PMOS diodes at the op-amp and the boost reference.
.subckt channel_load in vdda vss
Vcopy_meter in bias_in 0
Xbias bias_in ramp_ref opamp_ref boost_ref nbias ncas vdda vss channel_bias
Vramp_meter ramp_ref ramp_load 0
XPramp ramp_load ramp_load ramp_mid vdda sg13_hv_pmos w=40u l=2u ng=1
XPramp_top ramp_mid ramp_mid vdda vdda sg13_hv_pmos w=40u l=2u ng=1
XPopamp opamp_ref opamp_ref vdda vdda sg13_hv_pmos w=10u l=2u ng=1
XPboost boost_ref boost_ref vdda vdda sg13_hv_pmos w=4u l=2u ng=1
.ends channel_load

* REFERENCE AND DISTRIBUTION
Xreference iref copy vdda 0 reference_input
Xdistribution copy channel0 channel1 channel2 channel3 channel4 channel5 channel6 channel7
+ channel8 channel9 channel10 channel11 channel12 channel13 channel14 channel15 channel16
+ channel17 vdda 0 distribution

* CHANNEL LOADS
Xchannel0 channel0 vdda 0 channel_load
Xchannel1 channel1 vdda 0 channel_load
Xchannel2 channel2 vdda 0 channel_load
Xchannel3 channel3 vdda 0 channel_load
Xchannel4 channel4 vdda 0 channel_load
Xchannel5 channel5 vdda 0 channel_load
Xchannel6 channel6 vdda 0 channel_load
Xchannel7 channel7 vdda 0 channel_load
Xchannel8 channel8 vdda 0 channel_load
Xchannel9 channel9 vdda 0 channel_load
Xchannel10 channel10 vdda 0 channel_load
Xchannel11 channel11 vdda 0 channel_load
Xchannel12 channel12 vdda 0 channel_load
Xchannel13 channel13 vdda 0 channel_load
Xchannel14 channel14 vdda 0 channel_load
Xchannel15 channel15 vdda 0 channel_load
Xchannel16 channel16 vdda 0 channel_load
Xchannel17 channel17 vdda 0 channel_load

* MEASUREMENT
* Every distribution copy and every channel's ramp reference at the run's end, 20 us after
* the last of VDDA and IREF is up; each figure is the copy furthest from 8 uA, with its sign.
.control
tran 10n 26u
meas tran vpin_max_v max v(iref)
let last = length(time) - 1
let copy_errors = vector(18)
let ramp_errors = vector(18)
let copy_errors[0] = 100 * (i(v.xchannel0.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[1] = 100 * (i(v.xchannel1.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[2] = 100 * (i(v.xchannel2.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[3] = 100 * (i(v.xchannel3.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[4] = 100 * (i(v.xchannel4.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[5] = 100 * (i(v.xchannel5.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[6] = 100 * (i(v.xchannel6.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[7] = 100 * (i(v.xchannel7.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[8] = 100 * (i(v.xchannel8.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[9] = 100 * (i(v.xchannel9.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[10] = 100 * (i(v.xchannel10.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[11] = 100 * (i(v.xchannel11.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[12] = 100 * (i(v.xchannel12.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[13] = 100 * (i(v.xchannel13.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[14] = 100 * (i(v.xchannel14.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[15] = 100 * (i(v.xchannel15.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[16] = 100 * (i(v.xchannel16.vcopy_meter)[last] / 8e-6 - 1)
let copy_errors[17] = 100 * (i(v.xchannel17.vcopy_meter)[last] / 8e-6 - 1)
let ramp_errors[0] = 100 * (-i(v.xchannel0.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[1] = 100 * (-i(v.xchannel1.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[2] = 100 * (-i(v.xchannel2.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[3] = 100 * (-i(v.xchannel3.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[4] = 100 * (-i(v.xchannel4.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[5] = 100 * (-i(v.xchannel5.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[6] = 100 * (-i(v.xchannel6.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[7] = 100 * (-i(v.xchannel7.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[8] = 100 * (-i(v.xchannel8.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[9] = 100 * (-i(v.xchannel9.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[10] = 100 * (-i(v.xchannel10.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[11] = 100 * (-i(v.xchannel11.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[12] = 100 * (-i(v.xchannel12.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[13] = 100 * (-i(v.xchannel13.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[14] = 100 * (-i(v.xchannel14.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[15] = 100 * (-i(v.xchannel15.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[16] = 100 * (-i(v.xchannel16.vramp_meter)[last] / 8e-6 - 1)
let ramp_errors[17] = 100 * (-i(v.xchannel17.vramp_meter)[last] / 8e-6 - 1)
let copy_high = vecmax(copy_errors)
let copy_low = vecmin(copy_errors)
if copy_high + copy_low >= 0
  let error_pct = copy_high
else
  let error_pct = copy_low
end
let ramp_high = vecmax(ramp_errors)
let ramp_low = vecmin(ramp_errors)
if ramp_high + ramp_low >= 0
  let ramp_error_pct = ramp_high
else
  let ramp_error_pct = ramp_low
end
print error_pct ramp_error_pct
rusage time
.endc

.end
