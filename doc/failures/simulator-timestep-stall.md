# ngspice stops with "timestep too small" at controller state changes

Runs of the whole macro stopped at controller state changes with "Timestep too small", the step cut to 1.25e-21 s, naming a different diode each time. A 0.2 ns step limit kept most runs alive, at two to four times the CPU time, but did not make a run safe: the steady run at tt and 400 uW stopped at 2.76 us on commit dd96279 and ran to its end on commit 685d4cd, which differ only in the length of the simulation chunks.

The smallest deck that still stopped was the 30 uW, 60% light steady run at tt without the step limit, which stopped 0.83 us after the start in 10 s of CPU. In it, ngspice took full 1 ns steps straight through the controller's edges and then failed Newton at every smaller step down to 1e-20 s. Ten times more Newton iterations (itl4=100) left the stop at exactly the same instant, and `set ngdebug` showed NaN in the solution. The diode that ngspice names is only the first device in its list: removing the isolbox estimates moved the complaint to the PV diode. Plain resistors for rhigh, ideal capacitors for cap_cmim, an RC delay for the bench's delay line and devices brought inside their model ranges each moved the stop but none removed it.

Two facts explain the stop. The default charge tolerance of ngspice (chgtol, 10 fC) is larger than the whole charge on any controller net (1 to 3 fF at 1.2 V), so truncation-error control never shortened a step at a logic edge. A step that jumped a whole edge then failed Newton, and the retries at smaller steps never recovered, apparently because the PSP devices restart from the diverged iterate. This also explains why 20 fF on every node helped (24 fC is above 10 fC) while 5 fF did not.

The fix sets `chgtol=1e-16` and `trtol=1` in the sign-off configuration, both tighter than the defaults, with reltol still 1e-3, and the macro benches print every 10 ns. Truncation-error control then sees every edge, and the 0.2 ns limit is dropped from every macro bench. The settings were found on the stopping decks:

| Deck | Settings | Result |
| --- | --- | --- |
| steady, 30 uW, 60% light, tt | chgtol 1e-16, 2 ns output step, default trtol | stops at 0.84 us |
| same | chgtol 1e-16, trtol 1, 10 ns | runs to its end: 1.2074 V, 437 s of CPU (about 660 s with the step limit) |
| steady, 200 uW, tt | chgtol 1e-16, trtol 1, 10 ns | runs to its end: 1.2047 V, 61.3%, 828 s |
| startup, ss, 50 C, 60% light, 30 uW | chgtol 1e-16, trtol 1, 10 ns and 5 ns | stops at 13.0 us and 12.0 us |
| same | chgtol 1e-17, trtol 1, 5 ns | runs to its end, 587 s |
| startup, ss_cold, 200 uW | chgtol 1e-16, trtol 1, 10 ns and 5 ns | stops at 19.2 us and 15.6 us |
| loadstep, ff_hot | chgtol 1e-16, trtol 1, 10 ns | not finished after 15 minutes |
| steady, 200 uW, every corner (a sign-off run) | chgtol 1e-17, trtol 1, 5 ns | each past 20 minutes of CPU and still running, so that setting cannot serve CI |

The deck that still stopped at chgtol 1e-16 did so with steps of 0.3 ns, so the account above is not the whole story. chgtol 1e-17 removed the two start-up stops found, but made the steady runs too slow for CI, so the sign-off uses 1e-16 and the runs that still stop are listed in signoff/pending with their times.
