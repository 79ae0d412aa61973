# decap_vin: raising EN pulls VIN down onto the decap

With EN low the 1 nF decap leaks through its own gate to about 0.33 V. In the steady run at 400 uW and tt on commit 5d7efe6, the 800 um switch connected it within nanoseconds of EN, and VIN, with EN behind it, fell from 0.94 V to 0.50 V. The switch gate now falls through about 65 kOhm, and a 2.4 pF capacitor from the decap back to the gate limits its rise, so the recharge stays under 1 mA and the switch is fully on about 1.5 us after EN. The same run on commit 79195be saw VIN fall no lower than 0.74 V.

The collapse came back at ss_cold. In the enable testbench at 400 uW on commit 83d1895, the first EN rise pulled VIN to 0.474 V at ss_cold, 0.717 V at tt and 0.690 V at ff_hot. The soft start itself held VIN at 0.935 V at ss_cold, but the controller left reset about 1.04 us after EN, when the switch gate stood at 0.39 V and the capacitor 0.12 V below VIN. The first edges of the power stage then drew their charge from VIN alone and pulled it down by 0.45 V within 2 ns, because a half-on switch at ss and 0 C could not return the capacitor's charge in time. The row on the EN drop did not see it, since the 1 us drop leaves the capacitor charged.

About 400 pF of the capacitor (332 of the 832 units) now sits on VIN without the switch, so the controller's first edges find charge on VIN while the switched 600 pF catches up. At ss_cold the whole testbench gave a lowest VIN after the first EN rise of 0.922 V at 400 uW and 0.724 V at 60% light and 30 uW, where a run on commit 83d1895 had reached 0.224 V. A 45 kOhm gate resistor raised the dim-light figure to 0.771 V but stopped the 400 uW run in ngspice (see the note on the stop after the return at ss_cold), and it lowered the figure at ff_hot in dim light. The unswitched part raises the gate current with EN low at ff_hot from 0.338 uA to 1.28 uA (decap_gate), against the limit of 2 uA, and the power-down current at ff_hot from 0.405 uA to 2.26 uA, against 5 uA.
