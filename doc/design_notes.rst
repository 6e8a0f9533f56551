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
   release after power-up the sink passed up to 34 uA for about 20 ns (code0 bench, typ). In the
   forced state the short ties the first-stage output to the op-amp output through the null
   resistor, so it sat at 0.86 V, under the level where the drivers carry the 20 uA source, and
   the pull-down took that current. Opening the short and the pull-down together let the source
   lift the sink gate to 0.65 V for about 20 ns (26 uA on the release bench at typ). A second
   pull-down, driven by the inverted late release, now holds the output for about 160 ns, while
   a stronger lift (about 40 uA) charges the Miller capacitor by about 1 V, so the drivers carry
   the source current when the output is let go. The release bench then read at most 1.18 uA at
   every corner and LED case (release_current).

Light at release at the fs crossing
   At fs transistors, VDDA 3.0 V, 85 C and fast passives (``fs_hot_low`` in
   ``sweeps/crossings.toml``, ``signoff sim sweeps/crossings.toml release --corner fs_hot_low``)
   the release bench read 8.99 uA with the normal LED, 2.05 uA with corrosion and 13.5 uA with
   the open shaft. We found three parts to it. The second pull-down lets go at mid-rail of the
   late release while the slow PMOS lift is still on, and the rest of the lift's charge reaches
   the output through the Miller capacitor (the gate rose to 0.47 V and the LED passed 9 uA
   130 ns after the release). The released op-amp then kicks the floating held node from -0.18
   to +0.77 mV through the input pair's gates, since the reset switch opens with the control's
   release and the first conversion comes later, and at this corner the floor itself holds the
   gate where the sink passes 2 to 4 uA. A late-release inverter with a strong PMOS and a weak
   NMOS, so that the pull-down lets go only as the lift turns off, brought the corner to 6.47,
   1.96 and 9.56 uA and met the row at the three corners of CI. With the ramp mirror drawn
   again as well, though, the clean-clone run stopped every PWL-driven bench at fast_hot at
   3.32 us with a time step too small, in power-up, while either change alone let the steps
   bench through there. The inverter is as before, and ``release_current`` at that crossing
   stands in ``signoff/pending``. With the lift halved for the reset current (next note) and the
   channel biased through the array's blocks, the corner read 13.6, 2.61 and 21.0 uA.

   The lift as it now stands (next note) starts only at the release and runs for about 400 ns,
   so at the release the first stage's output starts from the forced level and the lift's whole
   charge goes into the Miller capacitor before the second pull-down lets go. With a 200 ns
   window the LED passed 6.19 uA at fast_hot, and with 400 ns the release bench read 0.874 uA at
   typ, 1.10 uA at fast_hot and 0.632 uA at slow_cold, and 0.56 to 0.88 uA over the three LED
   cases at ``fs_hot_low``.

Lift through the forced state
   The lift stayed on for the whole forced state, and there it raised the first stage's output
   above the pair's tail, so the input pair ran backwards and its 34 uA went into the mirror's
   diodes. The channel drew 90.9 uA from VDDA in reset against 55.2 uA in a conversion (supply
   bench, typ), and VSW fell by about 95 mV each time RST_N or VDDD fell (stress bench, typ).
   A PMOS in series with the lift, gated by hold, kept the lift to the time after release, but
   the cosimulated supply deck then stopped at typ at 5.12 to 5.18 us with a time step too
   small, as the supply monitor's delay edge rose in power-up. It stopped there with the
   switching rail as it is and with a stiffer one, with the enable smoothed by 100 kOhm and
   0.3 pF, and with the lift halved (5.14 us). Keeping the Miller short only for the first
   200 ns of the forced state saved 2 uA, and a lift half as wide with twice the delay brought
   the reset current to 93.8 uA with the array's bias, but that channel stopped in the
   clean-clone run (Bias from the array's blocks). The enable now has a second PMOS in
   parallel, on while the supply monitor's ``safe`` is high, so the lift runs through the
   monitor's safe state at power-up as before and is off in a reset that the control alone
   sets. The channel then drew 74.8 uA in reset against 75.1 uA in a conversion (supply bench,
   typ, with the array's bias). A fall of VDDD still sets the monitor's safe state and so
   still turns the lift on.

Second stage on the switching rail
   With its source on VSW, the second stage took its bias from a PMOS diode on VDDA, which sets
   the wrong current while VSW sits up to 0.5 V below VDDA. The source is now ten 4/2 um units on
   VSW, biased by a diode on VSW that two of the reference's 1 uA units feed through a cascode.
   The input and floor pairs' wells moved from VDDA to VSW, not to their own sources, because
   without the body effect the tail would fall below the first-stage output for inputs near
   VSS. The pair then adds 404 to 432 fF to the held node at typ, 1 to 4 % more than before.

NAND fed from shifters on another rail
   With the NAND on VSW and the rst and park level shifters still on VDDA, park_high arrived at
   3.6 V and kicked the NAND's middle node 46 mV below VSS when rst_high fell (3.646 V, stress
   bench, fast_hot). A wider lower device only moved the worst pair to the PMOS. The overshoot
   went with the shifters' move to VSW.

Floor loop without a crossover
   At fast_hot the op-amp output's lowest level (0.24 to 0.27 V) lies above the floor's
   reference (0.22 V), so the floor never engages, and its loop gain stays at or below -31 dB
   at every frequency. The floor bench takes such a level as 180 deg only after a checked
   maximum of the loop gain shows it under 0 dB, and prints that it did so.

Reference input
---------------

Input pair's wells on VDDA
   The amplifier's input pair had its wells on VDDA while its gates sit at the pin voltage, so
   each saw 3.47 V from gate to bulk at fast_hot. The wells now sit on the pair's tail.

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

Bias from the array's blocks
----------------------------

The array's bias blocks are built: the reference input on its own ground VSSR with a single
cascoded 8 uA copy, a distribution of eighteen cascoded PMOS copies of 8 uA, and a channel bias
that turns one copy into the channel's ramp, op-amp and boost references and its nbias and ncas
lines. The channel is built from them. At typ, before the lift's gate, the rows held (function_typ,
code1_step, fullscale, supply_current 75.0 uA), and two channels' held code 255 matched to 0.42 %
(1 sigma over 30 samples, with the 12 um mirror). The channel bias's diode and ramp copy run at
about 0.49 V over threshold (18/22 um, 396 um2) with the diode cascoded to its copies' drain
voltage, which gave a ramp copy sigma of 0.229 % over 200 instances, and the distribution's copies
matched to 0.13 to 0.14 %.

