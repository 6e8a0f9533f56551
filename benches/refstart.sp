* refstart

.param order=0
.param supply_start={order == 0 ? 1u : 5u}
.param source_start={order == 0 ? 5u : 1u}

* SUPPLY AND SOURCE
Vdda vdda 0 pwl(0 0 {supply_start} 0 {supply_start + 1u} {vdd})
Iref 0 iref pwl(0 0 {source_start} 0 {source_start + 1u} 8u)
Rshunt iref 0 1meg
Cpad iref 0 2p

* REFERENCE
Xreference iref ramp_ref opamp_ref boost_ref nbias ncas vdda 0 reference_input

* LOADS
* The ramp load is a cascoded PMOS diode, as at the ramp mirror's input.
Vramp_meter ramp_ref ramp_load 0
XPramp ramp_load ramp_load ramp_mid vdda sg13_hv_pmos w=40u l=2u ng=1
XPramp_top ramp_mid ramp_mid vdda vdda sg13_hv_pmos w=40u l=2u ng=1
XPopamp opamp_ref opamp_ref vdda vdda sg13_hv_pmos w=10u l=2u ng=1
XPboost boost_ref boost_ref vdda vdda sg13_hv_pmos w=4u l=2u ng=1

.tran 10n 27u
.meas tran ramp_ua find par('-1e6 * i(vramp_meter)') at=26u
.meas tran vpin_max_v max v(iref)
.meas tran error_pct param='100 * (ramp_ua / 8 - 1)'

.end
