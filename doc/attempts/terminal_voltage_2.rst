Terminal voltage, attempt 2
===========================

Changes from attempt 1: the safe state lifted the op-amp's first-stage output instead of
pulling the sink gate down, the level shifters' enable devices moved under the cascodes with
four times stronger force inverters, a 55 fF capacitor held the hold switch's guard node, and
the bottom-plate switch driven by trackb was removed.

Run: ``signoff sim signoff/snoramp.toml stress --corner fast_hot`` with each LED case
(schematic).

Figure: 3.740, 3.785 and 3.741 V at fast_hot for LED cases 0, 1 and 2. The worst pairs were
the hold switch's guard PMOS (gate node about 0.14 V below VSS as track rose) and nodes kicked
by channel charge when the switches turned off.
