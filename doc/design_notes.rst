Design notes
============

Each failure we met while building the channel and drawing its hold core, with its cause and the
fix. Figures come from schematic runs of the benches named, unless a note says otherwise.

Driver
------

Op-amp inputs swapped
   The first op-amp closed the loop with positive feedback. The input pair was wired with the
   held node on the side of the mirror diode. We swapped the pair's gates, so the held node
   drives the device whose drain is the first-stage output.

Sink too narrow
   A 400 um sink left only 36 mV of gate margin for 1.25 mA with 0.5 V across it at
   slow_cold. We widened it to 600 um, which needs 2.53 V of gate against 2.6 V of output swing.

Edge-triggered clamp lit the LED
   A clamp on LED_K that fired on a fast rise held the rupture case to 1.5 V, but with the
   normal LED it pulled the cathode down during the VLED edge and drove 0.5 to 0.7 mA through
   the LED. We replaced it with a 5 pF MIM capacitor on LED_K, which divides a VLED edge
   against the 10 pF of the rupture case, and kept the four-diode stack for the slow case.

Diode stack alone
   A stack stiff enough to take 50 uA below 3.6 V at slow_cold leaked too much at fast_hot.
   The stack now handles only the slow case and the capacitor takes the edge.

Sink gate pulled down directly
   The first safe path pulled the sink gate to VSS with an NMOS. The fast fall of the op-amp
   output kicked the first-stage output 0.49 V below VSS through the Miller capacitor, which put
   3.79 V across the input pair's drain and bulk (stress bench, typ). The safe path now lifts
   the first-stage output, so the second stage itself takes the output to VSS.

Miller capacitor kicked the sink gate at power-up
   Before VDDA rises, the sink gate floats near 0.2 V, coupled from the rise of LED_K. When
   safe rose near VDDA 0.9 V, lifting the first-stage output in a few ns kicked the sink gate
   to 0.57 V through the 2.4 pF Miller capacitor, and the sink passed 77 uA (powerup bench,
   fast_hot, VLED first). The forced state now shorts the Miller capacitor first, which turns
   the second stage into a diode that takes the output down, and a small pull-down then holds
   the output at VSS.

Light at release
   With the Miller capacitor shorted and discharged, the output followed the first stage up to
   its operating point at release and lit the LED (code0 bench, 0.26 LSB at typ). A weak lift
   on the first-stage output now stays on for about 300 ns after release.

Forcing made slow
   Slowing the forced state to about 70 ns cut the kick on the sense node at a reset, but the
   lift then acted before the short closed, and the power-up sink current came back at 17 to
   41 uA. The forced state stays fast.

VLED rising after VDDA flashed the LED
   With VDDA on, the held node at VSS and LED_K at 0 V, the sink cannot conduct, so the op-amp
   output rose to about 1.1 V. When VLED came up, the sink passed up to 0.2 mA until the loop
   recovered. The sink gate is now forced to VSS while rst and park are both high, which the
   control's reset and the supply monitor's safe state set.

Forced fall at every reset
   The first fix forced the sink gate down whenever rst was high, so also at the reset of
   every conversion. In the corrosion case the loop saturates with the gate near VDDA, and the
   forced fall put about 3 pC of sink channel charge onto the sense node, which dipped to
   -0.24 V (stress bench, fast_hot, 3.84 V across the park switch). A conversion's reset has
   park low, so the gate is no longer forced there and the loop follows the held node down at
   the op-amp's slew rate.

Code 1 late after code 0
   The reset and the hold switch leave code 0 about 0.4 mV below VSS, so the sink is off and
   the loop is open. The op-amp output fell until the drivers left saturation and the Miller
   capacitor charged with it, and code 1 had only its own 3.6 mV of input through a 27 uS pair
   to slew 2.4 pF back. At slow_cold code 1 stood 0.18 LSB above code 0 10 us after its strobe
   (steps bench). A small pair now compares the output with a replica of the sink's fingers at
   1/40 of the code-1 current density and feeds the first stage's diode side below it, which
   holds the output about 0.15 V below the code-1 gate voltage. Code 1 then stood 0.69 LSB
   above code 0 5 us after its strobe at slow_cold.