Stops with the array's bias
   In the clean-clone run of the channel built from these blocks, the chain's four decks and the
   settle bench at fast_hot (at 3.32 us) and one fullscale run at typ (at 5.42 us) stopped with
   a time step too small during power-up, as in the note on the forced state's release, and the
   blocks left the channel for a while. With the lift gated (Driver) the chain's decks and the
   settle bench at fast_hot stopped again at 3.3225 us, the same instant, which is the start of
   the supply monitor's ``delay_done`` edge. We tried four changes to the monitor on the settle
   deck. 0.2 pF more on ``safe`` let fast_hot through but stopped typ at 5.22 us, and a weaker
   NAND or a stronger delay buffer still stopped at fast_hot. A delay buffer of 2 um in place of
   0.45 um, whose edge is slower, let the settle deck through at the three corners, and it stays.
   A step limit of 2 ns in place of 5 ns let the run through as well, but costs CPU time in
   every whole-channel bench.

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

Hold capacitor sized for the whole node
   The 16 units of 1.25 pF left the held node at 20.58 pF at typ with the hold switch, the
   reset switch, the op-amp's input pair and the extracted wiring, read from the ramp current
   and the held node's slope over 200 counts of a block run. The units are now 28.38 um a side
   (1.21 pF), and the same run read 20.01 pF.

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

Wells on the switching rail
   The park PMOS moved from the mirror row's VDDA well to a well of its own on VSW. Placed at the
   1.8 um well spacing, it broke NBL.c, the least p-well width of 3.2 um between wells of
   different nets, since the deck grows a buried layer under both. It now sits 3.36 um below
   the mirror row, with the park NMOS moved down with it. Its VSS line first touched the
   capacitor's VSS line in Metal3 and left a notch (M3.b); the two are now apart and joined by
   the VSS riser. In the hold switch the guard inverter's PMOS left the boost reference's well
   for a VSW well at the row's right end, 1.98 um from the top-plate well.

Bottom plate below VSS on the extracted switch
   With the hold switch extracted, the stress bench's worst pair moved to the clear device of the
   boost capacitor's bottom plate. The plate dips about 70 mV below VSS as a reset starts while
   the device's gate is at VDDA, 3.669 V at fast_hot, where the schematic's worst pair was a
   level shifter's at 3.653 V. We have not yet found the coupling that moves the plate. The row
   stays open with the other overshoots at VDDA 3.6 V.

