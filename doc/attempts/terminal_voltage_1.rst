Terminal voltage, attempt 1
===========================

Circuit: the first integrated channel. The driver pulled the sink gate to VSS with one NMOS
while rst or the safe state was high. The level shifters' force devices sat above their
cascodes, with minimum force inverters.

Run: ``signoff run signoff/snoramp.toml`` (schematic), stress bench.

Figure: 4.011 V at fast_hot, LED case 1, and 3.79 V at typ. The worst pairs were the
op-amp input pair's drain and bulk (first-stage output kicked 0.49 V below VSS through the
Miller capacitor) and the level shifters' force inverters (clear_bar kicked 0.3 V over VDDA).