Offset swallowed code 1
   The 16 um2 pair and 8 um2 loads gave 2.8 mV of offset sigma, so in 10 of 30 samples at typ
   code 1 stood under 0.5 LSB above code 0 and in 8 it never appeared (steps bench). Eight
   40 um2 units a side near weak inversion and four 48 um2 loads a side at W/L 1/3 cut the
   sigma to 0.33 mV. The pair's gate-to-bulk capacitance adds about 0.4 pF to the held node,
   which lowers the gain by about 1.8 % (function_typ moved from 2.12 to 3.96 % on the
   schematic chain at typ).

Slope with the larger pair
   slope_supply rose from 0.009 % to 0.111 % at fast_hot, still well inside its limit. The
   larger input pair hangs about 0.4 pF of gate capacitance on the held node with its bulk on
   VDDA, so that capacitance moves with VDDA. We take this to be the cause and have not yet
   separated it by a run of its own.

Phase margin with the larger pair
   The larger loads put a mirror pole near 4 MHz, and with gm tripled the margin fell to 51 deg
   at fast_hot (loop bench). A 3.6 pF Miller capacitor and a 30 kOhm null resistor, over twice
   1/gm of the second stage, brought it to 84 deg.

Release pulse at every conversion
   Reset rises as park falls at each conversion's start, and their 1 ns overlap pulsed the
   forced state. The short dumped the Miller capacitor onto the output, which lifted the sink
   gate 70 mV and lit 1.2 uA for microseconds at code 0 (code0 bench, typ). Long NAND
   pull-downs filtered the pulse, but their gate edges kicked the middle node 0.6 V below VSS,
   4.31 V on the stress bench at fast_hot. A minimum NAND with 55 fF on its output, then
   50 kOhm and 0.1 pF, leaves a 0.16 V dip and keeps the stress figure at 3.653 V.

Light at release after power-up
   With the floor, the first stage output sits lower in the forced state, and at the control's
   release after power-up the sink passes up to 34 uA for about 20 ns (code0 bench, typ). The
   first cut passed 67 uA there. No row covers this release yet.

Reference input
---------------

Cascode line moved with VDDA
   The cascode diode of the copies was fed from a current that followed VDDA, so the pin moved
   6 to 13 mV from 3.0 to 3.6 V. The replica's drain now hangs on the PMOS diode that feeds the
   cascode diode, and that PMOS pair is long (8 um).

Impact ionisation in a test load
   With a single diode as the ramp copy's load, the copy's cascode had about 2.4 V across it and
   its bulk current added 0.05 % at 3.6 V. The real cascoded mirror input keeps it near 1.6 V,
   so the reference benches load the copies with cascoded loads.

Slow recovery at slow_cold
   The pin took 17 us to come down at slow_cold, because the compensation capacitor limited the
   slew of a 0.27 uA tail. We moved to a strong-inversion pair with a 1.6 uA tail, dropped one
   diode from its bias string and added a source follower that lifts the gate line at start-up.

Supply monitor hysteresis
   A 20 us VDDD ramp showed 0.15 V of apparent hysteresis. It was the lag of the detector node,
   which the 80 nA load swings by 3 V. The DC hysteresis is 20 to 40 mV.

Hold core
---------

Mirror input too low
   With the cascodes' bulks on VDDA, the mirror input sat at 0.41 V at slow_cold, near the
   0.3 V compliance of the reference copy. Each cascode's bulk now sits on its source, which
   raises the input to 0.87 V.

Guard node kicked below VSS
   With fast level-shifter edges, the inverter on the hold switch's gate took its output 0.25 V
   below VSS. A 55 fF MIM on that node cut this to 0.06 V.

Bottom plate kicked by trackb
   The switch that took the boost capacitor's bottom plate to VSS on trackb threw the plate to
   -0.23 V whenever track rose. The guarded clear already covers either order of track and
   trackb, so we removed that switch.

Layout of the hold core
-----------------------

Empty via stacks
   The kit's ``via_stack`` PCell wants integer via counts. Given strings it drew an empty cell and
   KLayout went on without a word. The script's ``device`` helper now refuses a PCell that drew
   nothing.

