snoramp
=======

8-bit, 1 mA pulse-width-to-current stimulus channel, IHP SG13G2
----------------------------------------------------------------

snoramp drives one LED of an implanted optogenetic probe with a held current set by an 8-bit
code. On each strobe it discharges a 20 pF MIM capacitor, charges it with 1.6 uA for ``code``
counts of the 20 MHz clock and opens a bootstrapped switch at the last count. A two-stage Miller
op-amp copies the held voltage across a 1.02 kOhm rppd resistor through an NMOS sink in the LED
cathode. One count is nominally 4.0 mV and 3.92 uA, and code 255 is 1.0 mA.

The ramp rate is the reference current over the capacitance, so VDDA enters it only through the
mirror's output resistance. Every analog device is a 3.3 V device of the kit. The control is
synthesisable SystemVerilog on sg13g2_stdcell, with level shifters to the 3.3 V switches.

The figures in this datasheet come from one ``.ci/run`` on a clean clone (``signoff run`` of
``signoff/snoramp.toml``, which runs every bench at the corners below), unless a figure names
another run. The column Source says what was simulated.

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - extracted
     - ramp source, hold switch, reset switch and hold capacitor from their layout (capacitance
       only), every other block from its schematic with estimated wire loads
   * - schematic
     - every block from its schematic with estimated wire loads
   * - model
     - the real-number model, with parameters from the model bench's block run at that corner
       (itself extracted)
   * - flow
     - the routed control block from the stock OpenROAD flow, with its extracted parasitics

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - VDDA
     - VDDD
     - VLED
     - Temperature
     - Passives
   * - typ
     - tt
     - 3.3 V
     - 1.2 V
     - 4.85 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - 4.7 V
     - −20 °C
     - worst case (rppd and MIM high)
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 5.0 V
     - 85 °C
     - best case

Block diagram
-------------

::

   IREF 8 uA --> reference_input (VSSR) --> distribution, 18 x 8 uA --> channel_bias
                                       | ramp_ref 8 uA, opamp_ref, boost_ref, nbias, ncas
   CLK STROBE CODE[7:0] DIAG RST_N     v
        |                        ramp_source (PMOS cascode 5:1, steering pair, dump, park)
        v                              | ramp node ---------> overrange_guard --> force
   snoramp_control (RTL, VDDD)   hold_switch (bootstrapped NMOS, two-diode boost)
        | rst track ramp park scan     | held node --+-- hold_capacitor 20 pF -- VSS
        v  (sg13g2_buf_2)              |             +-- reset_switch -- VSS
   level_shifter x5 (1.2 V -> VSW) ----+             |
        ^ force = safe or trip                       v
   supply_monitor (on VSW)             driver: opamp --> sink NMOS --> LED_K pad (2 pF) -- LED to VLED
                                                ^         |   clamp, keeper   |
                                                +- sense -+- rppd 1.02 kOhm   |
   BUSY STATUS[2:0] <-- control <-- monitor -- cathode_monitor (on VSW, enabled by scan)

   VDDA --> switch_rail --> VSW, min(VDDA - 0.1 V, about 3.1 V): level shifters, supply monitor,
            (bandgap,        op-amp second stage, forcing and NAND, hold-switch guard,
             PMOS pass)      overrange guard, cathode monitor

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog blocks and level-shifter outputs; start-up is shown for a 1 us rise before or
       after VDDD, for 100 and 500 us rises together with VDDD and for a 100 us rise after it,
       and none of them fails (Power-up)
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - control logic and level-shifter inputs; start-up is shown for a 1 us rise before or
       after VDDA, for 100 and 500 us rises together with VDDA and for a 1 us rise before a
       100 us one of VDDA, and none of them fails (Power-up)
   * - VSS
     - ground
     - 0 V
     - the channel's ground, tied to the substrate
   * - VSSR
     - ground
     - 0 V
     - the reference input's own ground, returned with IREF's source
   * - IREF
     - input
     - 8 uA into the pin
     - from a source of 1 MOhm or more
   * - CLK
     - input
     - 20 MHz, VDDD levels
     - one count is one period
   * - RST_N
     - input
     - VDDD levels
     - asynchronous assert, synchronous release
   * - STROBE
     - input
     - VDDD levels
     - a rising edge starts a conversion, asynchronous to CLK, once STROBE has been low at a
       clock edge after RST_N is released
   * - CODE[7:0]
     - input
     - VDDD levels
     - stable from 1 count before to 4 counts after the strobe edge
   * - DIAG
     - input
     - VDDD levels
     - high at the strobe edge makes the strobe start a diagnostic scan in place of a
       conversion, held as CODE
   * - BUSY
     - output
     - VDDD levels
     - high from the captured strobe to 3 counts after the hold, or after a scan's end
   * - STATUS[2:0]
     - output
     - VDDD levels
     - the last scan's verdict, 0 after reset and after a scan that a reset cut short
   * - LED_K
     - output
     - 0 to 1 mA sink
     - LED cathode, with the anode on VLED of 4.7 to 5.0 V

