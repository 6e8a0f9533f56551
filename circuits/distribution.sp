* distribution

.subckt distribution in out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
+ out13 out14 out15 out16 out17 vdda vss

* INPUT DIODE
* The reference's copy sinks the current from the cascode gate line, through the resistor
* from the diode's gate, so the cascodes put every drain above them at the same voltage.
XRinput gate in vss rppd w=0.5u l=100u b=0 ; about 52 kOhm, 0.42 V at 8 uA, 0.2 V over the saturation voltage
XMdiode_cascode gate in diode_high vdda sg13_hv_pmos w=48u l=2u ng=8 ; 6 um fingers, near weak inversion
XMdiode diode_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4 ; 288 um2 and gm/I of 3.6 /V for 0.13 % against each copy

* COPIES
* Eighteen copies of 8 uA, one to each channel's bias. An open output pulls its cascode into
* the triode region and its copy off, so it draws nothing.
XMcopy0 copy0_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4 ; the diode's twin
XMcopy0_cascode out0 in copy0_high vdda sg13_hv_pmos w=48u l=2u ng=8 ; as the diode's cascode
XMcopy1 copy1_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy1_cascode out1 in copy1_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy2 copy2_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy2_cascode out2 in copy2_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy3 copy3_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy3_cascode out3 in copy3_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy4 copy4_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy4_cascode out4 in copy4_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy5 copy5_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy5_cascode out5 in copy5_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy6 copy6_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy6_cascode out6 in copy6_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy7 copy7_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy7_cascode out7 in copy7_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy8 copy8_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy8_cascode out8 in copy8_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy9 copy9_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy9_cascode out9 in copy9_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy10 copy10_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy10_cascode out10 in copy10_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy11 copy11_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy11_cascode out11 in copy11_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy12 copy12_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy12_cascode out12 in copy12_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy13 copy13_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy13_cascode out13 in copy13_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy14 copy14_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy14_cascode out14 in copy14_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy15 copy15_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy15_cascode out15 in copy15_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy16 copy16_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy16_cascode out16 in copy16_high vdda sg13_hv_pmos w=48u l=2u ng=8
XMcopy17 copy17_high gate vdda vdda sg13_hv_pmos w=24u l=12u ng=4
XMcopy17_cascode out17 in copy17_high vdda sg13_hv_pmos w=48u l=2u ng=8

* WIRE LOADS
* The gate lines run along the eighteen copies, about 600 um at 0.1 fF/um.
Cw_in in vss 60f
Cw_gate gate vss 60f
Cw_diode_high diode_high vss 5f
Cw_out0 out0 vss 20f
Cw_out1 out1 vss 20f
Cw_out2 out2 vss 20f
Cw_out3 out3 vss 20f
Cw_out4 out4 vss 20f
Cw_out5 out5 vss 20f
Cw_out6 out6 vss 20f
Cw_out7 out7 vss 20f
Cw_out8 out8 vss 20f
Cw_out9 out9 vss 20f
Cw_out10 out10 vss 20f
Cw_out11 out11 vss 20f
Cw_out12 out12 vss 20f
Cw_out13 out13 vss 20f
Cw_out14 out14 vss 20f
Cw_out15 out15 vss 20f
Cw_out16 out16 vss 20f
Cw_out17 out17 vss 20f
Cw_copy0_high copy0_high vss 5f
Cw_copy1_high copy1_high vss 5f
Cw_copy2_high copy2_high vss 5f
Cw_copy3_high copy3_high vss 5f
Cw_copy4_high copy4_high vss 5f
Cw_copy5_high copy5_high vss 5f
Cw_copy6_high copy6_high vss 5f
Cw_copy7_high copy7_high vss 5f
Cw_copy8_high copy8_high vss 5f
Cw_copy9_high copy9_high vss 5f
Cw_copy10_high copy10_high vss 5f
Cw_copy11_high copy11_high vss 5f
Cw_copy12_high copy12_high vss 5f
Cw_copy13_high copy13_high vss 5f
Cw_copy14_high copy14_high vss 5f
Cw_copy15_high copy15_high vss 5f
Cw_copy16_high copy16_high vss 5f
Cw_copy17_high copy17_high vss 5f

.ends distribution
