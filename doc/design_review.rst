Design review
=============

The plan was reviewed once before any design work, and a second reading of the plan and the
specification added three cases. The plan's layout, model, control bench and flow had a review
of their own (R12 to R16), and so did the first whole channel (R17 and R18), the landed
design with the switching rail and the plan of the guard and the scan (R19 to R33), and the
channel with the array's plan (R34 to R49). R50 and R51 were found in the built channel. This
table keeps each fault with its failing case, what we built against it, and the run that covers
it. Figures come from one ``.ci/run`` on a clean clone, of 985a935 (``signoff run`` on ``signoff/snoramp.toml`` and
``signoff/hold_core.toml``), with the hold core extracted from its layout and the other blocks
from their schematics, unless the row says otherwise. The crossings' figures come from
``make crossings`` (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - After code 255 the steering pair kept the tail current on the ramp node for part of a
       count after track fell, so the node rose towards 2.7 V and the next boost put about
       5 V on the hold-switch gate.
     - blocker
     - Track and ramp fall on one clock edge (registered outputs of the control). A park
       switch ties the ramp node to the sense node from that edge to the next reset. The boost
       comes from a two-diode reference, not from VDDA, and the boost
       capacitor's bottom plate leaves the ramp node with track.
     - ``terminal_voltage`` (stress bench, codes 0, 255, 0, every LED case and corner). The
       deck also prints the hold-switch gate at the reset after code 255 (``vgate_reset``).
     - closed with the switching rail (R20), 3.600 V at fast_hot and 3.300 V at typ, with
       ``vgate_reset`` at most 2.75 V
   * - R2
     - VDDA up with VDDD at 0 V left the level-shifter latches at random, so track and ramp
       could charge the held node and drive about 2 mA into the LED.
     - blocker
     - A VDDA-domain supply monitor holds ``safe`` high until VDDD is above about 0.8 V and a
       power-on delay has passed. ``safe`` sets the rst and park shifters, clears the track and
       ramp shifters, and with rst and park both high the driver forces the sink gate to VSS.
       Forcing needs no VDDD.
     - ``powerup_voltage`` and ``powerup_current`` (powerup bench, four supply orders, three
       LED cases, every corner), and ``stopped_clock`` for a clock stopped in a ramp.
     - closed, with the sink current at most 2.00 uA and the voltage 3.600 V at fast_hot
   * - R3
     - With VDDA off the bench reference charged the IREF pin towards 8 V. In operation the
       regulating loop around the input device had no stability or start-up coverage and a
       possible zero-current state.
     - major
     - Two stacked diode-connected NMOS clamp the pin with no supply. The amplifier takes its
       tail from an rhigh resistor on VDDA, and the loop is compensated at the gate line.
     - ``reference_margin`` (refloop), ``reference_start`` and ``reference_pin`` (refstart,
       VDDA first and IREF first, every corner).
     - closed, 66.4 deg, -1.72 % and a pin at most 2.31 V
   * - R4
     - An uncascoded reference copy 1.65 V above the pin ran about 9 % high through DIBL.
     - major
     - Every copy is cascoded, with its drain at the pin voltage, and built from the same
       1 uA unit as the input device.
     - ``function_typ`` and ``function`` (chain), ``fullscale``, ``slope_supply``.
     - closed, function_typ 1.99 % at typ and fullscale within -1.38 %
   * - R5
     - A slope bench that fed the ramp mirror from an ideal source missed the reference copy's
       supply dependence.
     - major
     - The slope bench runs reference_input and hold_core with the bench IREF source and its
       1 MOhm, at 3.0 V and 3.6 V in one deck.
     - ``slope_supply``.
     - closed, at most 0.051 % (fast_hot)
   * - R6
     - The fullscale deck could not run the cosimulated control twice in one process.
     - major
     - The fullscale bench drives the switches from PWL sources through the kit buffers and
       runs its two points as two transients of one deck.
     - ``fullscale`` at its twelve points.
     - closed, all twelve points within -1.38 to +0.90 %
   * - R7
     - The rows implied more simulation than CI can hold.
     - major
     - Only chain, settle and supply cosimulate the control. Those three decks loosen the
       solver tolerances, which cut the chain from 14 to 3.4 CPU-minutes at typ.
     - CPU times of each bench in the README.
     - open, with R35 (``ci_budget``)
   * - R8
     - A strobe just before the last ramp count reached the state machine after BUSY fell and
       started a conversion.
     - minor
     - BUSY stays high for 3 counts after the hold, and a strobe edge seen while the
       sequence is busy is dropped. CODE must be stable from 1 count before to 4 counts after
       the strobe.
     - ``logic_bench`` (control bench), which strobes during BUSY in every phase and moves CODE
       at both edges of its window.
     - closed, 123 strobes dropped while busy and 0 failures over 595 conversions and scans
   * - R9
     - VLED rising before VDDA, with the rupture case, divides onto LED_K as 5.0 x 10/12 V,
       and the keeper is unbiased without VDDA. A fast VLED edge also beats the keeper's
       0.2 uA with VDDA on.
     - major
     - A supply-free clamp on LED_K, four stacked diode-connected NMOS for slow rises and a
       5 pF MIM capacitor that divides a fast edge. The power-up rows raise VLED first and
       last, in all three LED cases.
     - ``powerup_voltage`` (orders 0 and 1 raise VLED first), ``terminal_voltage``.
     - closed at LED_K, at most 2.95 V with VLED first in the rupture case, read from the powerup waveforms of the clean-clone run of 985a935. powerup_voltage is met, at 3.600 V at fast_hot
   * - R10
     - An overrange guard with an undefined threshold could clip codes 246 to 255 at the fast
       corner with VDDA at 3.0 V while every row still passes.
     - major
     - The guard takes its threshold from a bandgap of its own on substrate PNPs, and the
       whole channel's ``top_codes`` rows check the steps of counts 240 to 255 at VDDA 3.0 V.
     - ``guard_trip`` (guard bench) and ``top_codes`` and ``top_codes_max`` (top_codes bench),
       every corner, and both at the seven crossings by ``signoff sim``.
     - closed, trip 1.240 to 1.274 V in CI and 1.241 to 1.276 V at the crossings, steps 0.9993 to 0.9997 LSB
   * - R11
     - A plain comparator as the guard has no defined latch or release after a stopped clock,
       so the held node can creep up, or the guard can block the next reset.
     - major
     - The trip latches and forces the level shifters as the safe state does, and only the
       control's rst, taken before the level shifters, or the supply monitor's safe state clears
       it. The stopped_clock bench stops the clock for 100 us in a code-255 ramp, restarts it and
       converts code 128.
     - ``stopped_clock``, ``stopped_clock_node``, ``stopped_clock_code`` and
       ``stopped_clock_voltage``, every corner, and the fault ``tests/faults/guard_plain.patch``.
     - closed, at most 0.154 LSB during the stop and the node at most 1.312 V
   * - R12
     - One n-well for the whole ramp source merges the PMOS bodies (VDDA, mirror_gate,
       mirror_drain, tail), so LVS fails on the clean layout and a layout fault can catch
       nothing.
     - major
     - One drawn well for each body net, wells of different nets 3.3 um apart. The common
       centroid lives in the mirror row, in the VDDA well.
     - ``lvs`` of ramp_source in ``signoff/hold_core.toml``, and the layout fault
       ``tests/faults/mirror_strap.patch``.
     - closed, ramp_source passes DRC and LVS, and ``mirror_strap`` fails ``lvs:ramp_source`` in
       the faults check
   * - R13
     - A fault planted in a drawn cell's schematic never reaches the simulation, which runs the
       netlist extracted from the GDS, and a slope table built from level crossings crashes on
       a stalled ramp.
     - major
     - The fault ``tests/faults/plain_switch.patch`` changes ``circuits/hold_switch.sp`` and
       ``layout/hold_core.py`` together, so LVS still matches, and its build runs
       ``make layout``. The model bench samples the held node once a count over a fixed
       262-count ramp and includes the extracted cells before ``circuits/channel.sp``.
     - ``dnl`` (model bench) and ``top_codes`` in the faults check of ``signoff/snoramp.toml``.
     - open for ``dnl``: before the overrange guard the plain switch gave a DNL of 0.570 LSB at
       fast_hot against 0.015 LSB clean, and now its ramp reaches the guard's trip there, so
       the model bench stops (``signoff/pending``). The same patch fails ``top_codes`` at
       fast_hot with steps of at most 0.0005 LSB (``signoff sim`` on a patched copy)
   * - R14
     - An overrange trip fixed in LED current sits at a held voltage of 1.46 V at slow_cold,
       which puts the hold-switch gate at 3.61 V.
     - major
     - The trip is a ramp-node voltage near 1.25 V from the guard's own bandgap, which does not
       scale with rppd.
     - ``guard_trip`` and ``stopped_clock_voltage``.
     - closed
   * - R15
     - A control bench that checks the held voltage against code x 4.0 mV fails on the clean
       design, which has about 2 % gain error at typ.
     - major
     - ``logic/control_bench.sv`` checks counts, phases, BUSY and dropped strobes, and the held
       voltage against the model's own endpoint line, with the nominal parameters of
       ``tests/cases/model_typical.txt`` (written by ``make model-parameters``).
     - ``logic_bench`` and ``logic_reset`` (logic bench), and the fault
       ``tests/faults/counter_code.patch``.
     - closed, 0 failures over 595 conversions and scans with held voltages at most 0.193 LSB
       from the line, 0 unknown outputs, and 599 failures with the counter fault
   * - R16
     - The plan's CPU budget left out several benches and came to about 385 CPU-minutes.
     - major
     - The budget starts from measured runs. Each cosimulated run stays under 10 CPU-minutes,
       and the model bench under 8 CPU-minutes a corner.
     - The bench times in the README, from each clean-clone run.
     - open, the clean-clone run of 422907e took 1 h 1 min and 396 ngspice CPU-minutes on 8
       cores, the model bench at most 377 s a corner and the chain's cosimulated decks at a 2 ns
       step limit (listed as ``ci_budget``)
   * - R17
     - After code 0 the driver's op-amp sat saturated low, so code 1 arrived 10 to 20 us late at a
       cold slow corner, and with mismatch its offset could swallow code 1.
     - major
     - The op-amp's input pair is eight 40 um2 units a side and its loads four 48 um2 units a side,
       which cut the offset sigma from about 2.8 mV (steps bench on the first op-amp, typ) to
       0.37 mV. A small pair against a replica of the sink holds the op-amp output about 0.15 V below the code-1 gate voltage at code 0, so
       the loop never saturates deeply and the sink passes only tens of nA there.
     - ``code1_step`` and ``code1_step_mismatch`` (steps bench, every corner and 30 mismatch
       samples at typ), and the stretch row ``code0_current``.
     - closed, code1_step at least 0.727 LSB (slow_cold), code1_step_mismatch at least
       0.762 LSB, code0_current at most 0.073 LSB over 30 samples
   * - R18
     - The chain read each code 3.5 to 4 us after its hold, so code 1 read 1.76 uA at typ against
       about 3.4 uA settled.
     - minor
     - The chain reads every code from 20 to 20.3 us after its strobe. The cosimulated decks keep
       ngspice's trtol at 7, so the longer run stays within 10 CPU-minutes.
     - ``function_typ`` and ``function`` (chain).
     - closed, function_typ 1.99 % at typ and function 18.87 % at fast_hot
   * - R19
     - On another machine of the same kind the clean-clone run took 35 minutes and 213
       CPU-minutes, and the chain timed out at all three corners.
     - major
     - The chain is a command bench that runs four cosimulated decks of two strobes side by side.
       Every bench has a time-out of about three times its longest measured run, and the settle
       and supply benches start their clock just before the release.
     - The clean-clone ``.ci/run`` and its bench-time table in the README.
     - closed for the time-outs, with every run under a third of its bench's time-out. Open for
       the CPU budget, since the run of 422907e took 1 h 1 min and 396 ngspice CPU-minutes on 8 cores
   * - R20
     - Every node that switches rail to rail was kicked 40 to 80 mV past a rail, so at VDDA 3.6 V
       terminal_voltage read 3.669 V.
     - blocker
     - The switching rail VSW (``switch_rail``) supplies every circuit that switches rail to rail,
       clamped near 3.1 V, and no PMOS well on VDDA faces a node near VSS (attempt 5 in
       ``doc/attempts``).
     - ``terminal_voltage``, ``powerup_voltage``, ``rail_level``, ``rail_level_low``,
       ``rail_start``, ``rail_margin`` and the crossings.
     - closed at the three corners and the five crossings, 3.600 V at fast_hot (devices across
       the supply pins)
   * - R21
     - The level shifters' thin-oxide pull-down drains reached 1.79 V at fast_hot as ``safe``
       released.
     - major
     - The enable device sits at the bottom of each pull-down stack, so the thin-oxide drain no
       longer floats under its channel charge.
     - ``lv_voltage`` and ``lv_voltage_powerup`` (stress and powerup benches).
     - closed, 1.334 V at fast_hot
   * - R22
     - function_typ read 4.49 % against 5 %, since the input pair and the wiring added about
       0.9 pF to the held node.
     - minor
     - The hold capacitor's units are 28.38 um a side, so the held node is 20.01 pF at typ with
       the input pair and the extracted wiring. The IREF pin voltage is unchanged.
     - ``function_typ`` (chain).
     - closed, 1.99 % at typ
   * - R23
     - The model's agreement could not see codes 0 to 4, and its code-0 pedestal (+0.444 mV at
       slow_cold) differed from the pedestal bench's (-0.161 mV).
     - minor
     - The model bench runs codes 0 to 4 on the transistors and compares steps. The model took
       code 0's pedestal while the driver still settled from a code-224 hold, so it now takes it
       from a rested code 0.
     - ``model_steps`` (model bench).
     - closed, at most 0.031 LSB (slow_cold)
   * - R24
     - The loop bench could repeat a failed measure's old value, and the pedestal bench took
       ramped codes at the drive edge.
     - minor
     - The loop and floor benches stop on a failed measure. The pedestal bench extrapolates
       each ramped code to the ramp's stop.
     - ``phase_margin``, ``floor_margin``, ``pedestal_spread`` and ``core_pedestal``.
     - closed
   * - R25
     - The op-amp's output floor closed a loop at code 0 that no row showed, and the LED flashed
       at up to 34 uA at the control's release after power-up.
     - major
     - The floor bench breaks that loop at code 0. A second pull-down holds the op-amp output at
       release until the lift has charged the Miller capacitor.
     - ``floor_margin`` (floor bench) and ``release_current`` (release bench, every LED case).
     - closed, at least 90.2 deg and at most 1.10 uA
   * - R26
     - An inset rail would starve the sink at VDDA 3.0 V.
     - major
     - VSW is a clamp, in dropout at VDDA 3.0 V, with 13.6 mV of dropout at slow_cold.
     - ``rail_level_low`` (stress bench, slow_cold), ``settle`` and ``fullscale``.
     - closed
   * - R27
     - The model bench's 320-count ramp reached the guard's window (1.352 V at fast_hot).
     - major
     - The block run stops at 262 counts, which still covers code 255.
     - ``dnl`` and ``model_agreement`` (model bench), and ``guard_trip``.
     - closed
   * - R28
     - A trip that forced only track, ramp and park would leave the LED above full scale for as
       long as the clock is stopped.
     - major
     - The trip forces rst and park high too, so the driver goes dark, and the control's own rst
       clears the latch.
     - ``stopped_clock`` (LED current during the stop at most 1 LSB).
     - closed, at most 0.154 LSB
   * - R29
     - A monitor enabled by the DIAG pin would read the second sample with DIAG gone, a 1.08 V
       pin cannot enable a comparator on VSW, and STATUS 0 would read as normal.
     - major
     - The control registers DIAG with the strobe and drives SCAN through a fifth level shifter
       that ``safe`` and the guard force off. STATUS 0 is no verdict, after reset and after a
       cut scan, and the steps count 400 on a 9-bit counter.
     - ``diag_verdict`` and ``diag_current`` (diag bench, each LED case and corner), the control
       bench's scan checks, and the fault ``tests/faults/monitor_swapped.patch``.
     - closed, no wrong verdict
   * - R30
     - Eighteen 8 uA copies on the reference input's gate line would take the reference loop's
       margin.
     - major
     - The reference input drives one cascoded copy into the distribution, whose own diode
       feeds the eighteen outputs.
     - ``array_reference_margin`` (refloop bench, the eighteen outputs loaded by channel biases).
     - closed, at least 66.4 deg
   * - R31
     - The hold switch's charge PMOS sees VSW on its gate while its source is on the boosted top
       plate, and diag_current must start after the scan's first reset.
     - minor
     - With VSW clamped near VDDA at 3.0 V the charge PMOS sees at most 0.4 V. diag_current
       starts at the end of the scan's first reset.
     - ``rail_level`` and ``terminal_voltage``, and ``diag_current`` (diag bench).
     - closed, diag_current at most 11.11 uA
   * - R32
     - The cosimulated chain stopped with a time step too small in the LED at code 192's hold
       edge at an sf corner.
     - minor
     - The sf corner is in ``make crossings`` with the chain. With the rail, the chain stops
       earlier there, at 7.25 us, as the supply monitor releases the forced state, and the chain
       and settle decks stop the same way at fast_hot_low and slow_fast_passives. Changes to the
       LED model, the monitor, the forcing and the solver moved these stops or let some runs
       through, but none removed them (design notes, Benches).
     - ``function`` and ``settle`` at the crossings (``doc/crossings.rst``).
     - open, the cause not found
   * - R33
     - ``make chain`` failed on a fresh clone, since it did not draw the hold core.
     - minor
     - Every make target that runs a bench builds the RTL and the layout first.
     - ``make test`` and ``make chain`` on a fresh clone with an empty HOME.
     - closed
   * - R34
     - ``rail_start`` compared VSW with itself 2 us later, so a rail stuck low read about 0 %.
     - major
     - The powerup run lasts 20 us past the last supply, the figure takes VSW there, and
       ``rail_settled`` bounds that level from below. The ``rail_start`` bench has its row,
       ``rail_current``.
     - ``rail_start``, ``rail_settled`` (powerup bench) and ``rail_current`` (rail_start bench).
     - closed, at most 1.83 % and at least 2.960 V, in all 36 runs
   * - R35
     - The chain took half of CI, and the cosimulated decks claimed a default abstol that the
       configuration does not set.
     - major
     - The decks set abstol 1e-13 where they describe it. ngspice's own CPU time, logged per run,
       shows the chain at 39.6 of 143.5 ngspice CPU-minutes (design notes, Benches).
     - The README's table of CPU time per bench.
     - open, listed as ``ci_budget``
   * - R36
     - The README held a placeholder and the review table figures of older runs.
     - minor
     - The README, datasheet and this table take their figures from one clean-clone run.
     - The clean-clone run's values against the documents.
     - closed
   * - R37
     - The forced state drew 91 uA from VDDA against 55 uA in a conversion, through the lift.
     - major
     - ``supply_reset`` reads a reset window, and ``rail_margin`` runs to 65 uA of load. The
       lift's enable is on after the release and in the supply monitor's safe state, and off in a
       reset that the control alone sets (design notes, Driver).
     - ``supply_reset`` and ``rail_margin``.
     - closed, 75.6 uA in reset against 75.8 uA in a conversion
   * - R38
     - A reset or a VDDD collapse while a code is lit was not simulated.
     - major
     - The stress bench ends one code-255 hold with RST_N and another with VDDD falling, in each
       LED case.
     - ``terminal_voltage`` and ``lv_voltage`` (stress bench).
     - closed, 3.600 V at fast_hot
   * - R39
     - VSW ripple of about 105 mV, judged by no row.
     - major
     - ``rail_ripple`` bounds the span of VSW over the stress run. A saturated op-amp still moves
       VSW by more than 50 mV, and four attempts on the rail are in the design notes (Switching
       rail).
     - ``rail_ripple`` (stress bench).
     - open, 161.9 mV at fast_hot with the corroded contact
   * - R40
     - The sink's gate margin at ss, -20 C and fast passives was put at 0.27 V.
     - minor
     - The loop bench measures it: the op-amp's highest output with the sink as its load, less
       the gate at 1.275 V on the held node.
     - ``gate_margin`` (loop bench), in CI and at the crossings.
     - closed, at least 0.60 V, and 0.58 V at slow_fast_passives
   * - R41
     - From a clone on a path with capitals the chain ran without its control.
     - major
     - The control is named by a lowercase path in each run folder, where the deck links it, and
       every cosimulated deck fails unless BUSY rises after each strobe.
     - A run of the chain and settle benches at typ from a clone under ``/tmp/CapsRun/SnoRamp``
       (function_typ 1.83 %, settle 13.35 us), and the tests of ``strobes_answered``. With
       DIAG and STATUS in the channel, ``make chain`` from a fresh clone under the same folder
       gave function_typ 1.99 %, as in CI.
     - closed
   * - R42
     - The release flash returned at fs, 3.0 V, 85 C and fast passives.
     - major
     - The flash came from the late pull-down letting go while the slow lift was on, the released
       op-amp lifting the floating held node, and the floor's level there. The lift now starts
       at the release and runs for 400 ns, so its charge goes into the Miller capacitor before
       the pull-down lets go (design notes, Driver).
     - ``release_current`` at ``fs_hot_low`` (``signoff sim sweeps/crossings.toml release
       --corner fs_hot_low``).
     - closed, 0.56, 0.73 and 0.88 uA there (normal, corrosion, open shaft)
   * - R43
     - Runs stopped with a time step too small naming the LED.
     - major
     - Counted over 30 mismatch samples at a 20 ns step limit, the stops come with the release of
       the forced state on a soft VSW, with or without the LED, and name a junction whose charge
       current ngspice's convergence test takes in (design notes, Benches). The benches keep
       their 5 ns step limit, and the supply monitor's delay buffer at 2 um let the channel with
       the array's bias through power-up at fast_hot. With the overrange guard the cosimulated
       decks stopped again at the monitor's release, and they now run at a 2 ns step limit
       (design notes, Overrange guard).
     - The crossings and the steps bench's samples.
     - open at the crossings, which have not run since; none of the last clean-clone run's
       runs stopped
   * - R44
     - A weak-inversion channel bias would miss its matching and pull full scale low.
     - major
     - The channel bias runs its diode and ramp copy at about 0.49 V over threshold, 396 um2
       each, with its diode cascoded to its copies' drain voltage (0.229 % over 200 instances).
       The channel takes its bias from it.
     - ``array_match`` and the channel's own rows.
     - closed, two channels matched to 0.416 % (1 sigma over 30 samples)
   * - R45
     - The drawn ramp mirror matched to 0.9 %.
     - major
     - Its units are 12 by 12 um, drawn again with the same common centroid.
     - ``signoff/hold_core.toml`` on the redrawn mirror, and 30 samples of the extracted ramp
       source alone at typ (0.26 % against 0.74 % before), and ``array_match``.
     - closed
   * - R46
     - The crosstalk deck would test the case with the least coupling.
     - major
     - A reference input on its own ground, VSSR, is built with the array's bias blocks. The
       crosstalk deck comes with the array.
     - ``array_crosstalk``, with the array.
     - open, the array is not built
   * - R47
     - The array bench would not fit CI's time.
     - major
     - As the plan says, with timing runs before the bench joins CI.
     - The array's timing runs.
     - open, the array is not built
   * - R48
     - The forced state would take the channel past 100 uA once biased from the array's blocks.
     - major
     - ``supply_reset`` reads a reset window. With the lift off in a reset the channel biased
       from the array's blocks draws less in reset than in a conversion.
     - ``supply_reset``.
     - closed, 75.6 uA in reset
   * - R49
     - Smaller points: the stress measurement skips the rail's substrate PNPs without saying so,
       ``scripts/chain.tcl`` has no tests, and the design notes quoted chain times from before the
       split.
     - minor
     - The chain's check that the control answered has its tests. The rest is not done.
     - The measurement's tests.
     - open
   * - R50
     - After a supply ramp of 100 us the guard's core stayed stuck, so the channel stayed dark.
     - blocker
     - The guard's start-up acts whenever its core current is missing.
     - ``guard_slow_start``, ``guard_slow_quiet`` and ``slow_powerup``.
     - closed
   * - R51
     - The datasheet's pedestal spread, code-0 current and DNL read as holding after any code.
     - minor
     - Each row names its conditions, and the text says how they change after a high code.
     - The datasheet.
     - closed
