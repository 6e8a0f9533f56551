* reference_input

.subckt reference_input iref out vdda vssr

* INPUT DEVICE
* Every copy is built from the same 1 uA unit, W/L 40, so the units sit near weak
* inversion and are saturated at the pin voltage of 0.11 to 0.15 V.
XMinput1 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8 ; 1 uA unit, L for DIBL and matching
XMinput2 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput3 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput4 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput5 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput6 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput7 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMinput8 iref nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8

* DISTRIBUTION COPY
* The one copy that leaves the block: it sinks the distribution's diode current.
XMcopy1 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8 ; 1 uA unit
XMcopy2 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy3 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy4 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy5 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy6 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy7 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy8 copy_low nbias vssr vssr sg13_hv_nmos w=80u l=2u ng=8
XMcopy_cascode out ncas copy_low vssr sg13_hv_nmos w=80u l=4u ng=8 ; 10 um per uA, long L for gain

* REPLICA
* The replica copy's drain is the amplifier's reference, so the loop puts the pin at
* the copies' drain voltage. Its gate is filtered to keep its fast positive path out
* of the loop.
XMreplica replica_low replica_gate vssr vssr sg13_hv_nmos w=80u l=2u ng=8 ; 1 uA unit
XMreplica_cascode cascode_pgate ncas replica_low vssr sg13_hv_nmos w=10u l=4u ng=1 ; 10 um per uA, drain near the consumers' diodes
XRreplica nbias replica_gate vssr rhigh w=0.5u l=200u b=0 ; 0.6 MOhm
XCreplica replica_gate vssr cap_cmim w=30u l=30u ; 1.4 pF, pole near 200 kHz

* CASCODE BIAS
XMstart cascode_pgate nbias vssr vssr sg13_hv_nmos w=20u l=2u ng=2 ; 0.25 uA, keeps ncas off the zero state
XMcascode_pdiode cascode_pgate cascode_pgate vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ; 1.25 uA, long L for CLM
XMcascode_pmirror ncas cascode_pgate vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ; 1:1 into the cascode diode
XMcascode_diode ncas ncas vssr vssr sg13_hv_nmos w=1u l=1.9u ng=1 ; puts the copies' drains at 0.11 to 0.15 V

* AMPLIFIER BIAS
XMbias_pdiode amplifier_pbias amplifier_pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ; 0.8 uA
XRbias amplifier_pbias vssr vssr rhigh w=0.5u l=1000u b=0 ; 3 MOhm

* AMPLIFIER
* The pair's wells sit on its tail, since both gates sit near VSSR.
XMtail amplifier_tail amplifier_pbias vdda vdda sg13_hv_pmos w=8u l=2u ng=2 ; 1.6 uA for slew rate
XMinput_pin amplifier_mirror iref amplifier_tail amplifier_tail sg13_hv_pmos w=4u l=4u ng=1 ; strong inversion keeps gm low for its current
XMinput_replica nbias replica_low amplifier_tail amplifier_tail sg13_hv_pmos w=4u l=4u ng=1
XMload_diode amplifier_mirror amplifier_mirror vssr vssr sg13_hv_nmos w=20u l=1u ng=2 ; sits near the gate line, for low offset
XMload_mirror nbias amplifier_mirror vssr vssr sg13_hv_nmos w=20u l=1u ng=2

* COMPENSATION
XCmiller nbias iref cap_cmim w=40u l=40u ; 2.4 pF across the input device

* SLEW BOOST
* A source follower lifts the gate line once the pin is about 0.8 V above it, which
* shortens the recovery when IREF turns on before the loop has settled.
XMboost_follower vdda iref nbias vssr sg13_hv_nmos w=2u l=1u ng=1 ; off by 0.4 V in operation

* CLAMP
XMclamp_top iref iref clamp_mid vssr sg13_hv_nmos w=1u l=1u ng=1 ; two diodes, about 2 V at 8 uA
XMclamp_bottom clamp_mid clamp_mid vssr vssr sg13_hv_nmos w=1u l=1u ng=1

* WIRE LOADS
Cw_iref iref vssr 20f
Cw_nbias nbias vssr 20f
Cw_ncas ncas vssr 20f
Cw_out out vssr 20f
Cw_copy_low copy_low vssr 5f
Cw_replica_low replica_low vssr 5f
Cw_replica_gate replica_gate vssr 5f
Cw_cascode_pgate cascode_pgate vssr 5f
Cw_amplifier_pbias amplifier_pbias vssr 5f
Cw_amplifier_tail amplifier_tail vssr 5f
Cw_amplifier_mirror amplifier_mirror vssr 5f
Cw_clamp_mid clamp_mid vssr 5f

.ends reference_input