Electrical characteristics
--------------------------

Minimum, typical and maximum are the lowest figure over the three corners, the figure at typ and
the highest over the three corners. The row is the one that judges the figure in
``signoff/snoramp.toml`` or its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 10 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Row
   * - LED current, code 255
     - 20 us after the strobe
     - 0.820
     - 0.980
     - 1.189
     - mA
     - extracted
     - function
   * - LED current, code 0
     - first conversion after power-up, 20 us after the strobe
     - 0.220
     - 0.274
     - 1.070
     - uA
     - extracted
     - function
   * - Current step, code 1 after code 0
     - 20 us after the strobe
     - 0.727
     - 0.875
     - 0.926
     - LSB
     - extracted
     - code1_step
   * - DNL of the held voltage
     - largest over all 256 codes; the LED current's first step is the code-1 step row
     - 0.039
     - 0.049
     - 0.056
     - LSB
     - model
     - dnl
   * - INL
     - largest over all 256 codes, endpoint line
     - 0.178
     - 0.194
     - 0.309
     - LSB
     - model
     - inl
   * - Model against transistors
     - held voltage, codes 1, 64, 128, 192, 255
     - 0.247
     - 0.247
     - 0.383
     - LSB
     - model
     - model_agreement
   * - Settling time, code 255 after code 0
     - from the strobe to within 1 LSB
     - 13.34
     - 13.36
     - 13.37
     - us
     - extracted
     - settle
   * - Full-scale change
     - VDDA 3.0 to 3.6 V, −20 to 85 °C, against 3.3 V and 27 °C
     - −1.38
     -
     - +0.90
     - %
     - extracted
     - fullscale
   * - Ramp slope change
     - VDDA 3.0 to 3.6 V
     - 0.020
     - 0.027
     - 0.051
     - %
     - extracted
     - slope_supply
   * - Held voltage droop
     - 200 us at 85 °C, codes 0 and 255
     - 0.076
     - 0.076
     - 0.184
     - mV
     - extracted
     - droop
   * - Pedestal spread
     - codes 0, 1, 64, 128, 192, 255, each after a lower code
     - 0.257
     - 0.262
     - 0.290
     - mV
     - extracted
     - pedestal_spread
   * - Driver phase margin
     - normal LED, 2 pF pad, 1 LSB to 1.25 mA
     - 83.5
     - 91.4
     - 95.2
     - deg
     - schematic
     - phase_margin
   * - VDDA current
     - LED excluded, converting
     -
     - 75.8
     -
     - uA
     - extracted
     - supply_current
   * - IREF pin voltage
     - 8 uA, 1 MOhm source
     - 0.115
     - 0.128
     - 0.144
     - V
     - schematic
     - none (refloop bench)
   * - Largest voltage on a device
     - codes 0, 255, 0, each LED case, VLED 5.0 V
     - 3.101
     - 3.300
     - 3.600
     - V
     - extracted
     - terminal_voltage
   * - Setup slack of the control
     - 20 MHz, 5 % derate
     - 9.638
     -
     - 9.852
     - ns
     - flow
     - setup_slack_slow, setup_slack_fast
   * - Hold slack of the control
     - 20 MHz, 5 % derate
     - 0.096
     -
     - 0.369
     - ns
     - flow
     - hold_slack_slow, hold_slack_fast