Wire loads in the drawn schematics
   LVS refused the estimated ``Cw_*`` capacitors as ideal elements. The drawn cells dropped them,
   and ``hold_core.sp`` keeps only the wires between the cells, from the floorplan.

Wells of the ramp source
   Each PMOS body net has its own well (R12). The rule deck grows a buried layer 1 um inside
   every well wider than about 3 um, and ``ntap1`` draws its own, so the PCells' separate wells
   left notches of the same net under 1.5 um (NBL.b) and wells of different nets too close
   (NBL.d). We draw one NWell rectangle a body net, wells of different nets 3.3 um apart, and the
   wells and thick-oxide areas 0.62 um past every tie (NW.e1, TGO.a). One ThickGateOx area
   covers each device row, which closed the gaps between the PCells' own (TGO.b, TGO.e).

Latch-up spacing of the input cascodes
   The 44 um cascode device, tied at one end, had its middle 22 um from a tie against 20 um
   (LU.a). A tie strip now runs along the top of its well.

Least metal areas
   Single-cut via stacks left pads of 0.06 um2 on the metals between (M1.d to M4.d). The ``via``
   helper pads each of them to the least area. In the hold switch a Metal1 to Metal3 stack left a
   lone Metal2 of 0.058 um2, and a 2 x 2 stack's Metal1 stood 10 nm past a 0.6 um rail (M1.b),
   so the rails are 0.7 um tall.

MIM spacing
   The TopVia2 cuts on the hold capacitor at 1.5 um pitch left 0.6 um of space against 1.06 um
   (TV2.b), so they sit at 2.0 um pitch. The cmim PCell insets its TopMetal1 plate by a different
   amount at each size, so the hold switch's small capacitors stood 1.4 um apart at the plates
   against 1.64 um (TM1.b). They are 1.5 um apart at the MIM edges, with a Metal5 strip joining
   their bottom plates, and the boost capacitor's top-plate tab lines up with the plate's edge
   (TM1.a).

Merged via stacks
   The ramp source and hold switch were drawn apart and joined into one script. The joined
   ``via`` helper first set the TopVia1 counts of a stack as well as its lower vias, which grew
   the hold switch's 2 x 2 stacks to TopMetal1 and broke TM1.b three times. It sets only the
   lower counts now, and the joined hold switch matches its first drawing shape for shape.

Bottom plate below VSS on the extracted switch
   With the hold switch extracted, the stress bench's worst pair moved to the clear device of the
   boost capacitor's bottom plate. The plate dips about 70 mV below VSS as a reset starts while
   the device's gate is at VDDA, 3.669 V at fast_hot, where the schematic's worst pair was a
   level shifter's at 3.653 V. We have not yet found the coupling that moves the plate. The row
   stays open with the other overshoots at VDDA 3.6 V.

Level shifter
-------------

Enable gate kicked over VDDA
   The device that opens each pull-down while set or clear forces the latch sat above the
   cascode. The latch edge kicked its gate 0.3 V above VDDA through the gate capacitance, which
   put 3.90 V across the force inverter's PMOS (stress bench, fast_hot). The enable device now
   sits under the cascode, where its drain swings less than VDDD, and the force inverters are
   four times stronger.

Switch edges
   The level shifters' sub-ns edges kicked the hold switch's gate, the boost bottom plate and
   the ramp node 0.1 to 0.14 V past the rails through gate overlap and channel charge. Track,
   trackb, park and parkb now reach those switches through an RC of about 2 ns, which cut the
   kicks to 0.03 to 0.05 V. Trackb's RC is twice as long, so the boost capacitor's bottom plate
   reaches the ramp node before the gate connects to the top plate, which kept the bottom
   plate from dipping 60 mV below VSS at the start of a reset. Weaker level-shifter output stages were tried too, and raised
   their own overshoot to 3.73 V, since a weak driver holds its output less firmly against its
   input edge.

Terminal voltage at fast_hot
   At fast_hot VDDA is 3.6 V, so a full-swing node a few millivolts past a rail already breaks
   the 3.6 V limit. After the fixes above the stress bench reads 3.653 V there in every LED
   case, set by the park level shifter's force inverter, whose output is kicked 53 mV above
   VDDA when park rises. Latch and output nodes of the level shifters and the supply monitor's
   stacked node overshoot by 30 to 50 mV on their own edges, which no sizing we tried removed.
   The row stays open, and the four attempts are recorded in ``doc/attempts``.

