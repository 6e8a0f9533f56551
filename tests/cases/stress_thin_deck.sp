* a thin-oxide and a thick-oxide device side by side
XMthick n_a n_g 0 0 sg13_hv_nmos w=1u l=1u
XMthin n_b n_g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 1n 10n
.endc
