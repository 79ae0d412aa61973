# Controller resize stopped the steady deck's operating point

The first resize of the controller's charge-end path (XMDIN 0.6 um, XMDS1 and XMDS2 2 um, XMTON 0.3 um, XMEIP 0.8 um, XMCAE and XMCBE 0.6 um) left the steady deck without an operating point at ss_cold, 100% light and 400 uW. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last on a well junction of the power stage, and ngspice ran nothing. The same deck found its operating point at tt and ff_hot.

The failure follows no single device. Each of the seven changes alone passed, while the cumulative sets failed after the second, fourth and seventh change and passed after the others. With EN low the circuit still holds a floating VIN divider and four latches, so gmin stepping lands in a different basin for any small change of the netlist. Because of this, every later change to the controller or the comparators must be checked for its operating point, at every condition of every macro bench, before a long run is started.

The check used here runs a copy of each macro testbench (steady, startup, enable, overload, load step, power-down) cut to a 0.1 ns transient, at every corner and condition of its rows, and looks for the initial transient solution in the log. It takes about two minutes on two cores. The kept sizes (XMCAE and XMCBE 0.45 um, the rest as above) passed all 31 conditions and the 18 mismatch samples of the steady rows at 200 uW and 30 uW (commit ac30b4a).
