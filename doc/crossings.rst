Crossings
=========

The three sign-off corners pair slow transistors with low supply, cold and slow passives, and
fast transistors with high supply, heat and fast passives. The specification's ranges also allow
the crossings, so we run each block's shortest bench once at four more corners, held to the same
limits as the sign-off rows. The configuration is ``sweeps/crossings.toml``, run outside CI by

::

   make crossings

which calls ``signoff run sweeps/crossings.toml``. The four cells of the hold core are simulated
extracted from their layout and every other block from its schematic, as in the sign-off
configuration.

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

The rows that set VLED or the temperature themselves (terminal_voltage, powerup and droop) keep
those settings here too.

Results
-------

One run of ``make crossings`` on 8 cores, 50 CPU-minutes and 8 minutes in all, gave these
figures. Where a row has several points (LED cases, supply orders), the worst is given.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - settle (settle)
     - at most 20 us
     - 13.32
     - 13.35
     - 13.34
     - 13.33
   * - slope_supply (slope)
     - at most 0.5 %
     - 0.076
     - 0.111
     - 0.104
     - 0.082
   * - terminal_voltage (stress)
     - at most 3.6 V
     - **3.673**
     - 3.131
     - 3.176
     - **3.660**
   * - phase_margin (loop)
     - at least 50 deg
     - 95.4
     - 84.0
     - 90.2
     - 91.1
   * - droop (droop, 85 °C)
     - at most 2 mV
     - 0.070
     - 0.160
     - 0.050
     - 0.121
   * - pedestal_spread (pedestal)
     - at most 2 mV
     - 0.137
     - 0.092
     - 0.221
     - 0.141
   * - code0_current (code0, no mismatch)
     - at most 1 LSB
     - 0.052
     - 0.365
     - 0.080
     - 0.153
   * - code1_step (steps)
     - 0.5 to 1.5 LSB
     - 0.695
     - 0.842
     - 1.067
     - 0.621
   * - powerup_voltage (powerup)
     - at most 3.6 V
     - **3.603**
     - 3.191
     - 3.003
     - **3.631**
   * - powerup_current (powerup)
     - at most 3.92 uA
     - 2.70
     - 1.81
     - 2.10
     - 2.58
   * - reference_margin (refloop)
     - at least 50 deg
     - 70.6
     - 67.1
     - 69.2
     - 69.3
   * - reference_start (refstart)
     - ±5 %
     - -1.47
     - -1.75
     - -1.44
     - -1.79
   * - reference_pin (refstart)
     - at most 3.0 V
     - 2.33
     - 2.06
     - 2.29
     - 2.09

Every block works at every crossing, and every row is met except the two terminal-voltage rows
at the two crossings with VDDA at 3.6 V. These are the same misses as at fast_hot, where VDDA is
3.6 V too, and they stand in ``signoff/pending`` as rows of the crossings configuration. At
slow_cold_high the stress bench's worst pair is the hold switch's bottom-plate clear device,
whose drain (the boost capacitor's bottom plate) dips below VSS while its gate sits at VDDA. The
power-up worst pairs are in the supply monitor and the level shifters, as at fast_hot.

The smallest code-1 step, 0.621 LSB at fast_slow_passives, and the largest, 1.067 LSB at
slow_fast_passives, follow the passives, since the sense resistor and the hold capacitor set the
current of one code.