The largest device voltage is 3.600 V at fast_hot, where VDDA is 3.6 V, across devices that sit
between the supply pins themselves, and at typ it is the same pair at 3.300 V. Every circuit
that switches rail to rail runs from the switching rail VSW, clamped near 3.1 V.

The code-0 current is that of the first conversion after power-up, and the code-1 step that of
code 1 after code 0. After a high code the op-amp is still slewing down from the old level when
a short conversion's hold switch opens, and the charge of its input pair, whose gates are on the
held node, lands on the held node. A short code then holds higher, so after a high code the
code-0 and code-1 currents are higher than these rows, and the pedestal spread over any order of
codes is larger than its row, which strobes each code after a lower one.

The DNL row is the model's DNL of the held voltage. The LED current's first step is the code-1
step row, 0.727 to 0.926 LSB, so the LED current's DNL at code 1 reaches −0.27 LSB.

The IREF pin figure is the pin voltage that the refloop bench prints at each
corner, which no row judges. The flow's slow corner is the library at 1.08 V and 125 °C, and its fast corner the one
at 1.32 V and −40 °C.

Power-up
--------

While RST_N is low the control holds rst and park high, and the supply monitor forces the same
state until VDDD is valid and for 2 to 6 us after. The overrange guard's bandgap starts on its
own whenever its core current is missing, so its start does not rest on that window. The table
gives the supply ramps and orders for which start-up is shown.

.. list-table::
   :header-rows: 1
   :widths: 26 24 34 16

   * - Ramp
     - Order
     - Shown
     - Rows
   * - each supply in 1 us, 3 us after the one before, IREF on from the start
     - VLED first or last, and VDDA before or after VDDD, each LED case
     - device voltages at most 3.6 V, sink current below 1 LSB in reset, VSW within 5 % 2 us
       after VDDA and at least 2.9 V
     - powerup_voltage, powerup_current, rail_start, rail_settled, lv_voltage_powerup
   * - VDDA, VDDD, VLED and IREF in 1 us
     - together
     - every conversion and scan row of this datasheet
     - the channel's benches
   * - VDDA and VDDD over 100 us and over 500 us
     - together
     - the guard's threshold within 2 % of its value after a 1 us rise, and no trip from the
       next reset through a code-255 ramp
     - guard_slow_start, guard_slow_quiet
   * - VDDD in 1 us, then VDDA over 100 us
     - VDDD first
     - the same
     - guard_slow_start, guard_slow_quiet
   * - VDDA, VDDD, VLED and IREF over 100 us
     - together
     - code 128 within 1 LSB of the same conversion after a 1 us rise
     - slow_powerup

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 10 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Row
   * - Guard threshold after a slow ramp
     - against a 1 us rise, each slow ramp above
     - 0
     - 0.00008
     - 0.0016
     - %
     - schematic
     - guard_slow_start
   * - Code 128 after a 100 us rise
     - against a 1 us rise, 15 us after the reset
     - 0
     - 0
     - 0.00003
     - LSB
     - extracted
     - slow_powerup

None of the ramps and orders run fails. A slow ramp with VDDA before VDDD, a whole conversion
after a slow ramp in any order but all supplies together, and ramps slower than 500 us have not
been run.

Conversion timing
-----------------

Counts are CLK periods of 50 ns. A conversion of code n takes n + 11 counts from the captured
strobe to the hold, so code 255 holds 13.3 us after the strobe and its LED current is within
1 LSB 13.37 us after it at the slowest corner.

.. list-table::
   :header-rows: 1

   * - Phase
     - Counts
     - rst
     - track
     - ramp
     - park
     - Held node
   * - sync
     - 2
     - 0
     - 0
     - 0
     - 1
     - holds the last value
   * - reset
     - 8
     - 1
     - 1
     - 0
     - 0
     - discharged to VSS with the ramp node
   * - gap
     - 1
     - 0
     - 1
     - 0
     - 0
     - at VSS, reset switch off
   * - ramp
     - code
     - 0
     - 1
     - 1
     - 0
     - rises about 3.8 mV a count at typ
   * - hold
     - until the next strobe
     - 0
     - 0
     - 0
     - 1
     - held

BUSY falls 3 counts after the hold. A strobe that rises while BUSY is high is dropped. RST_N low,
and the supply monitor until VDDD is valid, force rst and park high and track and ramp low at
once, so the capacitor is discharged and the LED is dark. The control bench in
``logic/control_bench.sv`` checks this sequence on the model.