Ramp mirror of 12 um units
   The mirror's 4/4 um units matched to about 0.9 % of current, and two channels would differ by
   1.4 to 1.7 %. Each unit is now 12/12 um, drawn as two halves of 6/12 um (two fingers of
   3 um) turned across the row, in the same order as before (dummy, input halves A to E, the
   output's two halves, E to A, dummy). Poly fills the gaps to join the gates, and a contact in
   each gap beside an input half ties its gate to its drain. The first DRC run failed with 14
   latch-up errors (LU.a, no P+ more than 20 um from a tie), so the row has a well tie below and
   above it. The cell grew from 1775 to 3611 um2, upward only, and the core's box from 186 by 240
   to 186 by 253 um. In a run of the extracted ramp source alone over 30 fixed-seed samples at
   typ, the output's sigma against a fifth of its input fell from 0.74 to 0.26 %.

Two builds of the layout at once
   With the plain-switch patch planted twice, against dnl and against top_codes, the faults
   check built the two copies' layouts at the same time, and one build stopped with "No such
   file or directory: '/tmp/rfnmosHV_code_pre.py'" (clean-clone run of c0d7bbf). The kit's PCell
   library writes that file in the temporary folder as it loads and removes it after, so two
   builds remove each other's. Two builds started together failed in 1 of 4 tries here. ``make
   layout`` now gives the script a temporary folder in its own build folder, and 3 of 3 pairs
   of builds in two copies at once then passed.

Level shifter
-------------

Enable gate kicked over VDDA
   The device that opens each pull-down while set or clear forces the latch sat above the
   cascode. The latch edge kicked its gate 0.3 V above VDDA through the gate capacitance, which
   put 3.90 V across the force inverter's PMOS (stress bench, fast_hot). The enable device then
   moved under the cascode, where its drain swings less than VDDD, and the force inverters are
   four times stronger.

Thin-oxide drain lifted by the enable device
   Under the cascode, the enable device's channel charge went into the floating node between
   it and the thin-oxide input device when the safe state released, and lifted that drain to
   1.79 V at fast_hot (stress bench, 1.2 V devices). The enable device now sits at the bottom of
   each stack, with its source on VSS, and the thin-oxide device between it and the cascode. The
   largest thin-oxide pair then fell to 1.33 V, set by the input inverter at VDDD 1.32 V.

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

Switching rail
--------------

The rail (``circuits/switch_rail.sp``) is a PMOS pass device driven by a low-gain error
amplifier, which compares 5/13 of VSW with a bandgap reference built on the kit's substrate
PNPs. Its failures, from its own ``rail_start`` and ``rail_loop`` benches unless a note names
another.

Start-up released too early
   The start-up first sensed the core's NMOS diode voltage, but the core has a second, nearly
   stable state with the emitters near 0.5 V and a few nA, at a similar diode voltage. It now
   compares a copy of the core current with the leaker's current.

Leakers and injector
   A PMOS leaker with its gate at VSS drew 0.23 uA even 200 um long, so the leakers are gated
   by VSW and by the pass gate and are off in operation. An injector gated by VSW kept feeding
   the core while VSW lagged, the reference ran high and VSW followed VDDA to 3.59 V. A kick
   device that the current comparison cuts off took its place.

Core started late
   With long devices in the core the gate line was slow, and the core started only at VDDA near
   3.2 V. Shorter copies start in time, and only the core itself kept 2/8 um PMOS and 8/8 um
   NMOS for matching.

Stuck state in the operating point
   The operating point found the core off with VSW at VDDA, the pass gate floating low and the
   VSW-gated leaker off (rail_loop). The second leaker, on the pass gate, removes that state.

Nodes kicked below VSS
   The start node went below VSS through the leaker gates on VSW edges, and the dump gate
   through the mirror's swing, each under a PMOS whose well is on VDDA (3.601 V). Diode floors
   hold both off VSS.

Overshoot on the supply ramp
   A fixed 0.4 uA pull-up on the pass gate let VSW reach 3.58 V on a 1 us ramp to 3.6 V. A boost
   that copies twice the amplifier's feedback side replaced it. The reference's PMOS gate line
   lags VDDA on the ramp, so the copies ran high and VSW reached 3.45 V with no load, and 55 fF
   on the reference rides that out while it still settles within 2 us at slow_cold. With no load
   only the divider discharged the overshoot, over tens of us, so a dump turns on about 0.1 V
   above the level and is off in regulation.

Phase margin at full load
   The margin was 47 deg at 30 uA, set by the amplifier's output pole. A gain resistor of
   0.75 MOhm in place of 1.2 MOhm and smaller mirror and boost devices brought it to 60 deg at
   the worst corner, at the cost of about 100 mV of load regulation. A Miller capacitor from VSW
   to the pass gate lowered both the margin and the overshoot limit and was dropped.

Offset of the bandgap
   The amplifier and divider multiply the bandgap's offset about 25 times into VSW. With the
   first core, 30 fixed-seed mismatch samples at tt and 3.6 V gave a clamp sigma of 84 mV, and
   with the larger core 42.5 mV (3.08 to 3.24 V). No row covers the clamp's mismatch yet.

VSW lagged VDDA in the channel
   On the whole channel's powerup bench the pass gate rode up with VDDA through its own
   capacitance before the reference and the amplifier ran, so VSW stood at 0.51 V with VDDA at
   3.0 V. The safe state's logic on VSW was then unpowered while the op-amp's first stage on VDDA
   ran, the sink gate floated to 0.36 V and the sink passed 8.2 uA with VLED first (fast_hot).
   A diode-connected NMOS from VDDA to VSW now holds VSW within one body-biased threshold of
   VDDA from the start, and is off in operation. The powerup current then read at most 2.14 uA.

Pass gate past VDDA
   With VSW up early, the pass gate passed VDDA by 0.4 mV where the supply ramp stops, across the
   follower whose drain sat on VSS (3.6004 V, powerup bench, fast_hot). A diode now keeps the
   follower's drain off VSS.

Ripple over the stress run
   VSW spans up to 165.3 mV over the stress run at fast_hot with the corroded contact, against
   the 50 mV of ``rail_ripple``. The rail's closed-loop output resistance is about 1.6 to
   3 kOhm, so each load step of the forced state's lift or of a saturated op-amp moves VSW by
   tens of mV. We tried four changes at fast_hot with corrosion, on the stress bench.

   .. list-table::
      :header-rows: 1
      :widths: 70 30

      * - Change
        - Ripple (mV)
      * - none
        - 165.3
      * - A: gain resistor twice as long, 100 pF of MOS decoupling on VSW
        - 96.4
      * - B: A with the lift gated off in a reset
        - 91.2
      * - C: gain resistor twice as long, 140 pF of MOS under the MIM, the lift gated
        - 82.9
      * - D: gain resistor three times as long
        - 74.2

   C kept ``rail_margin`` at 60.8, 55.0 and 65.8 deg (typ, slow_cold, fast_hot), while D fell
   to 46.3 deg at typ and 39.4 deg at slow_cold, under the row's 50 deg. With C, the gated lift
   and the array's bias the stress run read 49.3 mV with the normal LED and 85.4 mV with
   corrosion, but the rupture case stopped with a time step too small at 30.00003 us, naming
   the rail's PNP. The rail is unchanged, and ``rail_ripple`` stands in ``signoff/pending``
   with these attempts and the figure of the clean-clone run.

Overrange guard
---------------

The guard (``circuits/overrange_guard.sp``) compares the ramp node with a bandgap voltage of its
own near 1.25 V and latches a trip. Its core runs on 0.1 uA with 24 substrate PNPs against one,
and a copy of the core current through an rhigh resistor on a third PNP makes the threshold, so
the threshold holds its ratio of resistors across the passive corners. Its failures, from its own
``guard`` bench.

Core in its low state
   The core has a second, nearly stable state at a few nA. In a run of the guard alone with
   ``safe`` held low, so that the start-up never acts, the threshold stood at 0.02 to 0.03 V at
   typ, slow_cold and fast_hot. A leaker lifts a start node unless a copy of the core current
   holds it down, and a kick device then pulls the PMOS gate line into the NMOS diode. At first
   the leaker and the kick acted only while the supply monitor's ``safe`` was high, which left
   the core stuck after a slow supply ramp (below).

Leaker's gate kicked the start node
   With the leaker switched at its gate, its 175 fF of gate kicked the start node to VSW. Its
   gate stays on VSS, and the leaker is no longer switched at all.

Kick device at 3.61 V
   As VSW rose, the leaker's forming channel took charge from the start node, which went 0.3 V
   below VSS while the gate line rode up with VDDA, and the kick device saw 3.61 V at fast_hot. A
   cascode with its gate on VSW keeps the gate line off it.

Threshold below VSS
   As the gate line fell at start-up, the threshold copy's channel formed and took charge from the
   threshold node, which dipped 18 mV below VSS with its source at 3.6 V. A floor device lifts
   the threshold while the start node is high.

Latch woke tripped
   The latch wakes in either state as VSW rises, and the comparator's output is not defined
   before its bias has started. In the model bench's block run, whose switch lines stay low
   through power-up, the latch woke tripped at typ and kept rst_high forced until the first
   reset, so the first rst edge was no edge and the delay measurement stopped the bench. An NMOS
   now clears the latch while the supply monitor's ``safe`` is high, which every power-up
   passes through. The trip's own forcing never reaches it, so a trip still holds until the
   control's next rst.

   With that NMOS, the settle, supply and chain decks at typ and fast_hot stopped with a time
   step too small at the monitor's release (5.27 and 3.36 us), and so they did with a PMOS on
   ``safe_bar`` in its place and with reltol 1e-4 in the cosimulated decks. Without any clear
   the settle deck passed at typ and fast_hot but stopped at slow_cold at 7.79 us. A step limit
   of 2 ns in the cosimulated decks let the settle deck through at typ and fast_hot with the
   clear, in 262 and 278 CPU-seconds against 203 and 194 for the 5 ns limit without it, so the
   cosimulated decks now run at 2 ns. The model bench takes its delays from its second
   conversion, since the first, long ramp reached the guard's trip at fast_hot in the faults
   check's copy with a plain hold switch.

Start node below VSS when VDDD falls
   In the clean-clone run of 4febd55 the stress bench's largest pair at typ was 3.523 V, against
   3.300 V before the guard, across the guard's start-up leaker from its start node to VSW at
   62.8 us, as VDDD fell and the safe state switched the leaker on again. Since the leaker is no
   longer switched (below), the largest pair at typ is 3.300 V again, the rail's bypass across
   the supply pins, and 3.146 V at slow_cold (``signoff sim`` of the stress bench at the three
   corners).

Core stuck after a slow supply ramp
   The supply monitor releases ``safe`` 2 to 6 us after VDDD passes its threshold, whatever
   VDDA and VSW are then, and the start-up acted only while ``safe`` was high. With VDDA and VDDD
   rising together over 100 us, ``safe`` fell at 58.4 us at typ with VDDA at 1.93 V and VSW at
   1.12 V, too low to run the core, which then stayed in its low state. Its threshold stood at
   0.536 V against 1.246 V after a 1 us rise, the unbiased comparator set the latch in the
   node's ramp after every reset, and in the whole channel code 128 gave 0.20 uA against
   492.3 uA (``slow_supply`` and ``slow_powerup`` benches at typ by ``signoff sim``, on the guard
   before the fix, slow_powerup with the hold core extracted).
   With VDDD first and VDDA over 100 us the threshold stood at the same 0.536 V. After 500 us
   at typ the core started. The guard and powerup benches raise each supply in 1 us, so the
   safe state outlasted the rise there and neither bench showed it.

   The leaker now runs from VSW without a switch and the kick's cascode has its gate on VSW, so
   the start-up acts whenever the core current is missing. Once the core runs the leaker's
   0.45 uA flows into the sense device, which raised the guard's current from 0.470 to
   0.880 uA at typ and from 0.853 to 1.241 uA at fast_hot (guard bench, ``signoff sim``).
   After each of the three slow ramps the threshold lies within 0.0016 % of the 1 us rise's at
   the three corners and within 0.0023 % at the seven crossings, force stays low through the
   next conversion, and the whole channel's code 128 after a 100 us rise is within 0.00003 LSB
   of that after 1 us (``slow_supply`` and ``slow_powerup`` benches, in the clean-clone run of
   985a935 and, for the crossings, by ``signoff sim``; slow_powerup with the hold core
   extracted).

   The slow_supply bench first ran with a step limit of 20 ns, and stopped with a time step too
   small at the supply monitor's release and at the end of the node's ramp. At 5 and at 2 ns it
   ran through with the same figures, so it runs at 5 ns. The slow_powerup bench stopped the
   same way at 20 ns, in the reference channel's LED at its release, and runs at 5 ns. At
   slow_cold it takes about 1800 s of CPU time, three and a half times typ (1742 s by
   ``signoff sim`` and 1812 s in the clean-clone run). A 10 ns limit there took 1075 s in a run
   of its own, with the same figure, but at 10 ns with reltol 1e-3 it stopped at the release,
   so it stays at 5 ns.

Cathode monitor
---------------

The monitor (``circuits/cathode_monitor.sp``) is an NMOS-input comparator on VSW whose
threshold is a diode voltage plus a seventh of VSW less that voltage, near 1.0 V, and a
thick-oxide inverter on VDDD brings its output to the logic. On its own ``monitor`` bench at typ
the output fell at 0.976 V and rose at 1.072 V with the cathode swept over 40 us each way, and 30
fixed-seed mismatch samples at typ put both crossings inside 0.953 to 1.088 V (sigma 9.4 and
8.7 mV), against the window of 0.6 to 1.6 V.

Pull-up on the first stage kicked past VSW
   A pull-up on the first stage's output in the disabled state was kicked past VSW by the enable
   edge, and the first stage's output then floated to 3.39 V with VSW at 3.24 V. The disabled
   state now holds the first stage's output at VSS, so the gain device holds its own output at
   VSW.

Gain stage's output below VSS
   The fall of the first stage's output at the enable then kicked the gain stage's output to
   -0.27 V through the gain device's gate. A pull-up on that output, on while disabled, takes
   the kick.

Benches
-------

A comparison read as a redirection
   In the top_codes deck, ``let guard_tripped = force_max > vsw_v / 2`` printed the guard's
   force voltage (13.5 uV at typ) in place of 0 or 1, since ngspice took ``>`` as the redirection
   of the command's output to a file named ``vsw_v``. The diag deck's comparisons had the same
   form, and its ``!=`` and ``round`` are not ngspice's. The decks now use ``gt``, ``ne`` and
   ``floor``.

Pedestal taken at the drive edge
   The pedestal bench took each ramped code's pedestal at the drive edge, which added the ramp's
   own 2 ns of delay to every ramped code and nothing to code 0. Each ramped code is now
   extrapolated to the stop of the ramp, the first of track and ramp to fall through half of
   VDDA after its level shifter. The ramped pedestals moved by about -0.17 mV at slow_cold and
   now lie within 0.05 mV of the model's table.

A vector named like a node
   The first slow_supply deck held VSW's final value in a vector named ``vsw_ramped``, as the
   node it measured, and ``meas ... find v(vsw_ramped)`` then failed with "out of interval",
   since ngspice read the one-point vector in place of the node. The vector is now
   ``vsw_final``.

A measure at the last time point
   The same deck first read its figures at the run's stop time, which ngspice put "out of
   interval" by a rounding of the last point. Both slow decks read 50 ns or 10 ns before the
   stop.

Time-out of top_codes at the crossings
   With seven crossings run at once, top_codes at slow_cold_high and slow_fast_passives had
   not finished after its 3 minutes in ``sweeps/crossings.toml``. Run two at a time they took
   163 s of CPU time each, and the time-out there is now 10 minutes.

Chain split
   The cosimulated chain took up to 11 minutes a run on a slower machine and timed out there.
   It is now a command bench (``scripts/chain.tcl``) that writes four decks of two strobes each
   and runs them side by side. A deck with three strobes took 310 s at slow_cold on a loaded
   machine. Code 192 after an idle channel read 0.30 uA (typ) and 0.46 uA (fast_hot) above code
   192 after code 128, since the step from the code before has not died away 20 us after the
   strobe, so the decks of codes 192 and 255 strobe the code before them first and do not read
   it. The four decks cost about 45 % more CPU than one, since each powers up the channel.

Chain's own decks
   The cosimulation model names ``$ROOT``, which signoff fills in only in its own decks, so the
   chain writes a copy of the top level with the project's path filled in. Tcl refused a read
   pipe with its standard output redirected to a log, so the chain copies each pipe into its log.

Loop bench reused a failed measure
   A crossover or phase measure that failed kept the value of the held level before it. The loop
   and floor benches now set each value out of range before its measure and stop when it stays
   there.

Cosimulated runs too slow
   At reltol 1e-4 the cosimulated chain took 14 CPU-minutes at typ, against 8, because every
   clock edge through the kit buffers cuts the time step. The three cosimulated decks now set
   reltol to 1e-3 and chgtol to ten times its default, and keep the configuration's abstol of
   1e-13. The chain took 3.4 CPU-minutes at typ then, and its six currents moved by at most
   0.01 uA.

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

Time step too small at the release of the forced state
   At three of the five crossings every power-up of the chain and settle decks stopped with a
   time step too small, naming the LED diode, and so did the release bench's corrosion case at
   fast_hot_low, naming the IREF node. Each stop comes as the supply monitor's ``safe`` starts
   to fall. A monitor delay capacitor of 12 um in place of 10 um moved the stop at fast_hot_low
   from 3.56 to 4.90 us with the release, and one of 8 um let the run through. In the stopped
   runs we took apart, the run got through with the level shifters kept forced, the driver kept
   forced, the hold core kept in reset, or the LED replaced by 1 GOhm, and it stopped again
   with the LED replaced by the rupture case's capacitor, naming the rail's substrate PNP. None
   of these is a design change, and none shows a fault, since wherever the release bench
   finishes the LED current at the release stays under 3.1 uA.

   With a step limit of 50 ns in place of 5 ns, 18 of the 30 mismatch samples of the code0
   bench at typ stopped at the release. At that limit, 7 of 8 of those samples stopped again
   with the monitor's delay inverter made a Schmitt trigger, and 3 of 8 with rst and park held
   high through the release. abstol 1e-12, gmin 1e-11, rshunt 1e12, maxord 1 and a larger
   pivot tolerance each let some stopped runs through and stopped others, and KLU and itl4 up
   to 100 changed nothing. Ideal resistors in place of the kit's rppd and rhigh did not remove
   the stop in the one run we tried. The LED's junction charge moved into a fixed 5 pF
   capacitor beside its diode, since ngspice's diode counts its charge current in its own
   convergence test, let the chain finish at four crossings rather than two, but the chain then
   stopped at fast_slow_passives, so the LED model is unchanged.

   Single runs change their outcome with almost any edit, so we then counted stops over the 30
   fixed-seed mismatch samples of the steps deck at typ, run to 12 us with a 20 ns step limit.
   17 of 30 stopped with the diode holding its junction charge in a fixed 5 pF capacitor and
   13 of 30 with the LED model as it is. 21 of 30 stopped with the LED replaced by a 10 pF
   capacitor, so no LED current flows, and 17 of 30 with the sink's clamp stack removed, so
   the LED is not the cause. With the monitor's ``safe`` replaced by an ideal source falling
   at 7 us, 18 of 30 stopped within 15 ns of 7 us, and 14 of 30 with a 300 ns fall. Releasing
   only the rst shifter stopped 14 of 30, with rst reaching only the hold core 9 and only the
   driver 7, and with nothing released 2 runs still stopped as the monitor's delay inverter
   switched. An ideal VSW source with no resistance stopped none of 30, but the same source
   behind 100 Ohm and the rail's 50 pF stopped 13. Inside the rail, removing the bypass
   diode, the overshoot dump or the start-up leaker, or feeding the error amplifier an ideal
   reference, left 14 to 23 stops. Of the solver settings, maxord 1 stopped none of 30 but took
   5.7 times the CPU time, and abstol 1e-12, reltol 1e-3 and the trapezoidal method stopped 13,
   27 and 22. In every stopped run each step from the step limit down to 2.5e-20 s fails from
   the same accepted time, with itl4 up to 500. So the stop comes when a soft VSW, which every
   switching circuit shares, carries the switching of the forced state's release or of the
   monitor itself, under ngspice's second-order Gear method. We found no circuit fault in it.
   The benches keep their 5 ns step limit, and the stops at the crossings stand in
   ``signoff/pending``.

   The three corners of CI are not safe from it either. Two changes that each passed their
   benches at the three corners, the redrawn ramp mirror and a late-release inverter, stopped
   every PWL-driven bench at fast_hot at 3.32 us together, and the channel biased through the
   array's blocks stopped the chain and settle at fast_hot (3.32 us) and a fullscale run at typ
   (5.42 us). Each change to a circuit on VSW therefore has to pass a whole clean-clone run
   before it stays.

   With the array's bias and the lift gated, we counted the stops again over the 30 samples of
   the steps deck at typ, run to 12 us. The device that a stop names is always a junction, the
   LED's diode or the rail's PNP, and in ngspice's diode and bipolar code the convergence test
   takes in the junction's charge current, whose conductance grows as the step shrinks.

   .. list-table::
      :header-rows: 1
      :widths: 70 30

      * - Variant
        - Stops in 30
      * - as built, 20 ns step limit
        - 18
      * - 100 pF of MOS decoupling on VSW, 20 ns
        - 8
      * - 400 pF of MOS decoupling on VSW, 20 ns
        - 13
      * - as built, 10 ns
        - 9
      * - 100 pF of MOS decoupling on VSW, 10 ns
        - 2
      * - rail attempt C (Switching rail), 10 ns
        - 6
      * - trtol 21, 20 ns
        - 21
      * - chgtol 1e-12, 20 ns
        - 27
      * - trtol 21 and chgtol 1e-12, 20 ns
        - 25
      * - as built, 5 ns (628 CPU-s)
        - 0
      * - maxord 1, 5 ns (2.8 times the CPU time)
        - 1

   The benches keep their 5 ns step limit.

CPU time of CI
   The time that ngspice prints at the end of a run is wall time. With ngspice wrapped to log
   its own CPU time, ``signoff run signoff/snoramp.toml`` at 0f09945 took 27 min 24 s and 148
   CPU-minutes, of which ngspice took 143.5. The chain took 39.6 (its twelve decks 2.2 to 3.3
   CPU-minutes each), steps 22.5 over its 33 runs, fullscale 13.2, the model bench 12.0 and its
   plain-switch fault 9.9 more, code0 9.5, powerup 7.9, settle 7.0 and stress 6.3, and the
   other benches 15.6 together. A chain deck that printed 657 s there used 3.3 CPU-minutes,
   because each corner's four decks beside the other benches put up to 19 processes on the 8
   cores. With the build, the tests and the hold core's configuration, CI comes to about 164
   CPU-minutes against its budget of 120. We have tried three ways to close the gap.

   #. The chain's split into four decks and the cosimulated decks' own solver settings
      (reltol 1e-3, chgtol 1e-13 and xtrtol 7) brought a clean-clone run from 213 to between
      153 and 184 CPU-minutes.
   #. A step limit of 20 or 50 ns in place of 5 ns on the PWL-driven decks, where the step
      limit sets most of the time steps. With the LED's junction charge in a fixed capacitor,
      the nominal steps deck at typ then took 27 and 18 s in place of 53 s, with code1_lsb
      within 0.002 LSB, but 17 and 19 of its 30 mismatch samples stopped at the release of the
      forced state (note above), and 13 of 30 stopped at 20 ns with the LED model as it is.
   #. maxord 1, which let every sample through at a 20 ns limit but took 5.7 times the CPU
      time, and reltol 1e-3 on the PWL-driven decks, which saved about a tenth at 5 ns and
      stopped 27 of 30 samples at 20 ns.

   The budget stays unmet, and ``ci_budget`` in ``signoff/pending`` holds its figure.

   Since the guard and the scan, ngspice's solver is a fourth way. The decks use ngspice's
   default, Sparse 1.3. With ``klu`` added to the configuration's options, a fullscale deck at
   typ, 85 C and 3.6 V took 110 CPU-seconds against 133, and the first chain deck at typ 380
   against 441, each pair run side by side as copies of a ``signoff sim`` run folder. The chain
   deck printed the same figures to the last digit, and the fullscale error moved from
   -1.32780 to -1.32781 %.

Factoring at -20 C
   The clean-clone run of 985a935 spent 392 of its 753 ngspice CPU-minutes at slow_cold, where
   every deck of the whole channel took three to four times as long as at typ, and the
   fullscale runs at typ and -20 C took 1.8 times those at typ and 85 C. ngspice's statistics of
   the release bench's normal-LED case at slow_cold, run from its ``signoff sim`` folder, showed the
   cause. The run took 129 s against 31 s for the same deck at 27 C, with nearly the same time
   points (3963 against 3914) and iterations (12284 against 11360), but 83 s of it went to
   factoring against 3 s, and its matrix held 22958 fill-in entries against 2540. Sparse 1.3
   turns down a pivot smaller than its pivot tolerance, 1e-13 by default, and at -20 C the
   channel's smallest conductances fall below it, so the matrix is ordered around them.

   With ``pivtol`` at 1e-18, 1e-20 or 1e-22 the same run took 33 to 43 s with 2237 fill-in
   entries, the same time points and iterations and the same LED current to the last digit. At
   1e-14 it kept 6986 entries. The configuration's options now set 1e-18. At typ and fast_hot
   the same deck then printed the same current and took the same iterations and time points as
   with the default, with a fill-in 3 % smaller. KLU took 33 s at slow_cold, but with it the
   chain and settle decks stopped with a time step too small at the supply monitor's release,
   at 5.267 us at typ and 3.363 us at fast_hot, as in the note on the release of the forced
   state, so the solver stays Sparse 1.3. The first 9 us of a chain deck and of the settle
   deck at typ and fast_hot passed that release with the new tolerance.
   ``sweeps/crossings.toml`` keeps the default tolerance, with which its figures in
   ``doc/crossings.rst`` were made.

   The clean-clone run of 422907e then took 1 h 1 min of wall time and 396 ngspice CPU-minutes,
   101 of them at slow_cold, where each bench now took within 17 % of its CPU time at typ. It
   printed 448 of the spec check's 467 values the same to the last digit as the run of 985a935
   and the other 19 within 0.05 %, and it caught the same faults.

Pedestal bench without a power-up
   The pedestal bench started from a DC operating point of the hold core, the driver and the
   rail, which failed at slow_cold_high in ``make crossings`` even with ngspice's transient
   start. The bench now raises its supplies and the bench reference in its first microsecond
   and starts its codes at 10 us, and it read 0.298 mV there. At typ the spread moved from
   0.234 to 0.262 mV.

Waveforms filled the disk
   A clean-clone ``.ci/run`` of cef6dc2 on another machine stopped after 35 minutes with "No
   space left on device" in the spec check. The five benches whose terminal stress is judged
   wrote every vector to ``stress.raw``, and 3033 of the stress deck's 3371 vectors were the kit
   models' internal nodes, so one stress run wrote 430 MB and the whole run 11 GB (the run of
   52c92fa here). These decks now ``save nointernals``, since the stress script reads only
   the devices' terminals. A stress run at typ then wrote 43 MB, a powerup run 16 MB against
   157 MB, and the rail_start, monitor, stopped_clock, stress and powerup figures at typ were
   the same to the last printed digit.

