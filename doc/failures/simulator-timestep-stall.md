# ngspice stops with "timestep too small" at controller state changes

Runs of the whole macro stopped at controller state changes with "Timestep too small", the step cut to 1.25e-21 s, naming a different diode each time. A 0.2 ns step limit kept most runs alive, at two to four times the CPU time.

The smallest deck that still stopped was the 30 uW, 60% light steady run at tt without the step limit, which stopped 0.83 us after the start in 10 s of CPU. In it, ngspice took full 1 ns steps straight through the controller's edges and then failed Newton at every smaller step down to 1e-20 s. Ten times more Newton iterations (itl4=100) left the stop at exactly the same instant, and `set ngdebug` showed NaN in the solution. The diode that ngspice names is only the first device in its list: removing the isolbox estimates moved the complaint to the PV diode. Plain resistors for rhigh, ideal capacitors for cap_cmim, an RC delay for the bench's delay line and devices brought inside their model ranges each moved the stop but none removed it.

Two facts explain the stop. The default charge tolerance of ngspice (chgtol, 10 fC) is larger than the whole charge on any controller net (1 to 3 fF at 1.2 V), so truncation-error control never shortened a step at a logic edge. A step that jumped a whole edge then failed Newton, and the retries at smaller steps never recovered, apparently because the PSP devices restart from the diverged iterate. This also explains why 20 fF on every node helped (24 fC is above 10 fC) while 5 fF did not.

The fix sets `chgtol=1e-16` and `trtol=1` in the sign-off configuration, both tighter than the defaults, with reltol still 1e-3. Truncation-error control then sees every edge, and the 0.2 ns limit is dropped from every macro bench. With `tran 10n` and `trtol=7` the stop came back, and with a 2 ns step and the default trtol it came back at 0.84 us. With the fix, the full steady bench at tt ran without a stop at 30 uW and 60% light (1.2074 V, 437 s of CPU against about 660 s with the step limit) and at 200 uW (1.2047 V, 61.3%, 828 s).
