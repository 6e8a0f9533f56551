* channel

.include channel_bias.sp
.include hold_core.sp
.include driver.sp
.include level_shifter.sp
.include supply_monitor.sp
.include switch_rail.sp
.include overrange_guard.sp
.include cathode_monitor.sp

.subckt channel bias rst track ramp park scan monitor led_k vdda vddd vss

* LOGIC BUFFERS
Xbuffer_rst rst_logic rst vddd vss sg13g2_buf_2
Xbuffer_track track_logic track vddd vss sg13g2_buf_2
Xbuffer_ramp ramp_logic ramp vddd vss sg13g2_buf_2
Xbuffer_park park_logic park vddd vss sg13g2_buf_2
Xbuffer_scan scan_logic scan vddd vss sg13g2_buf_2

* SWITCHING RAIL
Xrail vdda vsw vss switch_rail

* SAFE STATE
Xmonitor vddd vsw vss ok safe supply_monitor

* OVERRANGE GUARD
* A ramp node past the guard's trip forces the safe state until the control's own rst, taken
* before the level shifters, clears the latch.
Xguard node rst_logic safe force vdda vsw vss overrange_guard

* LEVEL SHIFTERS
* The forced state sets rst and park and clears track, ramp and the scan's enable.
Xshift_rst rst_logic rst_high rst_low force vss vddd vsw vss level_shifter
Xshift_track track_logic track_high track_low vss force vddd vsw vss level_shifter
Xshift_ramp ramp_logic ramp_high ramp_low vss force vddd vsw vss level_shifter
Xshift_park park_logic park_high park_low force vss vddd vsw vss level_shifter
Xshift_scan scan_logic scan_high scan_low vss force vddd vsw vss level_shifter

* BIAS
* The channel's 8 uA comes from one output of the distribution.
Xbias bias ramp_ref opamp_ref boost_ref nbias ncas vdda vss channel_bias

* HOLD CORE
Xcore ramp_ref boost_ref ramp_high ramp_low track_high track_low park_high park_low rst_high held sense node vdda vsw vss hold_core

* DRIVER
* The sink gate is held at VSS while rst and park are both high, as the control's reset and the
* safe state set them. With only the safe state, VLED rising after VDDA found the op-amp output
* high and flashed the LED.
Xdriver held sense led_k opamp_ref nbias ncas rst_high park_high safe vdda vsw vss driver

* CATHODE MONITOR
Xcathode led_k scan_high monitor vddd vsw vss cathode_monitor

* WIRE LOADS
Cw_rst rst_logic vss 20f
Cw_track track_logic vss 20f
Cw_ramp ramp_logic vss 20f
Cw_park park_logic vss 20f
Cw_safe safe vss 20f
Cw_force force vss 20f
Cw_scan scan_logic vss 20f
Cw_scan_high scan_high vss 20f
Cw_node node vss 20f
Cw_monitor monitor vss 20f
Cw_ramp_ref ramp_ref vss 20f
Cw_opamp_ref opamp_ref vss 20f
Cw_boost_ref boost_ref vss 20f
Cw_nbias nbias vss 20f
Cw_ncas ncas vss 20f
Cw_held held vss 20f
Cw_sense sense vss 20f
Cw_vsw vsw vss 20f

.ends channel
