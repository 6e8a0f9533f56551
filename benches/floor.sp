* snoramp floor: phase margin of the op-amp's output floor at code 0 with the normal LED and the pad

.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp
.include ../circuits/driver.sp
.include ../circuits/switch_rail.sp
.include ../tests/cases/led.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0 held=0

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvled vled 0 {vled}

* LOOPS
* At code 0 the sink is off and the floor pair closes a loop from the op-amp output through the
* first stage's diode side. Two copies of the driver, each with its own reference and LED,
* break it at the floor pair's gate: one takes a series voltage injection and the other a shunt
* current injection, and the loop gain follows from both (Middlebrook's double injection). The
* sink stays on the output side, so the driver loop stays closed around the break. The held node
* is a capacitor at DC, so a DC source stands in for it. Each copy repeats the driver's netlist
* around the break, with the forced state released.
.subckt broken_floor held led_k vdda vss inject_voltage=0 inject_current=0
Iref vss iref 8u
Rshunt iref vss 1meg
Cpad_iref iref vss 2p
Xrail vdda vsw vss switch_rail
Xreference iref copy vdda vss reference_input
Xdistribution copy bias_in open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11
+ open12 open13 open14 open15 open16 open17 vdda vss distribution
Xbias bias_in vdda bias vdda nbias ncas vdda vss channel_bias
Xamplifier held sense out floor bias nbias ncas vsw vss vdda vsw vss opamp
Vinject floor out dc 0 ac {inject_voltage}
Iinject vss out dc 0 ac {inject_current}
Xsink led_k out sense nbias ncas vss sink
Cw_out out vss 5f
.ends broken_floor

Vheld held 0 {held}

Xled_voltage vled led_k_voltage led
Cpad_voltage led_k_voltage 0 2p
Xvoltage held led_k_voltage vdda 0 broken_floor inject_voltage=1 inject_current=0

Xled_current vled led_k_current led
Cpad_current led_k_current 0 2p
Xcurrent held led_k_current vdda 0 broken_floor inject_voltage=0 inject_current=1

* MEASUREMENT
* The held node at VSS and at the few mV below it where the reset and the hold switch leave
* code 0. Near VSS the driver loop still holds the output and the floor's loop gain can stay
* under unity, where it has no crossover and sets no margin. A failed measure keeps its old
* value in ngspice, so each result starts out of its range and the bench stops if it is still
* there.
.control
let pm_deg = 360
let points = 0
foreach level 0 -0.0004 -0.002
  alterparam held = $level
  reset
  ac dec 20 10 1g
  let tv = -v(xvoltage.out) / v(xvoltage.floor)
  let ti = (1 + i(v.xcurrent.vinject)) / (-i(v.xcurrent.vinject))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let peak_db = -1000
  meas ac peak_db max loop_db
  if peak_db < -999
    echo "ERROR: no loop gain at held $level V"
    quit 1
  end
  if peak_db < 0
    echo "held $level V loop gain at most $&peak_db dB, no crossover, margin 180 deg"
    if 180 < pm_deg
      let pm_deg = 180
    end
    let points = points + 1
    continue
  end
  let crossover = -1
  let phase = 1000
  meas ac crossover when loop_db = 0
  meas ac phase find loop_phase when loop_db = 0
  if crossover < 0
    echo "ERROR: no crossover at held $level V"
    quit 1
  end
  if phase > 999
    echo "ERROR: no phase at crossover at held $level V"
    quit 1
  end
  let margin = 180 + phase
  echo "held $level V crossover $&crossover Hz margin $&margin deg"
  if margin < pm_deg
    let pm_deg = margin
  end
  let points = points + 1
end
print points
print pm_deg
rusage time
.endc

.end
