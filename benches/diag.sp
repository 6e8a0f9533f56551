* snoramp diag: the diagnostic scan's two steps through the whole channel, verdict and LED current

.include ../circuits/channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 ledcase=0

.include surroundings.sp

* SWITCHES
* A scan strobed at 9.9 us, as the control runs it from the edge that takes the strobe, 10 us.
* Step A is a code-2 conversion (reset 8 counts, gap 1, ramp 2) held to count 398, and step B a
* code-0 conversion (reset 8, gap 1) held to count 798. Scan stays high through both.
Vrst rst_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.4u {vddd} 10.401u 0 29.9u 0 29.901u {vddd}
+ 30.3u {vddd} 30.301u 0)
Vtrack track_drive 0 pwl(0 0 10u 0 10.001u {vddd} 10.55u {vddd} 10.551u 0 29.9u 0 29.901u {vddd}
+ 30.35u {vddd} 30.351u 0)
Vramp ramp_drive 0 pwl(0 0 10.45u 0 10.451u {vddd} 10.55u {vddd} 10.551u 0)
Vpark park_drive 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 10.55u 0 10.551u {vddd} 29.9u {vddd}
+ 29.901u 0 30.35u 0 30.351u {vddd})
Vscan scan_drive 0 pwl(0 0 10u 0 10.001u {vddd} 49.9u {vddd} 49.901u 0)
Rrst rst_drive rst 50
Rtrack track_drive track 50
Rramp ramp_drive ramp 50
Rpark park_drive park 50
Rscan scan_drive scan 50
Xdut bias rst track ramp park scan monitor led_k vdda vddd 0 channel
.include bias.sp

* MONITOR LOAD
* The control's input buffer, as the top level has it.
Xinput_monitor monitor_in monitor vddd 0 sg13g2_buf_2
Cw_monitor_in monitor_in 0 5f

* LED CASE
* The case as a node, so the measurement can name the verdict it expects.
Vcase case_value 0 {ledcase}

* MEASUREMENT
* The control takes the synchronised monitor at counts 398 and 798, which is the pin two counts
* earlier. The verdict is 1 normal, 2 corroded contact, 3 open shaft and 4 monitor fault, and
* wrong_verdict is 1 where it is not the LED case's. The current is read from the end of the
* first reset to the end of the scan.
.control
save i(vled_meter) v(monitor) v(led_k) v(vddd) v(case_value)
tran 5n 50u
meas tran monitor_a avg v(monitor) from=29.75u to=29.8u
meas tran monitor_b avg v(monitor) from=49.75u to=49.8u
meas tran cathode_a_v avg v(led_k) from=29.75u to=29.8u
meas tran cathode_b_v avg v(led_k) from=49.75u to=49.8u
meas tran logic_v avg v(vddd) from=29u to=29.8u
meas tran case_number avg v(case_value) from=29u to=29.8u
meas tran iled_max max i(vled_meter) from=10.4u to=49.9u
let high_a = monitor_a gt logic_v / 2
let high_b = monitor_b gt logic_v / 2
let verdict = 3 - 2 * high_a * high_b - high_b * (1 - high_a) + high_a * (1 - high_b)
let expected = floor(case_number + 0.5) + 1
let wrong_verdict = verdict ne expected
let diag_current_ua = 1e6 * iled_max
print verdict wrong_verdict diag_current_ua
rusage time
.endc