Model
-----

The model bench (``model/bench.tcl``) runs one block run of the channel with PWL-driven switches
at its corner, writes the model's parameters from it, runs the model over every code in Icarus
and runs five codes on the transistors. Its figures here come from
``signoff sim signoff/snoramp.toml model`` at the corner named, with the hold core extracted.

Block run into the guard's window
   The block run ramped 320 counts for its slope table, which takes the ramp node past the
   overrange guard's trip at fast_hot (R27 in the design review). It now ramps 262 counts, which
   still covers code 255. ``make model-parameters`` wrote ``tests/cases/model_typical.txt`` again
   from the shorter run.

Plain-switch fault reaches the guard
   With the hold switch made plain, as the faults check plants it, the ramp node passes the
   overrange guard's trip at fast_hot both in the block run's long ramp and in its code-255
   conversion. The guard then forces the channel dark, and the bench stops, first on a forced
   rst edge and, with the delays taken from the third conversion, on a full-scale current not
   above code 0, so the fault no longer fails dnl with a value. It stands in ``signoff/pending``.

Edges integrated under the new switch state
   The first model moved its held node on a fixed tick and let each delayed switch edge change
   the state at once, so the part of a tick before an edge ran under the state after it. With a
   10 ns tick code 1 held 0.08 mV more than with a 1 ns tick, which is 1 ns of ramp. Each edge
   now brings the held node up to its own time under the old state before it acts, and the two
   ticks then agreed within 10 uV at codes 0, 1, 254 and 255 (model sweep with a hand-written
   parameter file).

Code 0 after a high code
   The model's code-0 pedestal read +0.444 mV at slow_cold against the pedestal bench's
   -0.161 mV. The model took it from the code 0 right after a code-224 hold, while the driver's
   sense node was still falling from 0.78 V. The held node fell 0.18 mV after the reset opened,
   jumped 0.9 mV at the hold edge and settled 0.5 mV above a rested code 0. The pedestal bench
   was right. The block run now holds a second code 0 10 us later and takes code 0's pedestal,
   reset level, droop and dark phase from it, which took the model's DNL at slow_cold from 0.193
   to 0.020 LSB.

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
