* Blue micro-LED for the benches
* Diode fitted to 3.0 V at 1 mA and 27 C: ideality 3 and 300 ohm of series
* resistance, with the saturation current solved for the fit point. EG = 3.4 eV
* (GaN) with XTI = 3 gives about -2.6 mV/K at 1 mA. CJO = 3 pF at zero bias.
* state selects the case, and the benches pass it the parameter ledcase: 0 normal,
* 1 contact corrosion (500 kohm in series), 2 shaft rupture (10 pF in place of the LED,
* no DC path).

.model led_blue d is=7.7e-19 n=3 rs=300 eg=3.4 xti=3 cjo=3p vj=2.8 m=0.4 tt=1n

.subckt led anode cathode state=0
.if (state == 1)
Rcorrosion anode junction 500k
Dled junction cathode led_blue
.elseif (state == 2)
Crupture anode cathode 10p
.else
Dled anode cathode led_blue
.endif
.ends led
