* overrange_guard

.subckt overrange_guard node clear safe force vdda vsw vss

* BANDGAP CORE
* The two NMOS take equal currents at equal gate-source voltages, so kT/q ln 24 lies across
* Rptat and sets a PTAT core current. Their offset reaches the threshold about seven times.
XPcore_a core_a core_pgate vdda vdda sg13_hv_pmos w=1.5u l=24u ng=1 ; 0.1 uA at typ, strong inversion and large, 0.5 % current mismatch
XPcore_b core_pgate core_pgate vdda vdda sg13_hv_pmos w=1.5u l=24u ng=1
XNcore_a core_a core_a emitter_a vss sg13_hv_nmos w=12u l=12u ng=1 ; weak inversion, 0.6 mV offset
XNcore_b core_pgate core_a ptat_top vss sg13_hv_nmos w=12u l=12u ng=1
XRptat ptat_top emitter_b vss rhigh w=0.5u l=253u b=0 ; about 820 kOhm, 82 mV at 0.1 uA
XQa vss vss emitter_a pnpMPA
XQb1 vss vss emitter_b pnpMPA ; 24 units against one, a 5 by 5 array with Qa in the middle
XQb2 vss vss emitter_b pnpMPA
XQb3 vss vss emitter_b pnpMPA
XQb4 vss vss emitter_b pnpMPA
XQb5 vss vss emitter_b pnpMPA
XQb6 vss vss emitter_b pnpMPA
XQb7 vss vss emitter_b pnpMPA
XQb8 vss vss emitter_b pnpMPA
XQb9 vss vss emitter_b pnpMPA
XQb10 vss vss emitter_b pnpMPA
XQb11 vss vss emitter_b pnpMPA
XQb12 vss vss emitter_b pnpMPA
XQb13 vss vss emitter_b pnpMPA
XQb14 vss vss emitter_b pnpMPA
XQb15 vss vss emitter_b pnpMPA
XQb16 vss vss emitter_b pnpMPA
XQb17 vss vss emitter_b pnpMPA
XQb18 vss vss emitter_b pnpMPA
XQb19 vss vss emitter_b pnpMPA
XQb20 vss vss emitter_b pnpMPA
XQb21 vss vss emitter_b pnpMPA
XQb22 vss vss emitter_b pnpMPA
XQb23 vss vss emitter_b pnpMPA
XQb24 vss vss emitter_b pnpMPA

* THRESHOLD
* A copy of the core current through Rthreshold on a Vbe, so the threshold is a bandgap
* voltage near 1.25 V and holds its ratio of resistors across the passive corners.
XPthreshold threshold core_pgate vdda vdda sg13_hv_pmos w=1.5u l=24u ng=1 ; its current mismatch moves the threshold by 0.57 V times it
XRthreshold threshold emitter_c vss rhigh w=0.5u l=1715u b=0 ; about 5.7 MOhm, 0.57 V at 0.1 uA
XQc vss vss emitter_c pnpMPA
XCthreshold threshold vss cap_cmim w=6u l=6u ; 55 fF against the comparator's kick

* BIAS
XPbias nbias core_pgate vdda vdda sg13_hv_pmos w=0.75u l=24u ng=1 ; half the core current
XNbias nbias nbias vss vss sg13_hv_nmos w=1u l=8u ng=1

* START-UP
* The core has a nearly stable state at a few nA. The leaker lifts start unless the sense
* device's copy of the core current holds it down, and the kick device then pulls the PMOS gate
* line into the NMOS diode. It acts whenever the core current is missing, whatever the supply
* ramp and order, and is never switched, so nothing kicks start.
XPleak start vss vsw vsw sg13_hv_pmos w=0.5u l=100u ng=1 ; about 0.45 uA into the sense device once the core runs
XNsense start nbias vss vss sg13_hv_nmos w=8u l=2u ng=1 ; 32 bias units, 1 uA at slow_cold against the leaker's 0.5 uA
* The leaker's channel forms as VSW rises and draws part of its charge from start, which
* goes 0.3 V below VSS while the gate line rides up with VDDA. The cascode on VSW keeps the
* gate line off the kick device, which saw 3.61 V at fast_hot.
XNkick_cascode core_pgate vsw kick_top vss sg13_hv_nmos w=0.5u l=1u ng=1
XNkick kick_top start core_a vss sg13_hv_nmos w=0.5u l=4u ng=1
* As the gate line falls, the threshold copy's channel forms and draws charge from the
* threshold node, which dipped 18 mV below VSS with its source at 3.6 V. The floor lifts the
* threshold while start is high, and is off once start falls.
XNfloor vsw start threshold vss sg13_hv_nmos w=0.5u l=1u ng=1

* COMPARATOR
* The ramp node sees only the gate of its input device, which is off below the threshold.
XNtail1 tail nbias vss vss sg13_hv_nmos w=1u l=8u ng=1 ; two bias units, the core current
XNtail2 tail nbias vss vss sg13_hv_nmos w=1u l=8u ng=1
XNinput_node first node tail vss sg13_hv_nmos w=4u l=2u ng=1
XNinput_threshold mirror threshold tail vss sg13_hv_nmos w=4u l=2u ng=1
XPmirror mirror mirror vsw vsw sg13_hv_pmos w=1u l=2u ng=1
XPload first mirror vsw vsw sg13_hv_pmos w=1u l=2u ng=1
XPgain trip first vsw vsw sg13_hv_pmos w=1u l=1u ng=1 ; small gate, so first swings fast; twice the mirror's density
XNgain_load trip nbias vss vss sg13_hv_nmos w=1u l=8u ng=1 ; one bias unit

* LATCH
* Clear and set pull down opposite sides of a weak latch. With both on, clear holds tripped low.
XPtripped tripped tripped_bar vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1 ; weak, so either pull-down wins
XNtripped tripped tripped_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPtripped_bar tripped_bar tripped vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1
XNtripped_bar tripped_bar tripped vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XNset tripped_bar trip vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XNclear tripped clear vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; thick oxide, strong enough at VDDD 1.08 V
* The latch wakes in either state, and one that woke tripped kept a channel driven from PWL
* sources forced after power-up until its first reset. The supply monitor's safe state, which
* every power-up passes through, clears it too. The forcing that a trip sets never reaches it.
XNclear_safe tripped safe vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* FORCE IS SAFE OR TRIPPED
XPnor_safe nor_mid safe vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1
XPnor_tripped force_bar tripped nor_mid vsw sg13_hv_pmos w=2u l=0.45u ng=1
XNnor_safe force_bar safe vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XNnor_tripped force_bar tripped vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPforce force force_bar vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 ; four level shifters' force inputs and their wire, about 0.15 pF, in 2 ns
XNforce force force_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* WIRE LOADS
Cw_node node vss 5f
Cw_clear clear vss 20f
Cw_safe safe vss 20f
Cw_force force vss 20f
Cw_core_a core_a vss 5f
Cw_core_pgate core_pgate vss 5f
Cw_threshold threshold vss 5f
Cw_nbias nbias vss 5f
Cw_start start vss 5f
Cw_kick_top kick_top vss 5f
Cw_tail tail vss 5f
Cw_first first vss 5f
Cw_mirror mirror vss 5f
Cw_trip trip vss 5f
Cw_tripped tripped vss 5f
Cw_tripped_bar tripped_bar vss 5f
Cw_nor_mid nor_mid vss 5f
Cw_force_bar force_bar vss 5f

.ends overrange_guard
