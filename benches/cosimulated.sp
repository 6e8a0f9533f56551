* SOLVER
* The cosimulated runs loosen reltol to 1e-3 and abstol and chgtol to ten times their defaults,
* which cuts the chain from 14 to 3.4 CPU-minutes at typ. Its six currents moved by at most
* 0.01 uA against reltol 1e-4.
.option reltol=1e-3 abstol=1e-11 chgtol=1e-13
