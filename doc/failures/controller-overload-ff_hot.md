# No recovery from an overload at ff_hot

In run F (the sign-off on commit 65a11c2), the overload bench at ff_hot pulled VDD from 1.19 V to 0.59 V during the 10 us of 700 uW. When the load fell back to 200 uW, VDD did not come back. It rested between 0.537 and 0.549 V for the last 24 us of the run, and the mean over the last transfer periods was 0.6546 V against 1.16 to 1.24 V. P1 still toggled, with its high level at VDD, but the pump delivered nothing.

This is the failure of the first release's review again, at the fast corner. The power-good falls at 0.48 V at ff_hot, below the 0.54 V at which VDD rests, so reset never asserts and the start-up switch stays off. The rest level is probably set by the start-up pass device's body diode from VIN, as it was at tt before the power-good was redesigned. At tt and ss_cold the power-good trips higher (0.56 and 0.66 V falling), and those runs stopped in ngspice before the overload, so they say nothing yet.

The run itself was voided, because the bench's lowest-VDD measure could not read t_over. That was fixed by passing t_over to the control section. The figure above was read from the run's own waveforms by `benches/measure.py overload`.

Not fixed yet. The fix must make the power-good trip above the level at which the pump stops and VDD rests, at every corner and crossing, or keep the pump working down to the power-good trip. The crossing ff_hot_wcs puts the trip still lower, at 0.389 V (README, "Crossing corners").
