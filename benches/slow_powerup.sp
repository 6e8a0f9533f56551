* slow_powerup: code 128 after a 100 us supply ramp against the same conversion after 1 us

.include ../circuits/channel.sp
.include biased_channel.sp
.param vdd=3.3 vddd=1.2 vled=4.85 supply=0

* SUPPLIES
* Two biased channels. The reference channel's VDDA, VDDD, VLED and bench reference rise
* together in 1 us. The ramped channel's rise together over 100 us (supply 0), or its VDDD rises
* in 1 us and the others over 100 us from 2 us (supply 2).
.param vdda_delay = {supply == 2 ? 2u : 10n}
.param vddd_ramp = {supply == 2 ? 1u : 100u}
.param ramp_end = {vdda_delay + 100u}
Vvdda_reference vdda_reference 0 pwl(0 0 1u {vdd})
Vvddd_reference vddd_reference 0 pwl(0 0 1u {vddd})
Vvled_reference vled_reference 0 pwl(0 0 1u {vled})
Iref_reference 0 iref_reference pwl(0 0 1u 8u)
Vvdda_ramped vdda_ramped 0 pwl(0 0 {vdda_delay} 0 {ramp_end} {vdd})
Vvddd_ramped vddd_ramped 0 pwl(0 0 10n 0 {10n + vddd_ramp} {vddd})
Vvled_ramped vled_ramped 0 pwl(0 0 {vdda_delay} 0 {ramp_end} {vled})
Iref_ramped 0 iref_ramped pwl(0 0 {vdda_delay} 0 {ramp_end} 8u)

* CONTROL
* The control's outputs at VDDD levels. In reset until 30 us after the ramp, rst and park follow
* VDDD. Then code 128 from 1 us later: reset 8 counts, gap 1, ramp 128 counts to 6.85 us after
* the reset's start, and the hold.
.param release = {ramp_end + 30u}
.param start = {release + 1u}
.param ramp_start = {start + 450n}
.param hold = {start + 6.85u}
.csparam run_end = {start + 15u}
.csparam read_from = {start + 14.5u}
.csparam read_to = {start + 15u - 10n}
Vrst_gate rst_gate 0 pwl(0 1 {release} 1 {release + 1n} 0 {start} 0 {start + 1n} 1 {start + 400n} 1
+ {start + 401n} 0)
Vtrack_gate track_gate 0 pwl(0 0 {start} 0 {start + 1n} 1 {hold} 1 {hold + 1n} 0)
Vramp_gate ramp_gate 0 pwl(0 0 {ramp_start} 0 {ramp_start + 1n} 1 {hold} 1 {hold + 1n} 0)
Vpark_gate park_gate 0 pwl(0 1 {start} 1 {start + 1n} 0 {hold} 0 {hold + 1n} 1)
Brst_reference rst_drive_reference 0 v = v(vddd_reference) * v(rst_gate)
Btrack_reference track_drive_reference 0 v = v(vddd_reference) * v(track_gate)
Bramp_reference ramp_drive_reference 0 v = v(vddd_reference) * v(ramp_gate)
Bpark_reference park_drive_reference 0 v = v(vddd_reference) * v(park_gate)
Brst_ramped rst_drive_ramped 0 v = v(vddd_ramped) * v(rst_gate)
Btrack_ramped track_drive_ramped 0 v = v(vddd_ramped) * v(track_gate)
Bramp_ramped ramp_drive_ramped 0 v = v(vddd_ramped) * v(ramp_gate)
Bpark_ramped park_drive_ramped 0 v = v(vddd_ramped) * v(park_gate)
Rrst_reference rst_drive_reference rst_reference 50
Rtrack_reference track_drive_reference track_reference 50
Rramp_reference ramp_drive_reference ramp_reference 50
Rpark_reference park_drive_reference park_reference 50
Rrst_ramped rst_drive_ramped rst_ramped 50
Rtrack_ramped track_drive_ramped track_ramped 50
Rramp_ramped ramp_drive_ramped ramp_ramped 50
Rpark_ramped park_drive_ramped park_ramped 50

* CHANNELS
Xreference iref_reference rst_reference track_reference ramp_reference park_reference led_k_reference
+ vdda_reference vddd_reference vled_reference 0 biased_channel
Xramped iref_ramped rst_ramped track_ramped ramp_ramped park_ramped led_k_ramped vdda_ramped
+ vddd_ramped vled_ramped 0 biased_channel

* MEASUREMENT
* Each LED current is the mean over the last 0.5 us, 14.5 to 15 us after the conversion's reset
* begins. A failed measure stops the deck.
.control
save i(v.xreference.vled_meter) i(v.xramped.vled_meter) v(xreference.xchannel.held)
+ v(xramped.xchannel.held) v(xreference.xchannel.xguard.threshold) v(xramped.xchannel.xguard.threshold)
+ v(xramped.xchannel.force) v(xramped.xchannel.vsw)
set end_text = "$&run_end"
set from_text = "$&read_from"
set to_text = "$&read_to"
tran 5n $end_text
let missing = -1e9
let iled_reference = missing
let iled_ramped = missing
let held_reference = missing
let held_ramped = missing
let threshold_reference = missing
let threshold_ramped = missing
let force_ramped = missing
meas tran iled_reference avg i(v.xreference.vled_meter) from = $from_text to = $to_text
meas tran iled_ramped avg i(v.xramped.vled_meter) from = $from_text to = $to_text
meas tran held_reference find v(xreference.xchannel.held) at = $to_text
meas tran held_ramped find v(xramped.xchannel.held) at = $to_text
meas tran threshold_reference find v(xreference.xchannel.xguard.threshold) at = $to_text
meas tran threshold_ramped find v(xramped.xchannel.xguard.threshold) at = $to_text
meas tran force_ramped find v(xramped.xchannel.force) at = $to_text
if iled_reference = missing or iled_ramped = missing or held_reference = missing or held_ramped = missing
  echo "a measure failed"
  quit 1
end
if threshold_reference = missing or threshold_ramped = missing or force_ramped = missing
  echo "a measure failed"
  quit 1
end

* REFERENCE CHECK
* A dark or wrong reference channel would make any ramped channel look right. Code 128 is
* about 0.5 mA, and the bounds lie at 64 and 192 codes' worth.
if iled_reference < 0.25m or iled_reference > 0.75m
  echo "the reference channel's code 128 is off"
  quit 1
end

* FIGURES
let code128_shift_lsb = abs(iled_ramped - iled_reference) / (1m / 255)
let iled_reference_ua = 1e6 * iled_reference
let iled_ramped_ua = 1e6 * iled_ramped
echo "iled_reference_ua = $&iled_reference_ua"
echo "iled_ramped_ua = $&iled_ramped_ua"
echo "held_reference_v = $&held_reference"
echo "held_ramped_v = $&held_ramped"
echo "threshold_reference_v = $&threshold_reference"
echo "threshold_ramped_v = $&threshold_ramped"
echo "force_ramped_v = $&force_ramped"
echo "code128_shift_lsb = $&code128_shift_lsb"
rusage time
.endc

.end