Benches
-------

Cosimulated runs too slow
   At reltol 1e-4 the cosimulated chain took 14 CPU-minutes at typ, against 8, because every
   clock edge through the kit buffers cuts the time step. The three cosimulated decks now set
   reltol to 1e-3 and abstol and chgtol to ten times their defaults. The chain took 3.4
   CPU-minutes at typ then, and its six currents moved by at most 0.01 uA.

Chain read before settling
   The chain averaged each code's LED current 3.5 to 4 us after its hold, where code 1 read
   1.76 uA at typ against about 3.4 uA once settled. Each code is now read from 20 to 20.3 us
   after its strobe, the settling time the specification allows, which makes the run 131.3 us
   long. The bench clock starts half a microsecond before RST_N is released.

Trtol lowered by the cosimulation
   The longer chain took 977 s at fast_hot, past the 10 CPU-minutes we allow a run. ngspice
   lowers trtol from 7 to 1 in any circuit that holds an XSPICE device, and almost all of the
   time went into the steps around the clock edges (79 s for 12 us with the clock running, 14 s
   with it stopped). The cosimulated decks set ``xtrtol`` back to 7, and the chain then took
   431 s at fast_hot with its six currents within 0.05 uA of the run at trtol 1. Raising xtrtol
   to 15 or 30 saved nothing, since the steps then follow the clock's breakpoints. With the
   larger op-amp the clean-clone run took 612 s at slow_cold, so the clock now starts at 7.5 us
   and each code is read for 0.3 us, and the run took 542 s there. A later clean-clone run of
   the same revision took 678 s, so the chain still needs a cheaper form, for example its six
   codes split over two processes.

Operating point of the whole channel
   The operating point of the powered channel, with the level-shifter latches and the
   reference loop, failed in 2 of 12 fullscale runs and 1 of 30 code0 samples, and fell back to
   ngspice's transient start in the others. The whole-channel benches now raise the supplies
   and the bench reference in their first microsecond, and the channel powers up through its
   supply monitor.

Two transients in one deck
   A measure of the first transient is gone from the current plot after ``reset``. The
   fullscale bench names it by its plot (``tran1.iled_point``) and the slope bench keeps it in
   a variable.

Parameters used only in ``.if``
   signoff checks that a deck uses each parameter that a row sets, and does not look inside
   ``.if`` lines. The LED model now takes its case as an instance parameter, ``state={ledcase}``,
   and the powerup bench writes its supply order into the source times.

Model
-----

The model bench (``model/bench.tcl``) runs one block run of the channel with PWL-driven switches
at its corner, writes the model's parameters from it, runs the model over every code in Icarus
and runs five codes on the transistors. Its figures here come from
``signoff sim signoff/snoramp.toml model`` at the corner named, with the hold core extracted.

Edges integrated under the new switch state
   The first model moved its held node on a fixed tick and let each delayed switch edge change
   the state at once, so the part of a tick before an edge ran under the state after it. With a
   10 ns tick code 1 held 0.08 mV more than with a 1 ns tick, which is 1 ns of ramp. Each edge
   now brings the held node up to its own time under the old state before it acts, and the two
   ticks then agreed within 10 uV at codes 0, 1, 254 and 255 (model sweep with a hand-written
   parameter file).

Code 0's hold step spread over the low codes
   The pedestal table first held code 0's hold step (+0.19 mV at typ, where no ramp count runs
   and the steering pair never moves) beside the ramped codes' (−0.12 mV at code 32). Between
   them the model gave code 1 a step of about +0.18 mV and held 0.29 mV above the transistors.
   Code 0 now has its own parameter, ``pedestal_zero``, and the table holds ramped codes only.
   Code 1 then agreed within 0.013 mV, and the model's DNL at typ went from 0.016 to 0.097 LSB,
   which is the transistors' own short step from code 0 to code 1.

