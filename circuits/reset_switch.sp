* reset_switch

.subckt reset_switch held rst vss

XMreset held rst vss vss sg13_hv_nmos w=1.5u l=0.45u ; 1.2 V to 30 uV in 300 ns slow and hot, 16 pA off at 85 C fast

.ends reset_switch
