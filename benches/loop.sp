* snoramp loop: driver loop phase margin with the normal LED and the pad

.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp
.include ../circuits/driver.sp
.include ../circuits/switch_rail.sp
.include ../tests/cases/led.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0 held=1.02

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvled vled 0 {vled}

* LOOPS
* Two copies of the driver, each with its own reference and LED, break the loop at the
* op-amp output: one takes a series voltage injection and the other a shunt current
* injection, and the loop gain follows from both (Middlebrook's double injection).
* The held node is the loop's input and a capacitor at DC, so a DC source stands in for it.
* Each copy repeats the driver's netlist around the break, with the forced state released.
.subckt broken_driver held led_k vdda vss inject_voltage=0 inject_current=0
Iref vss iref 8u
Rshunt iref vss 1meg
Cpad_iref iref vss 2p
Xrail vdda vsw vss switch_rail
Xreference iref copy vdda vss reference_input
Xdistribution copy bias_in open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11
+ open12 open13 open14 open15 open16 open17 vdda vss distribution
Xbias bias_in vdda bias vdda nbias ncas vdda vss channel_bias
Xamplifier held sense out out bias nbias ncas vsw vss vdda vsw vss opamp
Vinject gate out dc 0 ac {inject_voltage}
Iinject vss out dc 0 ac {inject_current}
Xsink led_k gate sense nbias ncas vss sink
Cw_gate gate vss 5f
.ends broken_driver

Vheld held 0 {held}

Xled_voltage vled led_k_voltage led
Cpad_voltage led_k_voltage 0 2p
Xvoltage held led_k_voltage vdda 0 broken_driver inject_voltage=1 inject_current=0

Xled_current vled led_k_current led
Cpad_current led_k_current 0 2p
Xcurrent held led_k_current vdda 0 broken_driver inject_voltage=0 inject_current=1

* MEASUREMENT
* A failed measure keeps its old value in ngspice, so each result starts out of its range and
* the bench stops if it is still there.
.control
let pm_deg = 360
let points = 0
foreach level 0.004 0.1 0.5 1.02 1.275
  alterparam held = $level
  reset
  ac dec 20 10 1g
  let tv = -v(xvoltage.out) / v(xvoltage.gate)
  let ti = (1 + i(v.xcurrent.vinject)) / (-i(v.xcurrent.vinject))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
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

* GATE MARGIN
* The sink gate's headroom at full scale: the highest output of the op-amp with its input far
* above the sense node, less the gate voltage that the loop sets at 1.275 V on the held node.
* Each operating point has a plot of its own, so the first is kept as text.
alterparam held = 1.275
reset
op
let needed = v(xvoltage.gate)
set gate_needed = "$&needed"
alterparam held = 2
reset
op
let gate_top = v(xvoltage.gate)
let gate_needed = $gate_needed
let gate_margin_v = gate_top - gate_needed
print gate_needed gate_top gate_margin_v
rusage time
.endc

.end
