# No recovery from an overload at ff_hot

In run F (the sign-off on commit 65a11c2), the overload bench at ff_hot pulled VDD from 1.19 V to 0.59 V during the 10 us of 700 uW. When the load fell back to 200 uW, VDD did not come back. It rested between 0.537 and 0.549 V for the last 24 us of the run, and the mean over the last transfer periods was 0.6546 V against 1.16 to 1.24 V. P1 still toggled, with its high level at VDD, but the pump delivered nothing.

This is the failure of the first release's review again, at the fast corner. The power-good falls at 0.48 V at ff_hot, below the 0.54 V at which VDD rests, so reset never asserts and the start-up switch stays off.

## Cause

A shorter copy of the bench (200 uW, 700 uW from 2 to 12 us, 200 uW to 26 us) at ff_hot on commit 125c301, with chgtol 3e-17, showed the same state and its inner nodes. From 14 us on, VDD rested at 0.544 to 0.566 V and VIN at 0.81 to 0.82 V. The charges still ran, but SENSE reached only 0.34 to 0.44 V against a VTH of 0.73 V, so DONE never rose and the time-out ended every charge, about 1 us apart. With VDD below VIN the phase comparator's VTH lies above its own supply, and the charge switches' gates, driven from VDD, are starved. The power-good node stayed low (0.17 to 0.18 V), so the controller never reset. The final mean VDD was 0.6625 V.

## Fix

The controller holds a brown-out detector from VIN and VDD, which it already receives. A PMOS diode from VIN (XMBR, W/L of 1) and a PMOS from VDD with its gate on the same node (XMBF, 32 times the W/L), each with a sink of about 0.1 uA that runs only while EN is high, compare VDD with VIN less an offset. A DC sweep of that pair alone, outside the project, found its output crossing 0.5 V with VDD 0.09 to 0.16 V below VIN, over VIN of 0.65 to 1.0 V at tt, ss_cold and ff_hot (the offset grows with VIN and is largest at ff_hot). While RUN is high and VDD is below the trip, it discharges the power-on delay as the illegal-state detector does. The reset turns the start-up switch on, VDD returns to VIN, and the pump restarts after the power-on delay, as in a start-up. In regulation VDD sits 0.15 V or more above VIN, so the detector has that margin plus its offset.

The overload bench of the sign-off now bursts 1.5 mW for 1.5 us instead of 700 uW for 10 us, because each microsecond of an overload costs several minutes of simulation at ff_hot, where the pump runs flat out. In run H (the whole of `.ci/run` on commit f69a531) that burst pulled VDD only to 0.737 V at tt, 0.825 V at ss_cold and 0.725 V at ff_hot, and the pump brought it back to 1.2036, 1.2046 and 1.2013 V by itself. So run H's overload runs did not reach the state above and did not show the detector at work.

A deeper burst, 1.5 mW for 3.5 us, does reach it. On the circuits of commit f69a531, through `signoff sim` with the sign-off's settings, outside CI:

| Corner | Lowest VDD | Reset by the detector | Final mean VDD |
| --- | --- | --- | --- |
| tt | 0.699 V | at 3.39 us, VDD 0.738 V and VIN 0.919 V, power-good still good | 1.2036 V |
| ss_cold | 0.785 V | at 2.92 us, VDD 0.856 V and VIN 1.040 V, power-good still good | 1.2047 V |
| ff_hot | 0.608 V | at 3.85 us, VDD 0.634 V and VIN 0.812 V, power-good still good | 1.2013 V |

During the burst the controller reset again each time the power-on delay ended, and the start-up switch held VDD near VIN; the pump restarted after the burst. The first controller (commit 125c301) on the same deck at ff_hot fell to 0.381 V with RUN high and power-good still good, was at 0.498 V at 8 us, and then stopped in ngspice at 8.27 us ("trouble with node pv"), so that run shows neither a recovery nor a final level. The sign-off's overload bench now bursts for 3.5 us.