A strobe with DIAG high runs a diagnostic scan of two held steps of 400 counts each. Counts are
numbered from the edge that takes the strobe, and SCAN, which enables the cathode monitor, is
high from that edge to count 798.

.. list-table::
   :header-rows: 1

   * - Phase
     - Counts
     - rst
     - track
     - ramp
     - park
     - Monitor
   * - sync
     - 2
     - 0
     - 0
     - 0
     - 1
     - off
   * - step A reset
     - 8
     - 1
     - 1
     - 0
     - 0
     - on
   * - step A gap
     - 1
     - 0
     - 1
     - 0
     - 0
     - on
   * - step A ramp
     - 2
     - 0
     - 1
     - 1
     - 0
     - on
   * - step A hold, code 2 (7.84 uA)
     - 387
     - 0
     - 0
     - 0
     - 1
     - sampled at count 398
   * - step B reset
     - 8
     - 1
     - 1
     - 0
     - 0
     - on
   * - step B gap
     - 1
     - 0
     - 1
     - 0
     - 0
     - on
   * - step B hold, code 0
     - 391
     - 0
     - 0
     - 0
     - 1
     - sampled at count 798
   * - tail
     - 3
     - 0
     - 0
     - 0
     - 1
     - off

STATUS takes the verdict at count 798 and BUSY falls at count 801. The monitor reaches the
control through two synchronising registers, so each sample is the monitor's output two counts
earlier. A strobe during a scan is dropped, RST_N low cuts a scan short and clears STATUS to 0,
and a strobe with DIAG low after a scan converts as before. The control bench checks the verdict
in the three LED cases, scans cut by RST_N, strobes during a scan and a conversion after a scan.

Overrange guard
---------------

A comparator on the ramp node, with a bandgap reference of its own on three substrate PNPs,
latches a trip when the node passes about 1.25 V. That is above the highest code-255 level at any
corner and below the level at which the hold switch's boosted gate would pass 3.6 V (about 1.46 V
at slow_cold), so a stopped clock does not ramp the node past it. A trip sets the level shifters' force inputs, as the
supply monitor's safe state does: rst and park go high and track and ramp low, so the capacitor
is discharged and the sink gate held at VSS. Only the control's own rst, taken from the logic
before the level shifters, clears the latch, so the channel stays dark until the next strobe's
reset, and a stopped clock does not restart the LED. The guard's bandgap has a start-up of its
own, which acts whenever the core current is missing, so the guard starts after the slow supply
ramps of Power-up as after a fast one.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 10 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Row
   * - Trip voltage
     - ramp node from 1.0 to 1.5 V over 50 us
     - 1.240
     - 1.255
     - 1.274
     - V
     - schematic
     - guard_trip
   * - Guard current
     - VDDA and VSW together, tripped or not
     - 0.678
     - 0.880
     - 1.241
     - uA
     - schematic
     - guard_current
   * - Highest ramp node
     - clock stopped for 100 us in a code-255 ramp
     - 1.275
     - 1.290
     - 1.312
     - V
     - extracted
     - stopped_clock_node
   * - LED current during the stop
     - from 2 us after the trip to the restart
     - 0.103
     - 0.111
     - 0.154
     - LSB
     - extracted
     - stopped_clock
   * - Code 128 after the stop
     - against code 128 before it, 20 us after each strobe
     - 0.119
     - 0.207
     - 0.375
     - LSB
     - extracted
     - stopped_clock_code
   * - Steps of codes 240 to 255
     - VDDA 3.0 V, against the mean step
     - 0.9993
     - 0.9993
     - 0.9997
     - LSB
     - extracted
     - top_codes, top_codes_max

At the seven crossings of ``sweeps/crossings.toml`` (``signoff sim`` of the guard and slow_supply
benches at each) the trip lies between 1.241 and 1.276 V, and the guard's start, latch, release
and slow-ramp rows hold.

Diagnostic scan
---------------

