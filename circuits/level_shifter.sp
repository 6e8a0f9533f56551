* level_shifter

.subckt level_shifter in out outb set clear vddd vsw vss

* INPUT INVERTER
XMinput_p in_bar in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the NMOS for mobility
XMinput_n in_bar in vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* FORCE INVERTERS
XMset_p set_bar set vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2 ; holds set_bar at VSW against the kick of the enable gate
XMset_n set_bar set vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMclear_p clear_bar clear vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XMclear_n clear_bar clear vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* PULL-DOWN TO LATCH_FALSE
* The cascode gate sits at VDDD, so the thin-oxide drain stays below VDDD. The enable device
* sits at the bottom of the stack, where its source on VSS takes most of its channel charge.
* Under the cascode, its channel charge lifted the floating thin-oxide drain to 1.79 V when
* the safe state released.
XMpull_false_cascode latch_false vddd false_tap vss sg13_hv_nmos w=8u l=0.45u ng=4 ; 0.3 V overdrive at slow_cold
XMpull_false_input false_tap in false_low vss sg13_lv_nmos w=4u l=0.13u ng=2 ; strong enough to flip the latch at 1.08 V
XMpull_false_enable false_low clear_bar vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ; opens while clear holds the latch

* PULL-DOWN TO LATCH_TRUE
XMpull_true_cascode latch_true vddd true_tap vss sg13_hv_nmos w=8u l=0.45u ng=4
XMpull_true_input true_tap in_bar true_low vss sg13_lv_nmos w=4u l=0.13u ng=2
XMpull_true_enable true_low set_bar vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ; opens while set holds the latch

* LATCH
XMlatch_true latch_true latch_false vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1 ; weak, so the pull-downs win
XMlatch_false latch_false latch_true vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1

* FORCING
XMforce_set latch_false set vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; works with VDDD at 0 V
XMforce_clear latch_true clear vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* OUTPUT INVERTERS
XMout_p out latch_false vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2 ; 50 fF in about 1 ns
XMout_n out latch_false vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMoutb_p outb latch_true vsw vsw sg13_hv_pmos w=4u l=0.45u ng=2
XMoutb_n outb latch_true vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIRE LOADS
Cw_in in vss 20f
Cw_out out vss 20f
Cw_outb outb vss 20f
Cw_set set vss 20f
Cw_clear clear vss 20f
Cw_in_bar in_bar vss 5f
Cw_set_bar set_bar vss 5f
Cw_clear_bar clear_bar vss 5f
Cw_false_tap false_tap vss 5f
Cw_false_low false_low vss 5f
Cw_true_tap true_tap vss 5f
Cw_true_low true_low vss 5f
Cw_latch_true latch_true vss 5f
Cw_latch_false latch_false vss 5f

.ends level_shifter
