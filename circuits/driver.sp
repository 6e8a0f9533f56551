* driver

.include opamp.sp
.include sink.sp

.subckt driver held sense led_k bias nbias ncas safe vdda vss

Xamplifier held sense gate bias release vdda vss opamp
Xsink led_k gate sense nbias ncas vss sink

* SAFE STATE
* A high safe forces the op-amp output, and so the sink gate, to VSS.
XMinvert_p release safe vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum inverter, one gate load
XMinvert_n release safe vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* WIRE LOADS
Cw_gate gate vss 5f
Cw_release release vss 5f

.ends driver
