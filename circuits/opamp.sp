* opamp

.subckt opamp inp inn out bias release vdda vss

* BIAS MIRROR
XMbias bias bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; 4 uA unit at about 0.2 V overdrive
XMtail1 tail bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; two units, 8 uA tail
XMtail2 tail bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* INPUT PAIR
XMinp first_out inp tail vdda sg13_hv_pmos w=8u l=2u ng=1 ; bulk at VDDA lifts the pair for inputs at VSS, so gate to bulk reaches VDDA
XMinn first_mirror inn tail vdda sg13_hv_pmos w=8u l=2u ng=1

* MIRROR LOAD
XMload_diode first_mirror first_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1 ; 4 uA, long L for gain
XMload first_out first_mirror vss vss sg13_hv_nmos w=2u l=4u ng=1

* SECOND STAGE
XMdrive1 out first_out vss vss sg13_hv_nmos w=2u l=4u ng=1 ; five load units, 20 uA, no systematic offset
XMdrive2 out first_out vss vss sg13_hv_nmos w=2u l=4u ng=1
XMdrive3 out first_out vss vss sg13_hv_nmos w=2u l=4u ng=1
XMdrive4 out first_out vss vss sg13_hv_nmos w=2u l=4u ng=1
XMdrive5 out first_out vss vss sg13_hv_nmos w=2u l=4u ng=1
XMsource1 out bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; five bias units, 20 uA
XMsource2 out bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1
XMsource3 out bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1
XMsource4 out bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1
XMsource5 out bias vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* FORCED LOW
* Lifting the first stage output takes the output to VSS through the second stage. Pulling
* the output itself down would kick the first stage output below VSS through the Miller
* capacitor, and put 3.8 V across the input pair's drain and bulk.
XMforce first_out release vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 ; mA against the Miller current of a fast output edge

* COMPENSATION
XRnull first_out miller vss rppd w=0.5u l=20u b=0 ; about 10 kOhm, zero into the left half plane
XCmiller miller out cap_cmim w=40u l=40u ; 2.4 pF, near 1.8 MHz with the pair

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

.ends opamp
