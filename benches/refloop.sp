* refloop

* The gate line is the only place where the loop is a single wire, and it sits inside
* the block. We take the loop gain as the product of the closed loop's transfer from
* the pin to the gate line and the pin's response to the gate line with both nodes
* held, T = A * Ypn / Ypp, which is the return ratio of a break at the gate line.

* SUPPLY
Vdda vdda 0 {vdd}

* CLOSED LOOP
* The loads stand for the consumers' inputs: a cascoded PMOS diode at the ramp mirror
* and plain PMOS diodes at the op-amp and the boost reference.
Iref_closed 0 iref_closed dc 8u ac 1
Rshunt_closed iref_closed 0 1meg
Cpad_closed iref_closed 0 2p
Xclosed iref_closed ramp_closed opamp_closed boost_closed nbias_closed ncas_closed vdda 0 reference_input
XPramp_top_closed ramp_mid_closed ramp_mid_closed vdda vdda sg13_hv_pmos w=40u l=2u ng=1
XPramp_closed ramp_closed ramp_closed ramp_mid_closed vdda sg13_hv_pmos w=40u l=2u ng=1
XPopamp_closed opamp_closed opamp_closed vdda vdda sg13_hv_pmos w=10u l=2u ng=1
XPboost_closed boost_closed boost_closed vdda vdda sg13_hv_pmos w=4u l=2u ng=1
.nodeset v(iref_closed)=0.13 v(nbias_closed)=0.5 v(ncas_closed)=0.8

* HELD COPY
* Pin and gate line are held at the closed loop's operating point.
Iref_held 0 iref_held dc 8u
Rshunt_held iref_held 0 1meg
Cpad_held iref_held 0 2p
Vpin iref_held 0 dc 0.14 ac 1
Vgate nbias_held 0 dc 0.52 ac 0
Xheld iref_held ramp_held opamp_held boost_held nbias_held ncas_held vdda 0 reference_input
XPramp_top_held ramp_mid_held ramp_mid_held vdda vdda sg13_hv_pmos w=40u l=2u ng=1
XPramp_held ramp_held ramp_held ramp_mid_held vdda sg13_hv_pmos w=40u l=2u ng=1
XPopamp_held opamp_held opamp_held vdda vdda sg13_hv_pmos w=10u l=2u ng=1
XPboost_held boost_held boost_held vdda vdda sg13_hv_pmos w=4u l=2u ng=1

.control
op
let pin0 = v(iref_closed)
let gate0 = v(nbias_closed)
set pin_text = $&pin0
alter vpin dc = $&pin0
alter vgate dc = $&gate0

* PIN DRIVEN
ac dec 40 10 1g
let gain = v(nbias_closed) / v(iref_closed)
let ypp = -i(vpin)

* GATE LINE DRIVEN
alter vpin ac = 0
alter vgate ac = 1
ac dec 40 10 1g
let ypn = -i(vpin)
let loop = ac1.gain * ypn / ac1.ypp
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac phase_deg find loop_phase at = crossover_hz
meas ac dc_gain_db find loop_db at = 10
let pm = 180 + phase_deg
echo "pin_v = $pin_text"
echo "pm_deg = $&pm"
rusage time
.endc

.end
