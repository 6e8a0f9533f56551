* slow_supply: overrange guard's threshold and quiet state after a slow supply ramp

.include ../circuits/overrange_guard.sp
.include ../circuits/switch_rail.sp
.include ../circuits/supply_monitor.sp
.include ../circuits/level_shifter.sp
.include guard_stage.sp
.param vdd=3.3 vddd=1.2 supply=0

* SUPPLIES
* Two guard stages. The reference stage's VDDA and VDDD rise together in 1 us. The ramped
* stage's rise together over 100 us (supply 0) or 500 us (supply 1), or VDDD rises in 1 us and
* VDDA over 100 us from 2 us (supply 2).
.param ramp_time = {supply == 1 ? 500u : 100u}
.param vdda_delay = {supply == 2 ? 2u : 10n}
.param vddd_ramp = {supply == 2 ? 1u : ramp_time}
.param ramp_end = {vdda_delay + ramp_time}
Vvdda_reference vdda_reference 0 pwl(0 0 1u {vdd})
Vvddd_reference vddd_reference 0 pwl(0 0 1u {vddd})
Vvdda_ramped vdda_ramped 0 pwl(0 0 {vdda_delay} 0 {ramp_end} {vdd})
Vvddd_ramped vddd_ramped 0 pwl(0 0 10n 0 {10n + vddd_ramp} {vddd})

* CONTROL
* The control is in reset until 10 us after the ramp, so its rst follows VDDD, and 10 us later a
* conversion's reset of 8 counts is followed by a gap of one count and a code-255 ramp of the
* node to 1.02 V through 10 kOhm, which is held to the end.
.param release = {ramp_end + 10u}
.param clear = {release + 10u}
.param ramp_start = {clear + 450n}
.param ramp_stop = {ramp_start + 12.75u}
.param run_end = {ramp_stop + 5u}
.csparam run_end = {run_end}
.csparam read_at = {run_end - 50n}
.csparam quiet_from = {clear + 1.4u}
Vrst_gate rst_gate 0 pwl(0 1 {release} 1 {release + 1n} 0 {clear} 0 {clear + 1n} 1 {clear + 400n} 1
+ {clear + 401n} 0)
Brst_reference rst_reference 0 v = v(vddd_reference) * v(rst_gate)
Brst_ramped rst_ramped 0 v = v(vddd_ramped) * v(rst_gate)
Vnode node_source 0 pwl(0 0 {ramp_start} 0 {ramp_stop} 1.02)
Rnode_reference node_source node_reference 10k
Rnode_ramped node_source node_ramped 10k

* GUARDS
Xreference node_reference rst_reference safe_reference force_reference vsw_reference
+ vdda_reference vddd_reference 0 guard_stage
Xramped node_ramped rst_ramped safe_ramped force_ramped vsw_ramped vdda_ramped vddd_ramped 0
+ guard_stage

* MEASUREMENT
* The start error is the ramped stage's threshold at the end against the reference stage's.
* The ramped stage is quiet if its force stays below a tenth of VSW from 1 us after the
* conversion's reset to the end, through the ramp and the hold. A failed measure stops the deck.
* The step limit is 5 ns, since at 20 ns the runs stopped with a time step too small at the
* supply monitor's release and at the end of the node's ramp.
.control
set end_text = "$&run_end"
set read_text = "$&read_at"
set quiet_text = "$&quiet_from"
tran 5n $end_text
let missing = -1e9
let vref_reference = missing
let vref_ramped = missing
let vsw_final = missing
let force_ramped_max = missing
let force_reference_max = missing
let safe_fall = missing
meas tran vref_reference find v(xreference.xguard.threshold) at = $read_text
meas tran vref_ramped find v(xramped.xguard.threshold) at = $read_text
meas tran vsw_final find v(vsw_ramped) at = $read_text
meas tran force_ramped_max max v(force_ramped) from = $quiet_text to = $read_text
meas tran force_reference_max max v(force_reference) from = $quiet_text to = $read_text
meas tran safe_fall when v(safe_ramped) = 0.5 fall = last
if vref_reference = missing or vref_ramped = missing or vsw_final = missing
  echo "a measure failed"
  quit 1
end
if force_ramped_max = missing or force_reference_max = missing or safe_fall = missing
  echo "a measure failed"
  quit 1
end
let vdda_at_safe = missing
let vsw_at_safe = missing
meas tran vdda_at_safe find v(vdda_ramped) at = $&safe_fall
meas tran vsw_at_safe find v(vsw_ramped) at = $&safe_fall
if vdda_at_safe = missing or vsw_at_safe = missing
  echo "a measure failed"
  quit 1
end

* REFERENCE CHECK
* A reference stage whose guard did not start would make any ramped stage look right.
if vref_reference < 1.1 or vref_reference > 1.4
  echo "the reference stage's threshold is off"
  quit 1
end

* FIGURES
let start_error_pct = 100 * (vref_ramped / vref_reference - 1)
let quiet_after_clear = 0
if force_ramped_max < 0.1 * vsw_final
  let quiet_after_clear = 1
end
let reference_quiet = 0
if force_reference_max < 0.1 * vsw_final
  let reference_quiet = 1
end
let safe_fall_us = 1e6 * safe_fall
echo "threshold_reference_v = $&vref_reference"
echo "threshold_ramped_v = $&vref_ramped"
echo "start_error_pct = $&start_error_pct"
echo "quiet_after_clear = $&quiet_after_clear"
echo "reference_quiet = $&reference_quiet"
echo "safe_fall_us = $&safe_fall_us"
echo "vdda_at_safe_v = $&vdda_at_safe"
echo "vsw_at_safe_v = $&vsw_at_safe"
rusage time
.endc

.end
