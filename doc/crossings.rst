Crossings
=========

The three sign-off corners pair slow transistors with low supply, cold and slow passives, and
fast transistors with high supply, heat and fast passives. The specification's ranges also allow
the crossings, so we run each block's shortest bench once at five more corners, held to the same
limits as the sign-off rows. The fifth, sf transistors at the high supply and cold, is where the
cosimulated chain once stopped at a hold edge. The configuration is ``sweeps/crossings.toml``,
run outside CI by

::

   make crossings

which calls ``signoff run sweeps/crossings.toml``. The four cells of the hold core are simulated
extracted from their layout and every other block from its schematic, as in the sign-off
configuration.

Two corners joined the configuration after the run recorded here and have not had a whole run:
``fs_hot_low`` (fs transistors, VDDA 3.0 V, 85 °C, fast passives, VDDD 1.08 V, VLED 4.7 V) and
``sf_hot_high`` (sf transistors, VDDA 3.6 V, 85 °C, fast resistors, slow capacitors, VDDD
1.08 V, VLED 5.0 V). The benches have also changed since the run below (the stress and powerup
benches run longer, the ramp mirror is drawn again, the channel takes its bias from the array's
blocks and has the overrange guard and the cathode monitor), so its figures are of the earlier
design. The runs since then, each by ``signoff sim sweeps/crossings.toml BENCH --corner
CORNER``, are in the last section.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Passives
     - VDDD
     - VLED
   * - slow_cold_high
     - ss
     - 3.6 V
     - -20 °C
     - wcs
     - 1.08 V
     - 4.7 V
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 °C
     - bcs
     - 1.32 V
     - 5.0 V
   * - slow_fast_passives
     - ss
     - 3.0 V
     - -20 °C
     - bcs
     - 1.08 V
     - 4.7 V
   * - fast_slow_passives
     - ff
     - 3.6 V
     - 85 °C
     - wcs
     - 1.32 V
     - 5.0 V
   * - sf_cold_high
     - sf
     - 3.6 V
     - -20 °C
     - wcs
     - 1.08 V
     - 5.0 V

The rows that set VLED, VDDA or the temperature themselves (terminal_voltage, the power-up and
rail rows, droop) keep those settings here too.

Results
-------

One run of ``make crossings`` on 8 cores, in 12 minutes, gave these figures. Where a row has
several points (LED cases, supply orders), the worst is given. A run that ngspice stopped gives
no figure, and the table gives the time of the stop instead.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
     - sf_cold_high
   * - function (chain)
     - at most 30 %
     - 17.83
     - stopped at 3.56 us
     - stopped at 4.46 us
     - 19.63
     - stopped at 7.25 us
   * - settle (settle)
     - at most 20 us
     - 13.33
     - stopped at 3.56 us
     - stopped at 4.46 us
     - 13.36
     - stopped at 7.25 us
   * - slope_supply (slope)
     - at most 0.5 %
     - 0.021
     - 0.042
     - 0.030
     - 0.024
     - 0.018
   * - terminal_voltage (stress)
     - at most 3.6 V
     - 3.600
     - 3.145
     - 3.208
     - 3.600
     - 3.600
   * - phase_margin (loop)
     - at least 50 deg
     - 93.3
     - 83.5
     - 90.1
     - 92.7
     - 95.5
   * - droop (droop, 85 °C)
     - at most 2 mV
     - 0.114
     - 0.166
     - 0.065
     - 0.141
     - 0.155
   * - pedestal_spread (pedestal, powered up)
     - at most 2 mV
     - 0.298
     - 0.182
     - 0.203
     - 0.315
     - 0.347
   * - code0_current (code0, no mismatch)
     - at most 1 LSB
     - 0.052
     - 0.402
     - 0.071
     - 0.285
     - 0.053
   * - code1_step (steps)
     - 0.5 to 1.5 LSB
     - 0.713
     - 0.853
     - 1.090
     - 0.566
     - stopped at 30.10 us
   * - powerup_voltage (powerup)
     - at most 3.6 V
     - 3.600
     - 3.189
     - 3.000
     - 3.600
     - 3.600
   * - powerup_current (powerup)
     - at most 3.92 uA
     - 2.50
     - 1.53
     - 1.92
     - 2.11
     - 2.35
   * - reference_margin (refloop)
     - at least 50 deg
     - 70.0
     - 66.8
     - 68.7
     - 69.1
     - 69.5
   * - reference_start (refstart)
     - ±5 %
     - -1.47
     - -1.75
     - -1.45
     - -1.79
     - -1.46
   * - reference_pin (refstart)
     - at most 3.0 V
     - 2.33
     - 2.06
     - 2.29
     - 2.09
     - 2.26
   * - rail_level (stress)
     - at most 3.35 V
     - 3.107
     - 2.997
     - 2.997
     - 3.142
     - 3.109
   * - rail_level_low (stress, VDDA 3.0 V)
     - at most 0.1 V
     - not run
     - 0.029
     - 0.032
     - not run
     - not run
   * - rail_start (powerup)
     - at most 5 %
     - 0.55
     - 0.16
     - 0.40
     - 1.05
     - 0.54
   * - rail_margin (rail_loop)
     - at least 50 deg
     - 60.0
     - 67.6
     - 63.7
     - 64.9
     - 59.2
   * - lv_voltage (stress)
     - at most 1.5 V
     - 1.112
     - 1.334
     - 1.112
     - 1.334
     - 1.106
   * - lv_voltage_powerup (powerup)
     - at most 1.5 V
     - 1.081
     - 1.323
     - 1.081
     - 1.323
     - 1.082
   * - floor_margin (floor)
     - at least 50 deg
     - 90.3
     - no crossover
     - 88.9
     - no crossover
     - 90.5
   * - release_current (release)
     - at most 3.92 uA
     - 0.72
     - 3.01, and the corrosion case stopped at 3.56 us
     - 0.58
     - 1.07
     - 0.82

