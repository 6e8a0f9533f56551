* BIASED CHANNEL
* The reference input, the distribution and the channel as the top level wires them, with
* VSSR on the bench's ground and one output of the distribution feeding the channel, and the
* bench reference, the LED and the pads around them.
.include ../circuits/reference_input.sp
.include ../circuits/distribution.sp
.include ../tests/cases/led.sp
.subckt biased_channel iref rst track ramp park led_k vdda vddd vled vss ledcase=0
Xreference iref copy vdda vss reference_input
Xdistribution copy bias open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11
+ open12 open13 open14 open15 open16 open17 vdda vss distribution
Xchannel bias rst track ramp park vss monitor led_k vdda vddd vss channel

* BENCH REFERENCE
Rshunt iref vss 1meg
Cpad_iref iref vss 2p

* LED
Vled_meter vled anode 0
Xled anode led_k led state={ledcase}
Cpad_led led_k vss 2p
.ends biased_channel