The scan tells the three states of the stimulation site apart by the cathode's voltage, as the
self-diagnostic function of the source thesis does (Section 3.6, Self-Diagnostic Function). At
code 2 a sound LED carries 7.84 uA with its cathode well above VSS, while a corroded contact's
500 kOhm or an open shaft lets the sink pull the cathode down. At code 0 the cathode of a sound
or corroded site rises back towards VLED less the LED's knee, while an open shaft, with no DC
path, stays low. A comparator on LED_K against about 1.0 V, on VSW and enabled only through a
fifth level shifter during a scan, reads the two states, and a thick-oxide inverter on VDDD
brings its output to the control.

.. list-table::
   :header-rows: 1

   * - STATUS
     - Monitor, step A
     - Monitor, step B
     - Verdict
   * - 0
     -
     -
     - no verdict: after reset, or a scan cut short by RST_N
   * - 1
     - high
     - high
     - normal
   * - 2
     - low
     - high
     - corroded contact
   * - 3
     - low
     - low
     - open shaft
   * - 4
     - high
     - low
     - monitor fault

The cathode's voltage at the two sampling times comes from the diag bench, which drives the two
steps through the level shifters, the whole channel and the monitor.

.. list-table::
   :header-rows: 1

   * - LED case
     - Corner
     - Cathode, step A
     - Cathode, step B
     - Verdict
   * - normal
     - typ
     - 2.53 V
     - 2.79 V
     - 1
   * - normal
     - slow_cold
     - 2.21 V
     - 2.42 V
     - 1
   * - normal
     - fast_hot
     - 2.88 V
     - 3.08 V
     - 1
   * - corroded contact
     - typ
     - 0.005 V
     - 2.49 V
     - 2
   * - corroded contact
     - slow_cold
     - 0.005 V
     - 2.19 V
     - 2
   * - corroded contact
     - fast_hot
     - 0.006 V
     - 2.52 V
     - 2
   * - open shaft
     - typ
     - 0.000 V
     - 0.000 V
     - 3
   * - open shaft
     - slow_cold
     - 0.000 V
     - 0.000 V
     - 3
   * - open shaft
     - fast_hot
     - 0.000 V
     - 0.000 V
     - 3

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 10 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Row
   * - Wrong verdicts
     - three LED cases
     - 0
     - 0
     - 0
     -
     - extracted
     - diag_verdict
   * - LED current in a scan
     - from the end of the first reset to the end of the scan
     - 4.31
     - 7.83
     - 11.11
     - uA
     - extracted
     - diag_current
   * - Monitor threshold
     - cathode falling and rising
     - 0.933
     - 0.976
     - 1.119
     - V
     - schematic
     - monitor_threshold
   * - Monitor current
     - enabled, from VSW
     - 0.427
     - 0.646
     - 1.027
     - uA
     - schematic
     - monitor_current
   * - Monitor current
     - disabled, from VSW
     - 0.00027
     - 0.00044
     - 0.00044
     - uA
     - schematic
     - monitor_idle

Offset and full-scale error before trim
---------------------------------------

Nothing is trimmed. The full-scale error is the code-255 current against 1.0 mA, and the offset
is the code-0 current, both read 20 us after their strobe by the chain bench. Code 0 is the first
conversion after power-up and code 1 follows it. After a high code the code-0 and code-1 currents
are higher (Electrical characteristics), so an offset trimmed from this table is off by that
much there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 255
     - Full-scale error
     - LSB
   * - typ
     - 0.274 uA
     - 3.65 uA
     - 0.980 mA
     - −1.99 %
     - 3.84 uA
   * - slow_cold
     - 0.220 uA
     - 3.04 uA
     - 0.820 mA
     - −18.0 %
     - 3.22 uA
   * - fast_hot
     - 1.070 uA
     - 4.68 uA
     - 1.189 mA
     - +18.9 %
     - 4.66 uA

The full-scale error follows the MIM capacitance and the rppd resistance, which move together
by about ±10 % between the kit's passive corners. Over supply and temperature at one process
corner the full scale moves by at most 1.38 %. The op-amp's input-referred offset has a sigma of
0.32 mV over 30 fixed-seed mismatch samples at typ (steps bench, the sense node less the held
node, read from the run logs of the clean-clone run of 985a935), and the code-0 current stays
below 0.073 LSB over the same 30 samples (code0 bench).

Plots
-----

