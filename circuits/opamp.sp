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
* Lifting the first stage output kicked the output up through the Miller capacitor, and
* pulling the output down alone kicked the first stage below VSS. The capacitor is shorted
* first, which turns the second stage into a diode that takes the output down, and the pull-down
* then takes the output to VSS with neither plate moving against the other.
XMhold_p hold release vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; fast, so the short closes before the lift below acts at power-up
XMhold_n hold release vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMshort miller hold out vss sg13_hv_nmos w=4u l=0.45u ng=1 ; much stronger than the pull-down, so it closes first
XMpull out hold vss vss sg13_hv_nmos w=1u l=1u ng=1 ; holds the output near 50 mV against the 20 uA source

* RELEASE
* A shorted capacitor let the output follow the first stage up to its operating point at
* release and lit the LED. A weak lift stays on about 300 ns after release, so the first stage
* output starts high, as in normal forcing, and the capacitor holds the output down while it settles.
XRlate release release_late vss rhigh w=0.5u l=70u b=0 ; about 200 kOhm, with the capacitor about 200 ns
XClate release_late vss cap_cmim w=26u l=26u ; 1 pF
XMlift first_out release_late vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 ; about 10 uA, 0.1 V across the shorted null resistor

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
Cw_hold hold vss 5f
Cw_release_late release_late vss 5f

.ends opamp
