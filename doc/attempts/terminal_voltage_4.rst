Terminal voltage, attempt 4
===========================

Changes from attempt 3: the sink gate is forced to VSS only while rst and park are both high
(the control held in reset, or the supply monitor's safe state), so a conversion's reset no
longer forces a saturated sink gate down; trackb's RC in the hold switch is twice as long, so
the boost capacitor's bottom plate meets the ramp node before the gate meets the top plate.

Run: ``signoff sim signoff/snoramp.toml stress powerup --corner fast_hot`` (schematic).

Figure: 3.653 V at fast_hot in every LED case, down from 3.838 V. The worst pair is now the
park level shifter's force inverter, whose output node is kicked 53 mV above VDDA when park
rises. The corrosion case's dip of the sense node is gone. The power-up row reads 3.634 V
at fast_hot, unchanged, and the power-up sink current is still met (1.56 uA at most).
