* cathode_monitor

.subckt cathode_monitor led_k enable out vddd vsw vss

* ENABLE
XPenable_inv enable_bar enable vsw vsw sg13_hv_pmos w=0.5u l=0.45u ng=1
XNenable_inv enable_bar enable vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* BIAS AND THRESHOLD
* One branch sets both. The threshold is the diode's gate-source voltage plus a seventh of
* VSW less that voltage, near 1.0 V, and the diode's fall with heat and the fast corner
* offsets part of VSW's rise there. The current follows rhigh over its wide corner spread.
XPbranch_switch branch_top enable_bar vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1
XRtop branch_top reference vss rhigh w=0.5u l=1560u b=0 ; six lengths of 260 um, about 5 MOhm
XRbottom reference bias_ngate vss rhigh w=0.5u l=260u b=0 ; one length
XNbias1 bias_ngate bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1 ; four units, 0.43 uA at typ
XNbias2 bias_ngate bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1
XNbias3 bias_ngate bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1
XNbias4 bias_ngate bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1
XNbias_off bias_ngate enable_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; turns every copy off while disabled

* INPUT PAIR
* The cathode sees only a gate, and its range of 0 to 3.3 V stays within the thick oxide's
* 3.6 V against every other node.
XNtail1 tail bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1 ; two units
XNtail2 tail bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1
XNinput_led mirror led_k tail vss sg13_hv_nmos w=4u l=2u ng=1
XNinput_reference first reference tail vss sg13_hv_nmos w=4u l=2u ng=1
XPmirror_diode mirror mirror vsw vsw sg13_hv_pmos w=1u l=2u ng=1
XPmirror_out first mirror vsw vsw sg13_hv_pmos w=1u l=2u ng=1

* GAIN STAGE
* One unit against a gain device of the mirror's size at half the tail, so the stage trips
* where the pair balances.
XPgain second first vsw vsw sg13_hv_pmos w=1u l=2u ng=1
XNload second bias_ngate vss vss sg13_hv_nmos w=1u l=4u ng=1 ; one unit

* DISABLED STATE
* The first stage's output is held at VSS, so the gain device holds its own output at VSW.
* A pull-up there instead was kicked past VSW by the enable edge, and the first stage's output
* then floated to 3.39 V with VSW at 3.24 V. The pull-up on the gain stage's output takes the
* kick of that fall, which sent the output to -0.27 V through the gain device's gate.
XNfirst_off first enable_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPsecond_off second enable vsw vsw sg13_hv_pmos w=0.5u l=0.45u ng=1

* DOWN-SHIFTER
* A thick-oxide inverter on VDDD takes the full VSW swing on its gates, so no thin-oxide
* device sees it. Its PMOS has only VDDD of drive, enough for one buffer's input.
XPshift out second vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
XNshift out second vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
Cw_led_k led_k vss 20f
Cw_enable enable vss 20f
Cw_out out vss 20f
Cw_enable_bar enable_bar vss 5f
Cw_branch_top branch_top vss 5f
Cw_reference reference vss 5f
Cw_bias_ngate bias_ngate vss 5f
Cw_tail tail vss 5f
Cw_mirror mirror vss 5f
Cw_first first vss 5f
Cw_second second vss 5f

.ends cathode_monitor
