* rail_loop: switching rail loop phase margin over its load range

.include ../circuits/switch_rail.sp
.param vdd=3.3 iload=0

* SUPPLY
Vvdda vdda 0 {vdd}
Vbench bench 0 {vdd}

* LOOPS
* Two copies of the rail break the loop at the divider tap, whose load is the amplifier's
* input gate: one takes a series voltage injection and the other a shunt current injection,
* and the loop gain follows from both (Middlebrook's double injection). The DC path stays
* closed, so each copy sits at its own operating point.
* Each copy's load is a kit NMOS mirror from a bench reference current.
.subckt broken_rail vdda bench inject_voltage=0 inject_current=0
Xregulator vdda vsw tap_load vss rail_regulator
Xdivider vsw tap_drive vss rail_divider
Vinject tap_load tap_drive dc 0 ac {inject_voltage}
Iinject vss tap_drive dc 0 ac {inject_current}
Ibias bench load_gate {iload + 1p}
XNload_diode load_gate load_gate vss vss sg13_hv_nmos w=4u l=2u ng=1
XNload vsw load_gate vss vss sg13_hv_nmos w=4u l=2u ng=1
Vss vss 0 0
.ends broken_rail

Xvoltage vdda bench broken_rail inject_voltage=1 inject_current=0
Xcurrent vdda bench broken_rail inject_voltage=0 inject_current=1

* MEASUREMENT
* A load point whose loop gain never reaches 0 dB must be in dropout, VSW within 0.1 V of
* VDDA with the pass device fully on; any other point without a crossover stops the deck,
* as does a corner where every point is in dropout, which has no loop to measure.
.control
setplot const
let pm_deg = 360
let points = 0
let dropout_points = 0
foreach load 0 1u 5u 15u 30u 45u 65u
  alterparam iload = $load
  reset
  op
  let drop = v(vdda) - v(xvoltage.vsw)
  set drop_text = "$&drop"
  ac dec 20 100 1g
  let tv = -v(xvoltage.tap_drive) / v(xvoltage.tap_load)
  let ti = (1 + i(v.xcurrent.vinject)) / (-i(v.xcurrent.vinject))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let peak_db = vecmax(loop_db)
  set peak_text = "$&peak_db"
  if peak_db < 0
    if $drop_text < 0.1
      echo "load $load A in dropout: VSW $drop_text V below VDDA, peak loop gain $peak_text dB"
      setplot const
      let dropout_points = dropout_points + 1
    else
      echo "load $load A: no crossover and VSW $drop_text V below VDDA, not in dropout"
      quit 1
    end
  else
    let crossover = -1
    let phase = 1
    meas ac crossover when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = crossover
    if crossover < 0 or phase > 0
      echo "load $load A: a measure failed"
      quit 1
    end
    let margin = 180 + phase
    set margin_text = "$&margin"
    echo "load $load A crossover $&crossover Hz margin $margin_text deg"
    setplot const
    if $margin_text < pm_deg
      let pm_deg = $margin_text
    end
    let points = points + 1
  end
end
setplot const
if points < 1
  echo "every load point in dropout: no loop to measure"
  quit 1
end
print points
print dropout_points
print pm_deg
rusage time
.endc

.end
