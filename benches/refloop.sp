* refloop

.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../circuits/channel_bias.sp

* The gate line is the only place where the loop is a single wire, and it sits inside
* the block. We take the loop gain as the product of the closed loop's transfer from
* the pin to the gate line and the pin's response to the gate line with both nodes
* held, T = A * Ypn / Ypp, which is the return ratio of a break at the gate line.

* SUPPLY
Vdda vdda 0 {vdd}

* SOLVER
* With the eighteen channel loads the operating point spent two minutes at slow_cold in
* direct iterations before falling back to gmin stepping, which alone takes a second.
.options noopiter

* CHANNEL LOAD
* A channel's bias with its references loaded as the channel loads them: a cascoded PMOS
* diode at the ramp mirror and plain PMOS diodes at the op-amp and the boost reference.
.subckt channel_load in vdda vss
Xbias in ramp_ref opamp_ref boost_ref nbias ncas vdda vss channel_bias
XPramp_top ramp_mid ramp_mid vdda vdda sg13_hv_pmos w=40u l=2u ng=1
XPramp ramp_ref ramp_ref ramp_mid vdda sg13_hv_pmos w=40u l=2u ng=1
XPopamp opamp_ref opamp_ref vdda vdda sg13_hv_pmos w=10u l=2u ng=1
XPboost boost_ref boost_ref vdda vdda sg13_hv_pmos w=4u l=2u ng=1
.ends channel_load

* CLOSED LOOP
* The reference feeds the distribution, whose eighteen outputs each feed a channel load.
Iref_closed 0 iref_closed dc 8u ac 1
Rshunt_closed iref_closed 0 1meg
Cpad_closed iref_closed 0 2p
Xclosed iref_closed copy_closed vdda 0 reference_input
Xdistribution_closed copy_closed channel0_closed channel1_closed channel2_closed channel3_closed
+ channel4_closed channel5_closed channel6_closed channel7_closed channel8_closed
+ channel9_closed channel10_closed channel11_closed channel12_closed channel13_closed
+ channel14_closed channel15_closed channel16_closed channel17_closed vdda 0 distribution
Xchannel0_closed channel0_closed vdda 0 channel_load
Xchannel1_closed channel1_closed vdda 0 channel_load
Xchannel2_closed channel2_closed vdda 0 channel_load
Xchannel3_closed channel3_closed vdda 0 channel_load
Xchannel4_closed channel4_closed vdda 0 channel_load
Xchannel5_closed channel5_closed vdda 0 channel_load
Xchannel6_closed channel6_closed vdda 0 channel_load
Xchannel7_closed channel7_closed vdda 0 channel_load
Xchannel8_closed channel8_closed vdda 0 channel_load
Xchannel9_closed channel9_closed vdda 0 channel_load
Xchannel10_closed channel10_closed vdda 0 channel_load
Xchannel11_closed channel11_closed vdda 0 channel_load
Xchannel12_closed channel12_closed vdda 0 channel_load
Xchannel13_closed channel13_closed vdda 0 channel_load
Xchannel14_closed channel14_closed vdda 0 channel_load
Xchannel15_closed channel15_closed vdda 0 channel_load
Xchannel16_closed channel16_closed vdda 0 channel_load
Xchannel17_closed channel17_closed vdda 0 channel_load
.nodeset v(iref_closed)=0.13 v(xclosed.nbias)=0.5 v(xclosed.ncas)=0.8

* HELD COPY
* Pin and gate line are held at the closed loop's operating point. The gate line is inside
* the block, and ngspice names it xheld.nbias once the instance is flattened, so the source
* reaches it by that name.
Iref_held 0 iref_held dc 8u
Rshunt_held iref_held 0 1meg
Cpad_held iref_held 0 2p
Vpin iref_held 0 dc 0.14 ac 1
Vgate xheld.nbias 0 dc 0.52 ac 0
Xheld iref_held copy_held vdda 0 reference_input
Xdistribution_held copy_held channel0_held channel1_held channel2_held channel3_held
+ channel4_held channel5_held channel6_held channel7_held channel8_held channel9_held
+ channel10_held channel11_held channel12_held channel13_held channel14_held channel15_held
+ channel16_held channel17_held vdda 0 distribution
Xchannel0_held channel0_held vdda 0 channel_load
Xchannel1_held channel1_held vdda 0 channel_load
Xchannel2_held channel2_held vdda 0 channel_load
Xchannel3_held channel3_held vdda 0 channel_load
Xchannel4_held channel4_held vdda 0 channel_load
Xchannel5_held channel5_held vdda 0 channel_load
Xchannel6_held channel6_held vdda 0 channel_load
Xchannel7_held channel7_held vdda 0 channel_load
Xchannel8_held channel8_held vdda 0 channel_load
Xchannel9_held channel9_held vdda 0 channel_load
Xchannel10_held channel10_held vdda 0 channel_load
Xchannel11_held channel11_held vdda 0 channel_load
Xchannel12_held channel12_held vdda 0 channel_load
Xchannel13_held channel13_held vdda 0 channel_load
Xchannel14_held channel14_held vdda 0 channel_load
Xchannel15_held channel15_held vdda 0 channel_load
Xchannel16_held channel16_held vdda 0 channel_load
Xchannel17_held channel17_held vdda 0 channel_load

.control
op
let pin0 = v(iref_closed)
let gate0 = v(xclosed.nbias)
set pin_text = $&pin0
alter vpin dc = $&pin0
alter vgate dc = $&gate0

* PIN DRIVEN
ac dec 40 10 1g
let gain = v(xclosed.nbias) / v(iref_closed)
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
