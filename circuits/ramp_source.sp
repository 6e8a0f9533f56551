* ramp_source

.subckt ramp_source ref ramp rampb park parkb node sense vdda vsw vss

* MIRROR INPUT
* Five units take the 8 uA, so each carries the 1.6 uA of the output unit.
XMinput1 mirror_gate mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; 1.6 uA a unit, long for DIBL, 12 um square for about 0.3 % of current mismatch
XMinput2 mirror_gate mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; unit as above
XMinput3 mirror_gate mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; unit as above
XMinput4 mirror_gate mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; unit as above
XMinput5 mirror_gate mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; unit as above
XMcascode_input1 ref ref mirror_gate mirror_gate sg13_hv_pmos w=4u l=4u ; same density as the output cascode, so both mirror drains match
XMcascode_input2 ref ref mirror_gate mirror_gate sg13_hv_pmos w=4u l=4u ; unit as above
XMcascode_input3 ref ref mirror_gate mirror_gate sg13_hv_pmos w=4u l=4u ; unit as above
XMcascode_input4 ref ref mirror_gate mirror_gate sg13_hv_pmos w=4u l=4u ; unit as above
XMcascode_input5 ref ref mirror_gate mirror_gate sg13_hv_pmos w=4u l=4u ; unit as above

* MIRROR OUTPUT
XMoutput mirror_drain mirror_gate vdda vdda sg13_hv_pmos w=12u l=12u ; one unit of the five
XMcascode_output tail ref mirror_drain mirror_drain sg13_hv_pmos w=4u l=4u ; output resistance near 100 GOhm

* STEERING PAIR
* The pair sits in its own well on the tail, so the tail stays near one threshold
* whichever side conducts and the ramp edge moves little charge.
XMsteer_node node rampb tail tail sg13_hv_pmos w=2u l=0.5u ; under 40 mV of drop at full scale
XMsteer_dump vss ramp tail tail sg13_hv_pmos w=2u l=0.5u ; matches the node side

* PARK SWITCH
* Slowed edges let the channel charge leave through sense while the switch still conducts.
XRpark park park_slow vss rppd w=0.5u l=40u b=0 ; about 20 kOhm, with the capacitor about 2 ns
XCpark park_slow vss cap_cmim w=8u l=8u ; about 0.1 pF
XRparkb parkb parkb_slow vss rppd w=0.5u l=40u b=0 ; as for park
XCparkb parkb_slow vss cap_cmim w=8u l=8u
XMpark_n node park_slow sense vss sg13_hv_nmos w=1u l=0.5u ; under 3 kOhm up to 1.2 V
XMpark_p node parkb_slow sense vsw sg13_hv_pmos w=1u l=0.5u ; pulls the node back from the mirror's compliance if a ramp overruns, well on VSW since the node reaches VSS

.ends ramp_source
