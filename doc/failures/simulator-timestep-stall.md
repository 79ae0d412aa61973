# ngspice stops with "timestep too small" at controller state changes

Runs of the whole macro stopped after a few microseconds with "Timestep too small", naming a different node or device each time (the PV diode, NBIAS, REG, EN, the n-well junction estimate). The stops always came at a controller state change after a stretch of long time steps. The controller alone, fed from ideal supplies, reproduced it. The failure moves chaotically with every change of options or netlist: tighter and looser tolerances, KLU, trapezoidal and first-order Gear integration, more Newton iterations, rshunt and gmin all moved the stop without removing it. Replacing every cap_cmim with an ideal capacitor or giving every node 20 fF (cshunt) removed it in some runs, but the 20 fF also slowed the controller, so that fix was dropped.

The macro benches now limit the time step to 0.2 ns, with which most runs finish. In run A (the whole sign-off on commit 4058db5) three runs still stopped (two steady runs at 200 uW, one of which also feeds the phase comparator row, and the ff_hot load-step run), so those rows stay open in signoff/pending. The step limit does not make a run safe. Steady at tt and 400 uW stopped at 2.76 us on commit dd96279 and ran to the end on commit 685d4cd, and the two runs differ only in the length of the simulation chunks. The cause is not understood. The step limit makes light-load runs slow (see the README's run times).
