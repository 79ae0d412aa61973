# startup: the pass switch stays weak while VDD is low

At 60% light, 50 C, the slow process and 30 uW, the start-up from VDD at zero settled 24.2 us after EN, and a start-up outside the project at a crossing of the corner ranges (ss, 50 C, bcs passives) settled after 29.05 us, close to the 30 us that the specification gives a start-up. The run of the start-up bench at that point with the controller's start-up nodes and the start-up block's gate saved (`signoff sim` of `startup` at ss_cold, temp 50, commit b15e61d, and a 12 us copy of its deck with more nodes saved) shows where the time goes:

- EN at 1 us lifts the pass switch's source to VIN, and the switch's gate capacitance couples its gate up to 0.24 V. The gate's pull-down is the VDD-domain inverter of the start-up block, whose input is only 0.04 to 0.3 V while VDD is below about 0.35 V, so nothing pulls the gate down. With about 0.45 V of gate drive at ss and 50 C the switch passes only 0.1 to 0.3 mA, VIN stays near its open circuit (0.77 V), and VDD takes until 7 us to reach 0.39 V.
- Once the inverter works, the gate falls to zero and VDD reaches the power-good trip, 0.68 V, at 9.4 us.
- The power-on delay's resistor, two PMOS of 6 um driven by VDD, takes 4.0 us at VDD 0.75 V, against about 1.06 us at 1.2 V, and RUN rises at 13.6 us.
- The pump then takes VDD from 0.77 V to within 2% of 1.2 V by 24.2 us, against cells that give little more than the load in dim light at 50 C.

Row `startup_dim_hot_settle` now judges the settling time against 30 us. The repair is not made. A hard pull-down on the pass gate would remove most of the first 6 us, but it would let the 2 nF on VDD draw VIN down through the pass switch at the first enable, where the first-enable VIN minimum already comes in the first microsecond after EN, before the pump runs (0.7141 V at tt, 60% light and 30 uW, against 0.70 V, run M). The repair is a limited, soft turn-on of the pass switch that works at VDD zero, with a power-on resistor that depends less on VDD; it needs the six enable runs and the start-up runs to recheck, and it is listed in `signoff/pending`.

## Attempt: a power-on delay less bound to VDD

A branch kept outside main put a gated rhigh path of 0.5 by 1800 um (about 4.9 MOhm) beside the power-on delay's MOS resistor and lengthened the MOS pair from 6 to 7 um each. A deck of the delay alone (its resistor, 20 um MIM and reset gate, at 0.75, 1.16 and 1.24 V) gave 2.06 us at VDD 0.75 V, ss and 50 C, against 3.46 us before, 1.29 against 2.85 us with bcs passives, and within 0.03 us of the old delay over 1.16 to 1.24 V at tt, ss_cold, ss at 50 C and ff_hot. On commit bd5d355 with that change, `signoff sim` of the dim-hot start-up point gave the first P1 at 12.39 us against 14.26 us, but a settling time of 23.55 us against 24.21 us, and the 32 forced-state runs at ss_cold and ff_hot all recovered (1054 to 1055 ns at ss_cold for the states that restart the delay).

The wait only moved: from 12.4 to 15.5 us VDD stays at 0.75 to 0.76 V while P1 rises about once a microsecond. The controller's hold-off and time-out are MOS resistors of the same kind, and the time-out alone takes 581 ns at VDD 0.75 V, ss and 50 C, against 193 ns at 1.16 V (the same delay deck). The same rhigh path does not serve those timers as it served the power-on delay: beside the time-out's MOS pair, 0.5 by 2000 um of rhigh gave 548 ns at 0.75 V but 275 ns at 1.16 V, longer than the MOS pair alone (193 ns), which points to the resistor's own distributed capacitance against the timer's 7 um MIM; 600 um gave 164 and 106 ns, which halves the time-out at the corners' VDD, where the charge-end and time-out rows were met. Whether the charges at VDD 0.75 V end by DONE or by the time-out was not read (that run saved neither). For 0.66 us the change was not landed. The next attempts are timers charged by currents from the bias block, which do not follow VDD, and the soft turn-on of the pass switch; both stay open.
