* switch_rail

.subckt rail_regulator vdda vsw feedback vss

* BANDGAP CORE
* The two NMOS take equal currents at equal gate-source voltages, so the difference of the
* emitter voltages, kT/q ln 8, lies across Rptat and sets the core current.
XPcore_a core_a core_pgate vdda vdda sg13_hv_pmos w=2u l=8u ng=1 ; 0.19 uA, large for matching
XPcore_b core_pgate core_pgate vdda vdda sg13_hv_pmos w=2u l=8u ng=1
XNcore_a core_a core_a emitter_a vss sg13_hv_nmos w=8u l=8u ng=1 ; weak inversion, large for offset, long against DIBL
XNcore_b core_pgate core_a ptat_top vss sg13_hv_nmos w=8u l=8u ng=1
XRptat ptat_top emitter_b vss rhigh w=0.5u l=95u b=0 ; about 280 kOhm, 54 mV at 0.19 uA
XQa vss vss emitter_a pnpMPA ; kit substrate PNP, base and collector on VSS
XQb1 vss vss emitter_b pnpMPA ; eight units against one
XQb2 vss vss emitter_b pnpMPA
XQb3 vss vss emitter_b pnpMPA
XQb4 vss vss emitter_b pnpMPA
XQb5 vss vss emitter_b pnpMPA
XQb6 vss vss emitter_b pnpMPA
XQb7 vss vss emitter_b pnpMPA
XQb8 vss vss emitter_b pnpMPA

* REFERENCE OUTPUT
* The supply ramp drives the PMOS gate line, so the copies run high while VDDA rises and the
* reference overshot by 70 mV, which VSW followed to 3.45 V with no load. The capacitor slows
* the reference enough to ride that out and still settles it within 2 us at slow and cold.
XPreference reference core_pgate vdda vdda sg13_hv_pmos w=2u l=8u ng=1
XRreference reference emitter_c vss rhigh w=0.5u l=884u b=0 ; about 2.6 MOhm
XCreference reference vss cap_cmim w=6u l=6u ; 55 fF, see below
XQc vss vss emitter_c pnpMPA

* START-UP
* The core has a second, nearly stable state with the emitters near 0.5 V and only nA of
* current. While VSW lags VDDA the leaker lifts start, and the kick device pulls the PMOS gate
* line into the NMOS diode until the core current, copied by the sense device, takes start
* down. The sense compares currents, since the diode voltage of the stuck state is close to
* the running one. With VSW up the first leaker is off. A stuck core with VSW near VDDA needs
* the pass gate low, which the second leaker sees, so no stuck state is left. In dropout the
* second leaker draws a few 0.1 uA against the sense. The diode holds start a little above
* VSS, since a VSW edge kicked it below VSS through the leakers' gates, and their wells are on VDDA.
XPleak_rail start vsw vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 ; about 0.5 uA with VSW at VSS
XPleak_gate start gate vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ; on only with the pass gate a threshold below VDDA
XNsense start_low nbias vss vss sg13_hv_nmos w=8u l=4u ng=1 ; eight units of the core current
XNstart_diode start start start_low vss sg13_hv_nmos w=0.5u l=1u ng=1 ; keeps start about 0.1 V off VSS
XNkick core_pgate start core_a vss sg13_hv_nmos w=1u l=1u ng=1

* BIAS
XPbias nbias core_pgate vdda vdda sg13_hv_pmos w=1u l=4u ng=1 ; one copy of the core current, the unit of the bias
XNbias nbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1
XNtail1 tail nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 ; two units
XNtail2 tail nbias vss vss sg13_hv_nmos w=1u l=4u ng=1

* ERROR AMPLIFIER
XNfeedback mirror feedback tail vss sg13_hv_nmos w=8u l=2u ng=1
XNreference amplifier reference tail vss sg13_hv_nmos w=8u l=2u ng=1
XPmirror mirror mirror vdda vdda sg13_hv_pmos w=1u l=1u ng=1
XPload amplifier mirror vdda vdda sg13_hv_pmos w=1u l=1u ng=1
XRgain amplifier replica vss rhigh w=0.5u l=250u b=0 ; about 0.75 MOhm, gain near 6

* REPLICA
* The gain resistor returns the amplifier output to the voltage that the follower and the
* pass device need at 5 uA, so the amplifier is balanced near mid load at every corner and
* supply, and its low gain keeps its output pole above the loop's crossover.
XPreplica_pass replica_mid replica_mid vdda vdda sg13_hv_pmos w=1.2u l=0.45u ng=1 ; pass density at 5 uA
XPreplica_follower replica replica replica_mid replica_mid sg13_hv_pmos w=1u l=1u ng=1 ; follower density
XNreplica replica nbias vss vss sg13_hv_nmos w=1u l=4u ng=1

