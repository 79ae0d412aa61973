# enable: ngspice stops 1.8 us after the return at ss_cold

With 400 pF of decap_vin on VIN and the 45 kOhm soft start (commit 85fbe9a), the enable testbench at ss_cold and 400 uW stopped at 7.84 us with "Timestep too small", the step cut to 1.25e-20 s, naming the diode of the PV model. A copy of the same deck that wrote its waveforms shows ordinary operation up to the stop. The pump had restarted 1.38 us after EN returned, VDD had fallen to 0.996 V and was climbing again, VIN stood between 0.95 and 1.04 V, and the stop fell at the end of a P1 phase, after DONE had ended the charge and before the sharing phase. This is the stall described in the note on "timestep too small" at controller state changes, met at a new point of the trajectory. The figures measured before the stop are a lowest VIN of 0.898 V after the first EN rise (at 4.79 us, a transfer in regulation), 0.947 V after the return and a lowest VDD of 0.996 V. ngspice's error voids the run, so enable_recovery_400u had no figure at ss_cold. With the 65 kOhm resistor of before (commit e37c6e4) the same run went through to its end.

## The stop of run I at 7.604 us

In run I (commit cd6d2d8) the same testbench stopped at 7.604 us, with the 65 kOhm resistor and the merged extraction of the drawn power stage. The deck that `signoff sim` wrote for commit 92eca2b, whose circuits are those of run I, stops at exactly 7.60423 us when it is run by hand with one ngspice thread, again "trouble with" the PV diode and a step of 1.25e-20 s. A copy that saved every node from 7.0 us shows the sequence below.

| Time | Event |
| --- | --- |
| 6.000 us | EN returns. The startup switch holds VDD at 0.997 V, 40 mV below VIN (1.037 V), through the power-on delay. |
| 7.374 us | RUN rises. |
| 7.382 us | S3 is entered. DONE follows at 7.447 us, and hold at 7.483 us, 101 ns after the entry. |
| 7.5095 us | S1 is entered, with VDD at 1.01 V and VIN at 0.98 V. |
| 7.564 us | DONE rises and the charge end latches (end high at 7.569 us). REG and shb are high, so gob now waits on hold alone. |
| 7.576 to 7.604 us | hnode ramps from 0.38 to 0.55 V and holdb falls from 1.01 to 0.60 V. Nothing else moves, so the steps grow from 0.12 ns to 2.9 ns and stay between 1.5 and 2.1 ns. |
| 7.604 us | The next step has to hold the rest of holdb's fall, hold, gob, the set of S2, the clear of S1, the fall of P1 and the power stage's change of phase. Newton fails on it and never recovers. |

The same event at 7.483 us went through. There holdb reached 0.60 V after a step of 1.74 ns, and the next steps fell to 0.41 ns and 0.18 ns. The run therefore sits on the edge that the note on "timestep too small" at controller state changes describes.

Hold is the last input of gob here because VDD is low. At VDD 1.0 V, ss and 0 C the hold-off lasts about 100 ns (72 ns at 1.16 V in the controller testbench), while a charge from VIN near 1.0 V ends 54 to 64 ns after its entry. In regulation REG is the last input. In the catch-up after a return at ss_cold, with VDD near VIN, the hold-off is, and its RC ramp starts the cascade.

Nothing of the testbench, the VIN decap, the start-up block or the level shifter moves in that step. EN had been steady at VIN for 1.6 us, the decap's switch gate stood at 0 V and the start-up pass switch was off with RUN high. EN itself follows the specification (0 to VIN through 1 kOhm, 1 ns edges).

### What is still open

The cause is the hold-off in the controller, which this change does not touch. Two changes are proposed there, and neither has been run:

- Bias the hold-off from NBIAS, as the comparators are, instead of a linear-mode PMOS from VDD. It must stay longer than the REG path's delay, and the two would then scale alike, so the hold-off would not stretch to about 100 ns at low VDD in the cold. This also shortens the catch-up at ss_cold.
- End the hold-off on an edge that the step control can follow, for example by letting the hold-off node trip a stage whose output is loaded so that it moves over a few hundred ps, rather than a minimum-size inverter. A Schmitt trigger made the stop earlier (see the note on "timestep too small"), because holdb then stood still until it snapped.

The enable testbench now checks its tail every 0.4 us after the return at 400 uW. Each check pauses the transient, and each pause puts a time point at the check's time, so the step sequence differs from the first check at 6.4 us on. The deck of commit 92eca2b with the new testbench, run by hand at ss_cold and 400 uW, went past 7.604 us to its end at 14.40 us with no stop. It gave vdd_final_v 1.20264 V, vin_first_min_v 0.89870 V, vin_return_min_v 0.89444 V and vdd_return_min_v 0.99453 V. That is no fix, because only the step sequence changed, as the length of the steady testbench's chunks did before. The stop can come back with any change to the circuits or the schedule.