With the switching rail, terminal_voltage and powerup_voltage are met at every crossing. At the
three crossings with VDDA at 3.6 V they read exactly 3.600 V, and the stress bench names the
rail's bypass device, which sits across the supply pins, as the worst pair there. Before the
rail they read 3.673 V and 3.603 V at slow_cold_high and 3.660 V and 3.631 V at
fast_slow_passives. Every other row that gave a figure meets its limit. Where the floor loop's
gain stays below 0 dB at every held level the floor bench prints 180 deg, given here as no
crossover.

The smallest code-1 step, 0.566 LSB at fast_slow_passives, and the largest, 1.090 LSB at
slow_fast_passives, follow the passives, since the sense resistor and the hold capacitor set the
current of one code.

Runs that stopped
-----------------

Seventeen runs did not finish, and their rows stand in ``signoff/pending``.

- The chain's four decks and the settle bench share the power-up before their first strobe, and
  at fast_hot_low, slow_fast_passives and sf_cold_high every one of them stopped with a time
  step too small at the same instant (3.56, 4.46 and 7.25 us), naming the LED diode. The release
  bench's corrosion case at fast_hot_low stopped at 3.56 us too, naming the IREF node. In each
  case the stop comes as the supply monitor's ``safe`` starts to fall, that is, as the forced
  state is let go.
- The steps bench at sf_cold_high stopped at 30.10 us, on the first edge of the code-1
  conversion's reset, naming the LED diode.
- The pedestal bench at slow_cold_high found no operating point, since it started from a DC
  operating point of the powered core. It now raises its supplies in its first microsecond, as
  the channel's other benches do, and its row above comes from that bench, run at the five
  crossings after the rest.

What we found about the stops is in the design notes, under Benches. The cause is not found,
so the cosimulated chain has no figure at the sf corner yet.

Runs since the last whole run
-----------------------------

The release bench at ``fs_hot_low``, on the channel biased from the array's blocks with the op-
amp's lift gated (design notes, Driver) and before the guard and the monitor joined it, read 0.56,
0.73 and 0.88 uA in the normal, corrosion and open-shaft cases, within the 3.92 uA of
release_current. Before the lift's gate it read 8.99, 2.05 and 13.5 uA there.

The guard, slow_supply and top_codes benches ran at all seven crossings on the channel as it
is now, with the guard's start-up acting whenever its core current is missing, and top_codes at
VDDA 3.0 V as its rows set. Every row of the three benches is met at every crossing: the guard's
quiet, latch and release rows and guard_slow_quiet read 1, no code's step comes near the guard,
and after each slow ramp the guard's threshold lies within 0.0023 % of its value after a 1 us
rise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - guard_trip (V)
     - guard_current (uA)
     - guard_start (%)
     - guard_slow_start, largest (%)
     - top_codes, smallest step (LSB)
     - top_codes_max, largest step (LSB)
   * - slow_cold_high
     - 1.2416
     - 0.717
     - 0.748
     - 0.0020
     - 0.9995
     - 0.9996
   * - fast_hot_low
     - 1.2720
     - 1.188
     - 0.022
     - 0
     - 0.9995
     - 0.9997
   * - slow_fast_passives
     - 1.2489
     - 0.867
     - 0.096
     - 0
     - 0.9988
     - 0.9993
   * - fast_slow_passives
     - 1.2624
     - 0.890
     - 0.393
     - 0.0022
     - 1.0001
     - 1.0002
   * - sf_cold_high
     - 1.2414
     - 0.770
     - 0.784
     - 0.0016
     - 0.9996
     - 0.9997
   * - fs_hot_low
     - 1.2719
     - 1.151
     - −0.001
     - 0
     - 0.9992
     - 0.9997
   * - sf_hot_high
     - 1.2763
     - 1.227
     - 0.068
     - 0.0015
     - 0.9998
     - 1.0000
