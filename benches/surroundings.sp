.include ../tests/cases/led.sp

* SUPPLIES
* The supplies and the bench reference rise together in the first microsecond, and the channel
* powers up through its supply monitor. An operating point of the powered channel, with its
* latches and the reference loop, did not always converge.
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvddd vddd 0 pwl(0 0 1u {vddd})
Vvled vled 0 pwl(0 0 1u {vled})

* BENCH REFERENCE
Iref 0 iref pwl(0 0 1u 8u)
Rshunt iref 0 1meg
Cpad_iref iref 0 2p

* LED
Vled_meter vled anode 0
Xled anode led_k led state={ledcase}
Cpad_led led_k 0 2p