The reset depends on the code before
   In the five-code transistor run each conversion follows the one before after 1.2 us of hold,
   while the driver is still settling. The level after reset then fell from −0.22 mV (after
   code 1) to −0.40 mV (after code 192), and the first 20 counts of the code-255 ramp lost
   0.62 mV against the block run's ramp. The model keeps no memory of the code before, so this
   is its largest difference from the transistors, 0.20 LSB at code 255 at typ. We left it, since
   it is well inside the 1 LSB of model_agreement.

Icarus and the parameter reader
   ``table`` is a keyword, and a ``case`` on a string compared operands of different widths in
   vvp at run time. The reader uses ``lookup`` and a chain of string compares.

A plain switch stalls only the last codes
   With the boost capacitor's bottom plate on VSS (``tests/faults/plain_switch.patch``) the
   switch gate stays near 1.76 V at fast_hot, the ramp source leaves its compliance near code
   235, and code 255 holds 31.6 mV (7.5 LSB) low (pedestal bench at fast_hot on a patched copy).
   The local slope falls to 0.48 of the clean one only over codes 248 to 254, so the model's DNL
   on the patched copy is 0.570 LSB against the 0.5 LSB limit, and its INL 7.18 LSB. The catch
   is narrow but holds with fixed seeds, and no single slip in the drawn cells that we tried (a
   boost capacitor of a tenth of its area, the park switch's PMOS gate on the wrong line) moved
   the top codes more. Turning the boost reference into one diode stops the ramp at every code
   at fast_hot, which fails far more than the model.

Control
-------

A strobe high through a reset started a conversion
   The strobe synchroniser was reset to zeros, so a STROBE still high when RST_N was released
   looked like a rising edge and started a conversion. It is now reset to ones, so a level is no
   edge. A strobe then counts only once it has been seen low at a clock edge after the release,
   which is the third edge after RST_N rises. The control bench holds a strobe high through a
   reset and checks that nothing starts, and with the old reset that check failed.

Control flow
------------

The control goes through the stock OpenROAD flow on sg13g2_stdcell at 20 MHz, by
``tclsh flow/run.tcl`` (``make flow``, or the flow bench of ``signoff/snoramp.toml``). The die
is 141.12 by 147.42 um, with a core of 100.8 by 102.06 um (27 rows), the smallest that the
platform's power ring takes. The routed block holds these cells, by the flow's final report.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area
   * - Registers (sg13g2_dfrbpq_1)
     - 31
     - 1519 um²
   * - Combinational gates and inverters
     - 100
     - 1007 um²
   * - Clock buffers and the tree's dummy load
     - 10
     - 136 um²
   * - Port, fanout and hold buffers
     - 44
     - 528 um²

The cells fill 31% of the core. After the tree, 14 endpoints missed hold by up to 0.33 ns, the
worst at the code register's inputs, and the repair after the tree put in 23 hold buffers.
The whole run took 78 s on 2 cores, with the DRC deck and both timing sessions. OpenSTA reads
the routed netlist with the flow's extracted parasitics, one corner in each session, with 5%
derate early and late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 9.633 ns
     - 9.850 ns
   * - Hold slack
     - 0.394 ns
     - 0.107 ns

Setup is worst on the 10 ns bound of RST_N and STROBE to their first register. Detailed
routing, the antenna check, the electrical rules of the final report and the kit's DRC deck
without its chip-level density rules found no violation. These figures come from the flow bench
of the clean-clone ``.ci/run`` whose figures the README gives.

Core corner off the row grid
   A core whose lower edge sat at 20.16 um is not a whole number of the 3.78 um rows, so the
   floorplan moved it to 22.68 um (IFP-0028). The core's corner now sits at 22.68 um, six rows
   up, and the die top at 147.42 um.

A driver without parasitics
   ``report_parasitic_annotation`` counted the clock tree's dummy load ``clkload0``, whose output
   drives no net, as a driver without parasitics, and the timing script stopped on it. The script
   now counts only unannotated drivers of a net.

Density rules on the bare block
   The platform's KLayout deck gave 15 errors on the routed block, all global or windowed density
   rules, because the block has no fill. They are rules of the whole chip, met after its fill, so
   the flow script runs the deck with ``densityRules=false``, which gave no error.
