* driver

.include opamp.sp
.include sink.sp

.subckt driver held sense led_k bias nbias ncas reset park safe vdda vsw vss

Xamplifier held sense gate gate bias nbias ncas release safe vdda vsw vss opamp
Xsink led_k gate sense nbias ncas vss sink

* SAFE STATE
* With reset and park both high the control is held in reset, or the supply monitor forces
* the safe state, and the op-amp output and so the sink gate go to VSS. A conversion's own
* reset has park low and leaves the loop to follow the held node down, because a forced fall
* of a saturated sink gate kicked the sense node 0.24 V below VSS.
XMnand_p1 release_nand reset vsw vsw sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum NAND, one gate load
XMnand_p2 release_nand park vsw vsw sg13_hv_pmos w=1u l=0.5u ng=1
XMnand_n1 release_nand reset nand_mid vss sg13_hv_nmos w=1u l=0.5u ng=1
XMnand_n2 nand_mid park vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* GLITCH FILTER
* Reset rises as park falls at the start of every conversion, and their 1 ns overlap pulsed the
* forced state, whose short dumped the Miller capacitor onto the output. The RC keeps such a
* pulse well above the threshold of the op-amp's hold inverter.
XCrelease_nand release_nand vss cap_cmim w=6u l=6u ; 55 fF keeps the NAND's gate edges from kicking its output past the rails
XRrelease release_nand release vss rppd w=0.5u l=100u b=0 ; about 50 kOhm, 5 ns with the capacitor
XCrelease release vss cap_cmim w=8u l=8u ; about 0.1 pF

* WIRE LOADS
Cw_gate gate vss 5f
Cw_release release vss 5f
Cw_nand_mid nand_mid vss 5f
Cw_release_nand release_nand vss 5f

.ends driver
