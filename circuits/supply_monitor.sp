* supply_monitor

.subckt supply_monitor vddd vsw vss ok safe

* BIAS
XMbias_diode bias_pgate bias_pgate vsw vsw sg13_hv_pmos w=2u l=2u ng=1 ; 0.3 uA
XRbias bias_pgate vss vss rhigh w=0.5u l=2700u b=0 ; 8 MOhm

* VDDD DETECTOR
* The sense device needs about 0.83 V on its gate to sink the 80 nA load.
XMload detect bias_pgate vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ; 80 nA, a quarter of the bias
XMhysteresis_source hysteresis_mid bias_pgate vsw vsw sg13_hv_pmos w=0.5u l=8u ng=1 ; 20 nA more while not ok
XMhysteresis_switch detect ok hysteresis_mid vsw sg13_hv_pmos w=0.5u l=0.45u ng=1
XMsense detect vddd vss vss sg13_hv_nmos w=0.5u l=12u ng=1 ; long, so VDDD must pass the threshold well

* POWER-ON DELAY
* The delay capacitor discharges into VSW through the charging device's drain
* junction when VSW drops, so the delay restarts after a brown-out.
XMdelay_source delay bias_pgate vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1 ; 40 nA
XCdelay delay vss cap_cmim w=10u l=10u ; 0.15 pF, 2 to 6 us to the inverter threshold

* LOGIC
XMdetect_inv_p vddd_high detect vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1 ; long to limit crossing current
XMdetect_inv_n vddd_high detect vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMdelay_inv_p delay_bar delay vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1 ; long to limit crossing current
XMdelay_inv_n delay_bar delay vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMdelay_buf_p delay_done delay_bar vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ; long, see below
XMdelay_buf_n delay_done delay_bar vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* With a 0.45 um buffer the chain and settle decks of the channel biased through the array's
* blocks stopped at fast_hot with a time step too small as delay_done rose. With the longer
* buffer, whose edge is slower, the settle deck ran through at the three corners.

* SAFE IS NOT (VDDD HIGH AND DELAY DONE)
XMsafe_p1 safe vddd_high vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 ; drives four level shifters and the driver
XMsafe_p2 safe delay_done vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1
XMsafe_n1 safe vddd_high safe_mid vss sg13_hv_nmos w=2u l=0.45u ng=1
XMsafe_n2 safe_mid delay_done vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMok_p ok safe vsw vsw sg13_hv_pmos w=1u l=0.45u ng=1
XMok_n ok safe vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
Cw_vddd vddd vss 20f
Cw_ok ok vss 20f
Cw_safe safe vss 20f
Cw_bias_pgate bias_pgate vss 5f
Cw_detect detect vss 5f
Cw_hysteresis_mid hysteresis_mid vss 5f
Cw_delay delay vss 5f
Cw_vddd_high vddd_high vss 5f
Cw_delay_bar delay_bar vss 5f
Cw_delay_done delay_done vss 5f
Cw_safe_mid safe_mid vss 5f

.ends supply_monitor
