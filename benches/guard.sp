* guard: overrange guard trip voltage, latch and release, current and reference start-up

.include ../circuits/overrange_guard.sp
.include ../circuits/switch_rail.sp
.include ../circuits/supply_monitor.sp
.include ../circuits/level_shifter.sp
.include guard_stage.sp
.param vdd=3.3 vddd=1.2

* SUPPLIES
* VDDA and VDDD rise together in the first microsecond.
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvddd vddd 0 pwl(0 0 1u {vddd})

* CLEAR
* The control holds rst high through power-up, lets it fall at 12 us and sends one reset of
* 8 counts at 80 us.
Vrst rst 0 pwl(0 0 1u {vddd} 12u {vddd} 12.001u 0 80u 0 80.001u {vddd} 80.4u {vddd} 80.401u 0)

* RAMP NODE
* Low until 20 us, to 1.0 V in 1 us, up to 1.5 V over 50 us, and back to 0 V at 72 us. The
* 10 kOhm stands for the ramp source, which is not stiff.
Vnode node_source 0 pwl(0 0 20u 0 21u 1.0 71u 1.5 72u 0)
Rnode node_source node 10k

* GUARD
Xstage node rst safe force vsw vdda vddd 0 guard_stage

* MEASUREMENT
* The trip is the node voltage where force rises through half of VSW in the ramp. Currents
* are means over 3 us with force low (node at 0 V before the ramp) and with force high (latched,
* node back at 0 V), from the guard's own VDDA and VSW pins. The start error is the threshold
* 10 us after VDDA reaches its value against the threshold at the end. Force's edges are
* read from 10 to 90 % of VSW. A failed measure stops the deck.
.control
tran 2n 84u
let missing = -1e9
let vsw_end = missing
let vref_start = missing
let vref_end = missing
let force_before = missing
let force_after = missing
let force_released = missing
let t_trip = missing
let ivdda_low = missing
let ivsw_low = missing
let ivdda_high = missing
let ivsw_high = missing
meas tran vsw_end find v(vsw) at = 84u
meas tran vref_start find v(xstage.xguard.threshold) at = 11u
meas tran vref_end find v(xstage.xguard.threshold) at = 84u
meas tran force_before max v(force) from = 13u to = 21u
meas tran force_after min v(force) from = 73u to = 80u
meas tran force_released find v(force) at = 82u
meas tran ivdda_low avg i(v.xstage.vmeter_vdda) from = 16u to = 19u
meas tran ivsw_low avg i(v.xstage.vmeter_vsw) from = 16u to = 19u
meas tran ivdda_high avg i(v.xstage.vmeter_vdda) from = 75u to = 78u
meas tran ivsw_high avg i(v.xstage.vmeter_vsw) from = 75u to = 78u
if vsw_end = missing or vref_start = missing or vref_end = missing or force_before = missing
  echo "a measure failed"
  quit 1
end
if force_after = missing or force_released = missing
  echo "a measure failed"
  quit 1
end
if ivdda_low = missing or ivsw_low = missing or ivdda_high = missing or ivsw_high = missing
  echo "a measure failed"
  quit 1
end
let half = vsw_end / 2
meas tran t_trip when v(force) = $&half rise = 1 from = 21u
if t_trip = missing
  echo "force never rose in the ramp"
  quit 1
end
let node_at_trip = missing
meas tran node_at_trip find v(node) at = $&t_trip
let low_level = 0.1 * vsw_end
let high_level = 0.9 * vsw_end
let t_rise_start = missing
let t_rise_end = missing
let t_fall_start = missing
let t_fall_end = missing
meas tran t_rise_start when v(force) = $&low_level rise = 1 from = 21u
meas tran t_rise_end when v(force) = $&high_level rise = 1 from = 21u
meas tran t_fall_start when v(force) = $&high_level fall = 1 from = 80u
meas tran t_fall_end when v(force) = $&low_level fall = 1 from = 80u
if node_at_trip = missing or t_rise_start = missing or t_rise_end = missing or t_fall_start = missing or t_fall_end = missing
  echo "a measure failed"
  quit 1
end

* FIGURES
let guard_low_ua = (ivdda_low + ivsw_low) * 1e6
let guard_high_ua = (ivdda_high + ivsw_high) * 1e6
let guard_current_ua = guard_low_ua
if guard_high_ua > guard_low_ua
  let guard_current_ua = guard_high_ua
end
let vdda_low_ua = ivdda_low * 1e6
let vsw_low_ua = ivsw_low * 1e6
let vdda_high_ua = ivdda_high * 1e6
let vsw_high_ua = ivsw_high * 1e6
let trip_v = node_at_trip
let force_rise_ns = (t_rise_end - t_rise_start) * 1e9
let force_fall_ns = (t_fall_end - t_fall_start) * 1e9
let start_error_pct = 100 * (vref_start / vref_end - 1)
let low_before_ramp = 0
if force_before < 0.1 * vsw_end
  let low_before_ramp = 1
end
let held_after_ramp = 0
if force_after > 0.9 * vsw_end
  let held_after_ramp = 1
end
let released = 0
if force_released < 0.1 * vsw_end
  let released = 1
end
echo "trip_v = $&trip_v"
echo "threshold_v = $&vref_end"
echo "start_error_pct = $&start_error_pct"
echo "vdda_low_ua = $&vdda_low_ua"
echo "vsw_low_ua = $&vsw_low_ua"
echo "vdda_high_ua = $&vdda_high_ua"
echo "vsw_high_ua = $&vsw_high_ua"
echo "guard_low_ua = $&guard_low_ua"
echo "guard_high_ua = $&guard_high_ua"
echo "guard_current_ua = $&guard_current_ua"
echo "force_rise_ns = $&force_rise_ns"
echo "force_fall_ns = $&force_fall_ns"
echo "low_before_ramp = $&low_before_ramp"
echo "held_after_ramp = $&held_after_ramp"
echo "released = $&released"
rusage time
.endc

.end
