* opamp

.subckt opamp inp inn out floor bias nbias ncas release safe vdda vsw vss

* BIAS MIRROR
XMbias bias bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; 4 uA unit at about 0.2 V overdrive
XMtail1 tail bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; two units, 8 uA tail
XMtail2 tail bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* INPUT PAIR
* Eight 40 um2 units a side give about 0.32 mV of offset sigma. At W/L 80 a side the pair sits
* near weak inversion, about 80 uS, which keeps the load's share of the offset small. Its gate to
* bulk capacitance adds about 0.4 pF to the held node and lowers the LSB by about 1.8 %. Its well
* sits on VSW, not on its own source, since without the body effect the tail falls below the
* first stage output at inputs near VSS.
XMinp1 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2 ; bulk at VSW lifts the pair for inputs at VSS and keeps gate to bulk under 3.35 V
XMinp2 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp3 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp4 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp5 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp6 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp7 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinp8 first_out inp tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn1 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn2 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn3 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn4 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn5 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn6 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn7 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2
XMinn8 first_mirror inn tail vsw sg13_hv_pmos w=20u l=2u ng=2

* MIRROR LOAD
* Four 48 um2 units a side at W/L 1/3 in all, so the load's gm is a fifth of the pair's and
* its offset share about 0.15 mV.
XMload_diode1 first_mirror first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1 ; 4 uA a side, first stage output near 1.1 V
XMload_diode2 first_mirror first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload_diode3 first_mirror first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload_diode4 first_mirror first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload1 first_out first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload2 first_out first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload3 first_out first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1
XMload4 first_out first_mirror vss vss sg13_hv_nmos w=2u l=24u ng=1

* SECOND STAGE
XMdrive1 out first_out vss vss sg13_hv_nmos w=2u l=6u ng=1 ; five units of the load's current density, 20 uA, no systematic offset
XMdrive2 out first_out vss vss sg13_hv_nmos w=2u l=6u ng=1
XMdrive3 out first_out vss vss sg13_hv_nmos w=2u l=6u ng=1
XMdrive4 out first_out vss vss sg13_hv_nmos w=2u l=6u ng=1
XMdrive5 out first_out vss vss sg13_hv_nmos w=2u l=6u ng=1
XMsource1 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1 ; ten units at the diode's density, 20 uA
XMsource2 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource3 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource4 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource5 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource6 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource7 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource8 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource9 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1
XMsource10 out source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1

* SECOND STAGE BIAS
* The source runs from VSW, so the sink gate cannot pass VSW, and its bias is referred to VSW.
* A bias from VDDA would set the wrong current with VSW 0.3 V below VDDA.
XMsource_copy1 source_low nbias vss vss sg13_hv_nmos w=80u l=2u ng=8 ; two of the reference's 1 uA units
XMsource_copy2 source_low nbias vss vss sg13_hv_nmos w=80u l=2u ng=8
XMsource_cascode source_bias ncas source_low vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 um per uA
XMsource_diode source_bias source_bias vsw vsw sg13_hv_pmos w=4u l=2u ng=1 ; 2 uA, one source unit

* OUTPUT FLOOR
* At code 0 the held node sits just below VSS, the sink is off and the loop is open. The output
* then fell until the drivers left saturation, and code 1 had only its own few mV of input to
* slew the Miller capacitor back. A small pair compares the output with a replica of the sink's
* threshold and, once the output is below it, feeds the first stage's diode side. This holds
* the output about 0.15 V below the gate voltage of code 1, where the sink passes tens of nA,
* and the pair is off from code 1 up.
* The pair's gate is its own port, which the driver ties to the output, so a bench can break
* this loop.
XMfloor_source floor_reference bias vdda vdda sg13_hv_pmos w=0.5u l=25u ng=1 ; about 20 nA
XMfloor_replica floor_reference floor_reference vss vss sg13_hv_nmos w=120u l=0.6u ng=12 ; twelve of the sink's 10 um fingers at 1/40 of its code-1 current density
XCfloor floor_reference vss cap_cmim w=20u l=20u ; 0.6 pF keeps the high-impedance reference still
XMfloor_tail floor_tail bias vdda vdda sg13_hv_pmos w=1u l=2u ng=1 ; 0.5 uA, several times what the first stage needs at the floor
XMfloor_out first_mirror floor floor_tail vsw sg13_hv_pmos w=1u l=1u ng=1 ; a 64th of the reference side, so the floor sits below the reference
XMfloor_reference vss floor_reference floor_tail vsw sg13_hv_pmos w=64u l=1u ng=16

