* two kit devices in a two-level hierarchy, with a bench diode that is not judged
.subckt pair top bottom gate vss
XM1 top gate mid vss sg13_hv_nmos w=1u l=1u
XC1 mid bottom cap_cmim w=5u l=5u
.ends pair
.subckt outer a b g vss
Xinner a b g vss pair
.ends outer
Xdut n_a n_b n_g 0 outer
Dbench n_a 0 led_blue
.control
tran 1n 10n
.endc
