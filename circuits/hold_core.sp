* hold_core

.include ramp_source.sp
.include hold_switch.sp
.include reset_switch.sp
.include hold_capacitor.sp

.subckt hold_core ref bias ramp rampb track trackb park parkb rst held sense vdda vss

Xsource ref ramp rampb park parkb node sense vdda vss ramp_source
Xswitch node held track trackb bias vdda vss hold_switch
Xreset held rst vss reset_switch
Xcapacitor held vss hold_capacitor

* WIRE LOADS
Cw_node node vss 20f

.ends hold_core
