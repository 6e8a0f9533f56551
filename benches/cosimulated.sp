* SOLVER
* The cosimulated runs loosen reltol to 1e-3 and chgtol to ten times its default, which cut the
* chain from 14 to 3.4 CPU-minutes at typ. Its six currents moved by at most 0.01 uA against
* reltol 1e-4. abstol stays at the configuration's 1e-13, set again here, since at 1e-11 the
* rail's start-up currents of a few nA stopped the chain with a time step too small.
.option reltol=1e-3 chgtol=1e-13 abstol=1e-13

* ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device, which more than doubled
* the cost of every clock edge. xtrtol keeps the default. The chain at fast_hot took 431 s in
* place of 977 s, and its six currents moved by at most 0.05 uA.
.control
set xtrtol=7
.endc

* STEP LIMIT
* The cosimulated decks run with a step limit of 2 ns, which each sets on its tran line. At
* 5 ns they stopped with a time step too small at the supply monitor's release in power-up at
* one corner or another, whichever way the overrange guard's latch was cleared (design notes,
* Overrange guard).