These plots come from ``make plots``, which runs the model bench and the settle and steps
benches at typ and the droop bench at fast_hot, each with the hold core extracted, and draws
them with gnuplot. The layout picture comes from ``make layout-picture`` (KLayout).

.. figure:: transfer.png

   Held voltage against code at typ, from the model over all 256 codes and from the transistors
   at codes 1, 64, 128, 192 and 255 (model bench).

.. figure:: linearity.png

   DNL and INL of the model at typ against its endpoint line (model bench).

.. figure:: settle.png

   LED current after a code-255 strobe that follows code 0, at typ (settle bench, cosimulated
   control).

.. figure:: droop.png

   Held voltage over 200 us after code 255 at fast_hot and 85 °C (droop bench).

.. figure:: steps.png

   LED current as code 1 follows code 0 held for 20 us, at typ (steps bench).

.. figure:: hold_core.png

   The drawn hold core.

Changes from the 0.35 um design
-------------------------------

The technique comes from the pulse-width-modulated DAC of the doctoral thesis on a CMOS-based
multi-sensor optogenetic implant (Section 4.2.6.2, Pulse Width Modulated DAC). There a MOS
capacitor was charged to VDD during a reset pulse and then discharged through an NMOS for a set
pulse, and the voltage left on it drove the LED's drive transistor directly. We keep the
conversion of a counted time into a held voltage and change four things.

MOS capacitor to MIM
   A MOS capacitor's value moves with its voltage, most of all where the gate sweeps through
   depletion, so equal times give unequal steps. The MIM capacitor's value hardly moves, and what is left is the ramp source's
   and the junctions' own dependence on the held voltage. The model's slope table at typ moves
   by about 1 % over 0 to 1.2 V, mostly in the first 20 counts, and the INL is 0.19 LSB at typ
   and at most 0.31 LSB over the corners (model bench).

5 V drive to a 3.3 V sink
   The source design drove the LED with 5 V devices (Section 4.2.2). snoramp leaves the LED
   anode on its own 4.7 to 5.0 V rail and sinks the current in the cathode with a 3.3 V NMOS,
   whose source sits on the sense resistor, so the current is set by the held voltage and the
   resistor rather than by a device's gate drive. A keeper and a diode stack hold a dark cathode
   with VLED at 5.0 V at 2.96 V at typ and 3.17 V at fast_hot with the normal LED, 20 us after
   the last supply. While VLED rises before VDDA it peaks at 3.01 V at typ and 3.21 V at
   fast_hot (LED_K in the powerup runs of the clean-clone run of 985a935, hold core
   extracted). Every device stays at or below 3.6 V, with 3.300 V at typ, 3.146 V at slow_cold and
   3.600 V at fast_hot (terminal_voltage).

Discharge from the supply to a ground-referenced ramp
   The source design's discharge current followed VDD, so the full-scale time moved from
   800 ns at 5 V to 1300 ns at 3.3 V (Section 4.2.6.2, Figure 4.29), a change of 63 % for a 34 %
   change of supply. snoramp starts every conversion from VSS and ramps with a copy of the bench
   reference, so the slope moves by at most 0.051 % from 3.0 to 3.6 V (slope_supply, fast_hot).

Plain switch to bootstrapped switch
   A plain NMOS switch loses gate drive as the held voltage rises. The bootstrapped switch
   keeps its gate a fixed boost above the ramp node, so the pedestal hardly changes with the
   code (spread at most 0.290 mV with each code after a lower one) and the ramp passes up to
   full scale. With the boost
   capacitor's bottom plate on VSS, a plain switch, the model bench at fast_hot gives a DNL of
   0.651 LSB and an INL of 10.42 LSB, against 0.032 and 0.072 LSB for the bootstrapped switch.
   These figures come from the faults check of an earlier clean-clone run, before the overrange
   guard, which applies
   ``tests/faults/plain_switch.patch`` to a copy of the project. On such a copy, before the
   switching rail, the pedestal bench at fast_hot showed why: the ramp slowed over the last 30
   codes, to half its slope in the last few, and code 255 held 31.6 mV low. With the guard
   in the channel, the plain switch's ramp node reaches the trip at fast_hot, and the guard
   clips codes 240 to 255 to steps of at most 0.0005 LSB (top_codes bench, ``signoff sim`` on a
   patched copy).
