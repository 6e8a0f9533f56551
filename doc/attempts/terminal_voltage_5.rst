Terminal voltage, attempt 5
===========================

Changes from attempt 4: every circuit that switches rail to rail runs from VSW, a rail that
follows VDDA up to a bandgap-referenced clamp near 3.1 V (``circuits/switch_rail.sp``). On VSW
are the four level shifters, the supply monitor, the driver's NAND and filter, the op-amp's
second stage with its forcing and release, and the hold switch's guard inverter. The wells of
the op-amp's input and floor pairs and of the ramp source's park PMOS moved from VDDA to VSW,
and the reference input's amplifier pair has its wells on its tail. In the level shifters the
enable device moved to the bottom of each pull-down stack.

Run: ``signoff sim signoff/snoramp.toml stress powerup --corner typ,slow_cold,fast_hot``, with
the hold core extracted and the other blocks from their schematics.

Figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Before (attempt 4, clean-clone run)
     - After
   * - terminal_voltage, fast_hot
     - 3.669 V
     - 3.600 V
   * - terminal_voltage, typ
     - 3.375 V
     - 3.30 V
   * - terminal_voltage, slow_cold
     - 3.079 V
     - 3.018 V
   * - powerup_voltage, fast_hot
     - 3.634 V
     - 3.600 V
   * - largest thin-oxide pair, stress bench, fast_hot
     - 1.788 V
     - 1.334 V

At fast_hot the worst pairs now sit across the supply pins themselves (the rail's bypass diode
and the reference's source follower, from VDDA to VSS), which see exactly VDDA. The worst pair
of a switching node is a level shifter's latch PMOS against VSW, below 3.27 V. With VSW
clamped near 3.1 V a kick of 0.15 V past either end of VSW leaves every such pair under
3.45 V.
