* hold_switch

.subckt hold_switch node held track trackb bias vdda vsw vss

* BOOST REFERENCE
XMbias bias bias vdda vdda sg13_hv_pmos w=2u l=4u ; diode for the 2 uA sink
XMcopy boost bias vdda vdda sg13_hv_pmos w=2u l=4u ; 2 uA into the diode stack
XMstack_top boost boost stack vss sg13_hv_nmos w=1.5u l=3u ; two diodes give 1.82 V fast and hot to 2.15 V slow and cold
XMstack_bottom stack stack vss vss sg13_hv_nmos w=1.5u l=3u ; as the top diode

* SLOW CONTROL EDGES
* The level shifter's sub-ns edges kicked the small gate and bottom plate nodes past the
* rails through gate overlap. Track reaches the switch through an RC of about 2 ns, and trackb
* through one twice as long, so the bottom plate meets the ramp node before the gate meets
* the top plate.
XRtrack track track_slow vss rppd w=0.5u l=40u b=0 ; about 20 kOhm
XCtrack track_slow vss cap_cmim w=8u l=8u ; about 0.1 pF
XRtrackb trackb trackb_slow vss rppd w=0.5u l=40u b=0 ; as for track
XCtrackb trackb_slow vss cap_cmim w=11.3u l=11.3u ; about 0.2 pF

* BOOST CAPACITOR
XCboost top bottom cap_cmim w=25.8u l=25.8u ; 1 pF, 30 times the gate side
XMcharge top track_slow boost top sg13_hv_pmos w=1u l=0.5u ; well on the top plate, which never falls below the reference
XMbottom_node bottom track_slow node vss sg13_hv_nmos w=0.5u l=0.45u ; bottom plate follows the ramp node while track is high

* BOTTOM PLATE RESET
* The guard runs from VSW, since the bottom plate dips below VSS at a reset while the guard
* holds the clear device on.
* The bottom plate returns to VSS only once the gate is low, so it cannot pull the
* ramp node down while the switch still conducts, whichever of track and trackb comes first.
XMguard_p guard gate vsw vsw sg13_hv_pmos w=0.5u l=2u ; weak, so the guard trips near one threshold
XMguard_n guard gate vss vss sg13_hv_nmos w=0.5u l=0.45u ; stronger than the pull-up, little overlap to kick the guard
XCguard guard vss cap_cmim w=6u l=6u ; 55 fF keeps the gate's edges from kicking the guard past the rails
XMbottom_clear bottom guard vss vss sg13_hv_nmos w=0.5u l=0.45u ; clears 1 pF in tens of ns, little channel charge

* GATE DRIVE
XMgate_connect gate trackb_slow top top sg13_hv_pmos w=1u l=0.5u ; gate to the top plate while track is high
XMgate_clear gate trackb_slow vss vss sg13_hv_nmos w=1u l=0.5u ; gate at VSS while track is low

* SWITCH
XMswitch node gate held vss sg13_hv_nmos w=1u l=0.5u ; about 3 kOhm at full scale, small for little channel charge

.ends hold_switch