* FORCED LOW
* Lifting the first stage output kicked the output up through the Miller capacitor, and
* pulling the output down alone kicked the first stage below VSS. The capacitor is shorted
* first, which turns the second stage into a diode that takes the output down, and the pull-down
* then takes the output to VSS with neither plate moving against the other.
XMhold_p hold release vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1 ; fast, so the short closes before the lift below acts at power-up
XMhold_n hold release vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMshort miller hold out vss sg13_hv_nmos w=4u l=0.45u ng=1 ; much stronger than the pull-down, so it closes first
XMpull out hold vss vss sg13_hv_nmos w=1u l=1u ng=1 ; holds the output near 50 mV against the 20 uA source

* RELEASE
* A shorted capacitor let the output follow the first stage up to its operating point at
* release and lit the LED. A lift runs for about 400 ns after release and charges the
* capacitor, so the first stage output starts high and the capacitor holds the output down
* while it settles. The short leaves the first stage output only a null resistor's drop above
* the output, under the drivers' threshold, so releasing the pull-down with the short let the
* 20 uA source lift the sink gate for 20 ns. A second pull-down now holds the output until the
* lift has charged the capacitor and the drivers carry the source current.
XRlate release release_late vss rhigh w=0.5u l=140u b=0 ; about 400 kOhm, with the capacitor about 400 ns
XClate release_late vss cap_cmim w=26u l=26u ; 1 pF
* In a reset the enable keeps the lift off, where it turned the input pair round into the
* mirror's diodes and drew about 34 uA from VSW. Starting at release, the lift needs the
* 400 ns, since 200 ns left the LED passing 6.2 uA at fast_hot. In the supply monitor's safe
* state the lift stays on, because with it off there the cosimulated decks stopped in power-up
* with a time step too small (design notes, Driver).
XMlift_enable lift_source hold vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 ; on once hold falls at release
XMlift_safe lift_source safe_bar vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 ; on while safe is high
XMsafe_bar_p safe_bar safe vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1
XMsafe_bar_n safe_bar safe vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMlift first_out release_late lift_source vsw sg13_hv_pmos w=1u l=2u ng=1 ; about 40 uA, charges the capacitor by about 1 V in 150 ns
XMhold_late_p hold_late release_late vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1
XMhold_late_n hold_late release_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMpull_late out hold_late vss vss sg13_hv_nmos w=1u l=1u ng=1 ; off at mid-rail, before the lift ends

* COMPENSATION
XRnull first_out miller vss rppd w=0.5u l=60u b=0 ; about 30 kOhm, over twice 1/gm of the second stage, so the zero sits near crossover
XCmiller miller out cap_cmim w=49u l=49u ; 3.6 pF, crossover 2.3 to 4.3 MHz at full scale

* WIRE LOADS
Cw_tail tail vss 5f
Cw_first_mirror first_mirror vss 5f
Cw_first_out first_out vss 5f
Cw_miller miller vss 5f
Cw_inp inp vss 20f
Cw_inn inn vss 20f
Cw_out out vss 20f
Cw_bias bias vss 20f
Cw_release release vss 20f
Cw_hold hold vss 5f
Cw_release_late release_late vss 5f
Cw_hold_late hold_late vss 5f
Cw_lift_source lift_source vss 5f
Cw_safe_bar safe_bar vss 5f
Cw_floor_reference floor_reference vss 5f
Cw_floor_tail floor_tail vss 5f
Cw_floor floor vss 20f
Cw_source_bias source_bias vss 5f
Cw_source_low source_low vss 5f
Cw_nbias nbias vss 20f
Cw_ncas ncas vss 20f

.ends opamp
