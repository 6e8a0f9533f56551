* rail_start: switching rail start-up, clamp, switching ripple and quiescent current

.include ../circuits/switch_rail.sp
.param vdd=3.3

* SUPPLY
* VDDA rises in 1 us from 1 us. The load's bias rail is the bench's own, on from the start.
Vvdda vdda 0 pwl(0 0 1u 0 2u {vdd})
Vbench bench 0 {vdd}

* RAIL
Xrail vdda vsw 0 switch_rail

* DC LOAD
* 25 uA from a bench reference through a kit NMOS mirror, as the op-amp's second stage
* and the supply monitor draw. It stops at 17 us, so the quiescent current is read with no load.
Ibias bench load_gate pwl(0 25u 17u 25u 17.1u 0)
XNload_diode load_gate load_gate 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vload_meter vsw load_top 0
XNload load_top load_gate 0 0 sg13_hv_nmos w=4u l=2u ng=1

* SWITCHING LOAD
* Four output inverters of the level shifters switch at once, each into 100 fF and its wire,
* about 1.8 pC from VSW at each rising output edge. The edges come from a bench pulse through
* 1 kOhm and a small inverter on VSW. The pulse stays near VSW, as a level shifter's latch
* does, so the bench's own inverter is not stressed past VDDA.
.param edge_high = {0.9 * vdd}
Vedge edge_source 0 pwl(0 0 8u 0 8.0005u {edge_high} 10u {edge_high} 10.0005u 0 12u 0
+ 12.0005u {edge_high} 14u {edge_high} 14.0005u 0)
Redge edge_source edge 1k
Cw_edge edge 0 20f
XPdrive drive edge vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XNdrive drive edge 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
Cw_drive drive 0 20f
XPout1 out1 drive vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XNout1 out1 drive 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCout1 out1 0 cap_cmim w=8.2u l=8.2u
Cw_out1 out1 0 20f
XPout2 out2 drive vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XNout2 out2 drive 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCout2 out2 0 cap_cmim w=8.2u l=8.2u
Cw_out2 out2 0 20f
XPout3 out3 drive vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XNout3 out3 drive 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCout3 out3 0 cap_cmim w=8.2u l=8.2u
Cw_out3 out3 0 20f
XPout4 out4 drive vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XNout4 out4 drive 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCout4 out4 0 cap_cmim w=8.2u l=8.2u
Cw_out4 out4 0 20f

* MEASUREMENT
* The start error is read 2 us after VDDA passes 3.0 V (or 1 mV below its corner value, if
* that is lower) against VSW at the end of the run. Each edge's excursion is read against VSW
* just before it. The quiescent current is the VDDA current less the DC load's, with the
* load off. A failed measure stops the deck.
* scripts/terminal_stress.tcl reads stress.raw for the largest pair of any device.
.control
save nointernals
tran 1n 26u
* A failed measure keeps the value that it had, so each starts from a mark that is checked.
let missing = -1e9
let vdda_final = missing
let t_start = missing
let level_v = missing
let overshoot_v = missing
let i_supply = missing
let i_load = missing
meas tran vdda_final find v(vdda) at = 26u
let vstart = 3.0
if vdda_final < 3.001
  let vstart = vdda_final - 0.001
end
meas tran t_start when v(vdda) = $&vstart rise = 1
meas tran level_v find v(vsw) at = 17u
meas tran overshoot_v max v(vsw)
meas tran i_supply avg i(vvdda) from = 24u to = 26u
meas tran i_load avg i(vload_meter) from = 24u to = 26u
if vdda_final = missing or t_start = missing or level_v = missing or overshoot_v = missing or i_supply = missing or i_load = missing
  echo "a measure failed"
  quit 1
end
let t_check = t_start + 2u
let v_check = missing
meas tran v_check find v(vsw) at = $&t_check
if v_check = missing
  echo "start check failed"
  quit 1
end
let iq_ua = (-i_supply - i_load) * 1e6
let start_error_pct = 100 * (v_check / level_v - 1)
let ripple_mv = 0
let edges = 0
foreach edge 8u 10u 12u 14u
  let t_before = $edge - 10n
  let t_after = $edge + 1.9u
  let v_before = missing
  let v_low = missing
  let v_high = missing
  meas tran v_before find v(vsw) at = $&t_before
  meas tran v_low min v(vsw) from = $edge to = $&t_after
  meas tran v_high max v(vsw) from = $edge to = $&t_after
  if v_before = missing or v_low = missing or v_high = missing
    echo "edge $edge: a measure failed"
    quit 1
  end
  let excursion = 1000 * (v_before - v_low)
  if v_high - v_before > v_before - v_low
    let excursion = 1000 * (v_high - v_before)
  end
  echo "edge $edge excursion $&excursion mV"
  if excursion > ripple_mv
    let ripple_mv = excursion
  end
  let edges = edges + 1
end
echo "level_v = $&level_v"
echo "start_error_pct = $&start_error_pct"
echo "overshoot_v = $&overshoot_v"
echo "ripple_mv = $&ripple_mv"
echo "iq_ua = $&iq_ua"
print edges
set filetype=binary
write stress.raw
rusage time
.endc

.end
