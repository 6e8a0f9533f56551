* GUARD STAGE
* The switching rail, the supply monitor and the overrange guard, wired as the channel wires
* them, with the guard's clear taken through the kit buffer from the control's rst and the
* four level shifters' force inputs as its load. The meters give the guard's own VDDA and VSW
* currents.
.subckt guard_stage node rst safe force vsw vdda vddd vss
Xrail vdda vsw vss switch_rail
Xmonitor vddd vsw vss ok safe supply_monitor
Xbuffer_rst clear rst vddd vss sg13g2_buf_2
Vmeter_vdda vdda guard_vdda 0
Vmeter_vsw vsw guard_vsw 0
Xguard node clear safe force guard_vdda guard_vsw vss overrange_guard

* FORCE LOAD
* Two setting and two clearing.
Xshift_rst vss rst_high rst_low force vss vddd vsw vss level_shifter
Xshift_track vss track_high track_low vss force vddd vsw vss level_shifter
Xshift_ramp vss ramp_high ramp_low vss force vddd vsw vss level_shifter
Xshift_park vss park_high park_low force vss vddd vsw vss level_shifter
Cw_force force vss 20f
.ends guard_stage