* FOLLOWER
* The boost copies the feedback side of the amplifier, so the pull-up doubles as VSW passes
* its level. A fixed source alone slewed the pass gate too slowly to stop VSW during the
* supply ramp.
XPfollower_source gate core_pgate vdda vdda sg13_hv_pmos w=1u l=4u ng=1 ; one copy
XPfollower_boost gate mirror vdda vdda sg13_hv_pmos w=2u l=1u ng=1 ; twice the feedback side
XPfollower follower_floor amplifier gate gate sg13_hv_pmos w=2u l=1u ng=1 ; well on its source, so it has no body effect
* The pass gate rides up with VDDA at power-up and passed it by 0.4 mV where the supply ramp
* stops. The diode keeps the follower's drain off VSS, so no pair of the follower reaches VDDA.
XNfollower_floor follower_floor follower_floor vss vss sg13_hv_nmos w=2u l=1u ng=1

* PASS DEVICE
XPpass vsw gate vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4 ; under 60 mV of dropout at 30 uA, slow and cold

* START-UP BYPASS
* Before the reference and the amplifier run, the pass gate rides up with VDDA through its own
* capacitance and the pass device stays off, so VSW lagged VDDA by 2.3 V during a 1 us supply
* ramp and left the safe state's logic unpowered while the op-amp's first stage ran. The
* diode holds VSW within about one body-biased threshold of VDDA from the start. In operation
* it sees at most 0.5 V of gate drive against that threshold and is off.
XNbypass vdda vdda vsw vss sg13_hv_nmos w=10u l=0.45u ng=2 ; 0.2 mA to charge the decoupling on a 1 us ramp

* OVERSHOOT DUMP
* With no load only the divider discharges VSW, and the overshoot of a supply ramp stayed for
* tens of us. The dump turns on once the feedback side carries three quarters of the tail,
* about 0.1 V above the level, and is off in regulation, so it plays no part in the loop.
* The copy's gate swings with the mirror and kicked a dump gate held at VSS below VSS, with
* the copy's source on VDDA. The floor diode holds the gate about 0.5 V up, and the source
* diode keeps the dump off there.
XPdump_copy dump_gate mirror vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ; copy of the feedback side
XNdump_floor dump_gate dump_gate dump_floor vss sg13_hv_nmos w=1u l=1u ng=1
XNdump_threshold dump_floor nbias vss vss sg13_hv_nmos w=1.5u l=4u ng=1 ; three quarters of the tail
XNdump vsw dump_gate dump_source vss sg13_hv_nmos w=1u l=1u ng=1 ; about 0.1 mA fully on
XNdump_source dump_source dump_source vss vss sg13_hv_nmos w=4u l=1u ng=1

* DECOUPLING
XCdecouple1 vsw vss cap_cmim w=90u l=90u ; 12.5 pF, four hold a 2 pC edge to about 40 mV
XCdecouple2 vsw vss cap_cmim w=90u l=90u
XCdecouple3 vsw vss cap_cmim w=90u l=90u
XCdecouple4 vsw vss cap_cmim w=90u l=90u

* WIRE LOADS
Cw_vsw vsw vss 20f
Cw_core_a core_a vss 5f
Cw_core_pgate core_pgate vss 5f
Cw_reference reference vss 5f
Cw_nbias nbias vss 5f
Cw_start start vss 5f
Cw_start_low start_low vss 5f
Cw_tail tail vss 5f
Cw_mirror mirror vss 5f
Cw_amplifier amplifier vss 5f
Cw_replica replica vss 5f
Cw_gate gate vss 5f
Cw_follower_floor follower_floor vss 5f
Cw_dump_gate dump_gate vss 5f
Cw_dump_floor dump_floor vss 5f
Cw_dump_source dump_source vss 5f

.ends rail_regulator

.subckt rail_divider vsw feedback vss

* DIVIDER
XRtop vsw feedback vss rhigh w=0.5u l=2080u b=0 ; about 6.2 MOhm, eight lengths of 260 um
XRbottom feedback vss vss rhigh w=0.5u l=1300u b=0 ; five lengths, so the tap is 5/13 of VSW
* The capacitors keep the divider's ratio up to high frequency against the input gate.
XCtop vsw feedback cap_cmim w=15.5u l=15.5u ; 0.36 pF
XCbottom feedback vss cap_cmim w=16u l=16u ; 0.4 pF, with the input gate the ratio of the resistors

* WIRE LOADS
Cw_feedback feedback vss 5f

.ends rail_divider

.subckt switch_rail vdda vsw vss

* The divider is a subcircuit of its own so that the loop bench can break the loop at its tap.
Xregulator vdda vsw feedback vss rail_regulator
Xdivider vsw feedback vss rail_divider

.ends switch_rail
