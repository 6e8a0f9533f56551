* monitor: cathode monitor thresholds, currents and output levels

.include ../circuits/switch_rail.sp
.include ../circuits/supply_monitor.sp
.include ../circuits/level_shifter.sp
.include ../circuits/cathode_monitor.sp
.param vdd=3.3 vddd=1.2
.param dark=3.3

* SUPPLIES
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvddd vddd 0 pwl(0 0 1u {vddd})

* SWITCHING RAIL AND SAFE STATE
Xrail vdda vsw 0 switch_rail
Xsupply vddd vsw 0 ok safe supply_monitor

* SCAN ENABLE
* On from 10 us to 102 us, through a fifth level shifter that the safe state clears.
Vscan scan_drive 0 pwl(0 0 10u 0 10.001u {vddd} 102u {vddd} 102.001u 0)
Rscan scan_drive scan 50
Xshift_enable scan enable enable_low 0 safe vddd vsw 0 level_shifter

* CATHODE
* The dark cathode at the keeper's clamp, swept down to VSS over 40 us and back.
Vcathode cathode_drive 0 pwl(0 0 1u {dark} 14u {dark} 54u 0 58u 0 98u {dark})
Rcathode cathode_drive led_k 100k
Cpad_led led_k 0 2p

* MONITOR
Vmonitor_meter vsw vsw_monitor 0
Xmonitor led_k enable out vddd vsw_monitor 0 cathode_monitor

* LOGIC LOAD
Xbuffer_out out_logic out vddd 0 sg13g2_buf_2
Cw_out_logic out_logic 0 5f

* MEASUREMENT
* Each threshold is the cathode voltage where the output crosses half of VDDD. The enabled
* current is the larger of the two states of the output, the disabled one the larger of the
* windows before and after the scan. A failed measure stops the deck.
* scripts/terminal_stress.tcl reads stress.raw for the largest pair of any device.
.control
save nointernals
tran 5n 110u
let missing = -1e9
let half = missing
let t_enable = missing
let t_settled = missing
let t_fall = missing
let t_rise = missing
let i_idle_before = missing
let i_idle_after = missing
let i_high = missing
let i_low = missing
let high_enabled = missing
let low_enabled = missing
let low_before = missing
let low_after = missing
meas tran half find v(vddd) at = 9u
let half = half / 2
meas tran t_enable when v(enable) = $&half rise = 1 td = 9u
meas tran t_settled when v(out) = $&half rise = 1 td = 9u
meas tran t_fall when v(out) = $&half fall = 1 td = 14u
meas tran t_rise when v(out) = $&half rise = 1 td = 56u
meas tran i_idle_before avg i(vmonitor_meter) from = 8u to = 10u
meas tran i_idle_after avg i(vmonitor_meter) from = 106u to = 110u
meas tran i_high avg i(vmonitor_meter) from = 12u to = 14u
meas tran i_low avg i(vmonitor_meter) from = 55u to = 58u
meas tran high_enabled min v(out) from = 12u to = 14u
meas tran low_enabled max v(out) from = 55u to = 58u
meas tran low_before max v(out) from = 8u to = 10u
meas tran low_after max v(out) from = 106u to = 110u
if half = missing or t_enable = missing or t_settled = missing or t_fall = missing or t_rise = missing
  echo "a crossing was not found"
  quit 1
end
if i_idle_before = missing or i_idle_after = missing or i_high = missing or i_low = missing
  echo "a current measure failed"
  quit 1
end
if high_enabled = missing or low_enabled = missing or low_before = missing or low_after = missing
  echo "a level measure failed"
  quit 1
end
let threshold_falling_v = missing
let threshold_rising_v = missing
meas tran threshold_falling_v find v(led_k) at = $&t_fall
meas tran threshold_rising_v find v(led_k) at = $&t_rise
if threshold_falling_v = missing or threshold_rising_v = missing
  echo "a threshold measure failed"
  quit 1
end
let settle_us = (t_settled - t_enable) * 1e6
let enabled_ua = i_high * 1e6
if i_low > i_high
  let enabled_ua = i_low * 1e6
end
let idle_ua = i_idle_before * 1e6
if i_idle_after > i_idle_before
  let idle_ua = i_idle_after * 1e6
end
let out_high_v = high_enabled
let out_low_v = low_enabled
if low_before > out_low_v
  let out_low_v = low_before
end
if low_after > out_low_v
  let out_low_v = low_after
end
echo "threshold_falling_v = $&threshold_falling_v"
echo "threshold_rising_v = $&threshold_rising_v"
* The threshold row judges both crossings.
echo "threshold_v = $&threshold_falling_v"
echo "threshold_v = $&threshold_rising_v"
echo "settle_us = $&settle_us"
echo "enabled_ua = $&enabled_ua"
echo "idle_ua = $&idle_ua"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
set filetype=binary
write stress.raw
rusage time
.endc

.end
