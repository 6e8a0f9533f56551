* sink

.subckt sink led_k gate sense nbias ncas vss

* SINK
XMsink led_k gate sense vss sg13_hv_nmos w=600u l=0.6u ng=60 ; 1.25 mA at 0.5 V across with the gate under 2.6 V at slow_cold
XRsense sense vss vss rppd w=8u l=31.17u b=0 ; 1.02 kOhm with heads, 8 um for 1.2 mA

* KEEPER
XMkeeper keeper_low nbias vss vss sg13_hv_nmos w=16u l=2u ng=2 ; a fifth of the reference's 1 uA unit
XMkeeper_cascode led_k ncas keeper_low vss sg13_hv_nmos w=2u l=4u ng=1 ; 10 um per uA as in the reference

* CLAMP
* The stack holds a dark cathode with VDDA off and leaks under 0.3 uA at 3.1 V at fast_hot.
* It is too stiff at slow_cold to take the rupture case's fast VLED edge, so a capacitor
* divides that edge against the 10 pF instead. A dV/dt-triggered device would also do it,
* but with the normal LED it pulls the cathode down during the edge and lights the LED.
XMstack1 led_k led_k stack1 vss sg13_hv_nmos w=1u l=2u ng=1 ; four diodes near 3.2 V at 0.3 uA, fast_hot
XMstack2 stack1 stack1 stack2 vss sg13_hv_nmos w=1u l=2u ng=1
XMstack3 stack2 stack2 stack3 vss sg13_hv_nmos w=1u l=2u ng=1
XMstack4 stack3 stack3 vss vss sg13_hv_nmos w=1u l=2u ng=1
XCdivider led_k vss cap_cmim w=58u l=58u ; 5 pF, with the pad and the sink drain a 5 V edge lands under 3 V

* WIRE LOADS
Cw_led_k led_k vss 20f
Cw_gate gate vss 20f
Cw_sense sense vss 20f
Cw_nbias nbias vss 20f
Cw_ncas ncas vss 20f
Cw_keeper_low keeper_low vss 5f
Cw_stack1 stack1 vss 5f
Cw_stack2 stack2 vss 5f
Cw_stack3 stack3 vss 5f

.ends sink
