Terminal voltage, attempt 3
===========================

Changes from attempt 2: the forced state of the op-amp shorts the Miller capacitor and then
pulls the output down, with a delayed weak lift at release; track, trackb, park and parkb
reach their switches through an RC of about 2 ns. Two variants of the forced state were also
run: a 0.3 pF delay on the forcing signal gave 3.809 V, and a 1 pF delay gave 3.754 V but let
the power-up sink current return to 17 to 41 uA, so neither was kept.

Run: ``signoff sim signoff/snoramp.toml stress --corner fast_hot`` with each LED case
(schematic).

Figure: 3.658, 3.838 and 3.766 V at fast_hot for LED cases 0, 1 and 2; 3.359 to 3.512 V at
typ and 3.061 to 3.185 V at slow_cold. In the corrosion case the sense node dips to -0.24 V at
the reset, when the saturated sink gate is forced down and its channel charge lands on sense.
Level-shifter latch and output nodes overshoot the rails by about 40 mV.
