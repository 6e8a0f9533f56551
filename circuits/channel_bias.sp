* channel_bias

.subckt channel_bias in ramp_ref opamp_ref boost_ref nbias ncas vdda vss

* INPUT DIODE
* The input current enters on the cascode gate line and falls through the resistor to the
* diode's gate, so the cascodes put every drain below them at the same voltage, about 0.56 V.
XRinput in gate vss rppd w=0.5u l=80u b=0 ; about 40 kOhm, 0.33 V at 8 uA
XMdiode_cascode gate in diode_low vss sg13_hv_nmos w=40u l=2u ng=8 ; 5 um fingers, near weak inversion
XMdiode diode_low gate vss vss sg13_hv_nmos w=18u l=22u ng=4 ; 396 um2, 0.49 V over threshold, gm/I 4.4 /V: 0.23 % (1 sigma) against the ramp copy

* RAMP COPY
XMramp ramp_low gate vss vss sg13_hv_nmos w=18u l=22u ng=4 ; 8 uA, the input diode's twin
XMramp_cascode ramp_ref in ramp_low vss sg13_hv_nmos w=40u l=2u ng=8 ; as the input cascode

* OPAMP COPY
XMopamp opamp_low gate vss vss sg13_hv_nmos w=9u l=22u ng=2 ; 4 uA, half of the diode's fingers
XMopamp_cascode opamp_ref in opamp_low vss sg13_hv_nmos w=20u l=2u ng=4 ; half of the input cascode

* BOOST COPY
XMboost boost_low gate vss vss sg13_hv_nmos w=4.5u l=22u ng=1 ; 2 uA, one finger
XMboost_cascode boost_ref in boost_low vss sg13_hv_nmos w=10u l=2u ng=2 ; a quarter of the input cascode

* GATE LINE FEED
* A fourth 2 uA copy feeds the PMOS mirror that supplies the nbias and ncas diodes.
XMfeed feed_low gate vss vss sg13_hv_nmos w=4.5u l=22u ng=1 ; 2 uA, one finger
XMfeed_cascode feed in feed_low vss sg13_hv_nmos w=10u l=2u ng=2 ; a quarter of the input cascode
XMfeed_diode feed feed vdda vdda sg13_hv_pmos w=8u l=8u ng=2 ; two 1 uA units, long L for CLM
XMfeed_nbias nbias feed vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ; 1 uA into the nbias diode
XMfeed_ncas ncas feed vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ; 1 uA into the ncas diode

* NBIAS DIODE
* One 1 uA unit of the channel's consumers, its drain held by a cascode on ncas as theirs are.
XMbias_cascode nbias ncas bias_low vss sg13_hv_nmos w=10u l=4u ng=1 ; 10 um per uA, as the consumers' cascodes
XMbias bias_low nbias vss vss sg13_hv_nmos w=80u l=2u ng=8 ; the consumers' 1 uA unit

* CASCODE LINE
* The diode's narrowness and the resistor's drop move in opposite directions over the corners,
* so together they hold the unit drains at 0.13 V within 2 mV.
XMcascode_diode ncas ncas cascode_low vss sg13_hv_nmos w=3u l=4u ng=1 ; 3 um per uA, a third of the consumers' cascode width
XRcascode cascode_low vss vss rppd w=0.5u l=100u b=0 ; about 52 kOhm, 52 mV at 1 uA

* WIRE LOADS
Cw_in in vss 20f
Cw_gate gate vss 20f
Cw_nbias nbias vss 20f
Cw_ncas ncas vss 20f
Cw_ramp_ref ramp_ref vss 20f
Cw_opamp_ref opamp_ref vss 20f
Cw_boost_ref boost_ref vss 20f
Cw_feed feed vss 5f
Cw_diode_low diode_low vss 5f
Cw_ramp_low ramp_low vss 5f
Cw_opamp_low opamp_low vss 5f
Cw_boost_low boost_low vss 5f
Cw_feed_low feed_low vss 5f
Cw_bias_low bias_low vss 5f

.ends channel_bias
