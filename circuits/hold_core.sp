* hold_core

.include ramp_source.sp
.include hold_switch.sp
.include reset_switch.sp
.include hold_capacitor.sp

.subckt hold_core ref bias ramp rampb track trackb park parkb rst held sense node vdda vsw vss

Xsource ref ramp rampb park parkb node sense vdda vsw vss ramp_source
Xswitch node held track trackb bias vdda vsw vss hold_switch
Xreset held rst vss reset_switch
Xcapacitor held vss hold_capacitor

* WIRE LOADS
* The drawn cells carry their own wiring; these are the wires between them. In the floorplan of
* layout/picture.py node runs about 55 um from the ramp source to the hold switch and held about
* 15 um from the switch to the capacitor bus and the reset switch, at about 0.1 fF/um on Metal3.
Cw_node node vss 5f
Cw_held held vss 2f

.ends hold_core
