# Controller power-good tripped too low

The first power-good detector used an NMOS of 0.15/4 um against an rhigh load drawn 1470 um long. It tripped far below 0.45 V at the typical corner, where the logic cannot yet force the latches, so reset would have been released too early. The cause was twofold: the load was 4 MOhm rather than the intended 2 MOhm (2940 squares, not 1470), and the short NMOS already sinks the trip current well below its threshold. The load was cut to 735 um (about 2 MOhm) and the NMOS lengthened to 20 um. A DC sweep of VDD in the controller testbench now puts the trip at 0.450 V at tt, 0.493 V at ss_cold and 0.445 V at ff_hot (`pg_trip_v`, commit a332ccb). The static controller later replaced this detector with one that compares 0.6 VDD, from a string of rhigh units, with two stacked NMOS of 5 um, and shorts one upper unit for hysteresis. Its controller bench gives a trip of 0.670 V at ss_cold, and 0.389 V to 0.753 V over the crossing corners of the README (`make crossings`, commit 872fa27).
