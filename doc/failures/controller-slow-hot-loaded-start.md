# Slow transistors at 50 C: the pump could not lift 200 uW from the start-up level

At ss and 50 C with wcs passives, 100% light from the project's PV stack and a 200 uW load, the macro started from VDD at zero never regulated. The start-up bench (`signoff sim` of `startup` at ss_cold with temp 50, commit fdeecc9, an earlier commit of this change that did not land, whose circuits are those of commit a4c9d6d) ran to its limit of 40 us, and the measurement refused the run with a final mean VDD of 0.7679 V against 1.16 to 1.24 V. VDD stayed between 0.68 and 0.80 V, and RUN rose and fell about every 5.6 us. The steady bench at the same point, which starts VDD near 1.2 V, regulated (1.1894 to 1.1992 V and 65.15 to 65.45% over three mismatch samples). No row had paired the slow process with 50 C and a heavy load: the start-up into 200 uW was judged at tt alone, and the one slow and hot start-up carried 30 uW at 60% light.

## Cause

A 40 us copy of the start-up bench with the controller's nodes saved showed the sequence:

- The start-up switch lifts VDD to 0.79 V with VIN at 0.82 V, and RUN rises at 9.9 us.
- Each charge state lasts 550 to 650 ns. The charging top plate reaches only about 0.7 V, 0.85 of VIN, because the charge switch's bootstrapped gate stands near 1.85 VDD, 1.46 V, so DONE never comes and the time-out ends every charge. The time-out's node rises through a MOS resistor whose gate drive is VDD, and at 0.78 V it takes three times as long as at 1.16 V.
- Each transfer lifts VDD by about 12 mV. One transfer in about 0.7 us gives about 45 uA against the 110 uA of the load, so VDD sags 0.14 V below VIN within 2.7 us, and the brown-out detector resets the controller.

Three short decks, outside the project, at ss and 50 C with wcs passives, separated the stage from the controller:

| Deck | Result |
|---|---|
| power stage (merged extraction) driven by bench phases at a held VDD of 0.8 V, fed from the PV stack through decap_vin | 180, 157, 123 and 98 uA into VDD with states of 80, 150, 220 and 300 ns and 20 ns of sharing between them; 118, 138 and 130 uA with states of 70, 100 and 140 ns and 60 ns of sharing |
| controller alone, REG held, DONE cut | a state of 365, 278 and 200 ns at VDD 0.9, 1.0 and 1.16 V, and no four P1 rises in 4 us at 0.8 V |
| controller alone, REG held, DONE 10 ns after PEN | a state of 273, 216, 147, 110 and 77 ns at VDD 0.75, 0.8, 0.9, 1.0 and 1.16 V, set by the hold-off, and 55 ns of sharing at 0.8 V |

So the stage can carry the load at 0.8 V when its states last about 100 to 150 ns, and the controller's RC delays, not the stage, set the shortfall. The phase comparator itself works at that supply: on the comparator bench at VDD 0.8 V and VIN 0.8 V its delay from the top plate is 22.5 ns, most of it in the sense switch, and 4.1 ns at 0.9 V.

## Fix

The controller holds a low-supply detector: a second pair of long NMOS on the 0.44 VDD tap of the power-good string, with its own 2 MOhm rhigh load, and an inverter. Below its trip, PMOS switches turn on shorter linear-mode paths beside the hold-off, time-out and sharing resistors. A ramp of VDD over 50 us through the string and the pair alone (outside the project) puts the rising trip at 0.948 V at ss and 50 C, 0.961 V at ss_cold, 0.857 V at tt and 0.785 V at ff_hot. The pair runs in moderate inversion, where its trip moves little with temperature. The rhigh load moves it most: with bcs passives at ss and 0 C it trips at 1.100 V, the highest of the corners and 60 mV below the 1.16 V lower limit of VDD. Above the trip the controller is unchanged: with DONE cut and with DONE, a state at 1.16 V, ss and 50 C lasts 201.1 and 77.6 ns, against 201.2 and 77.3 ns before.

At 0.8 V, ss and 50 C the controller now runs a state in 45 ns with DONE and in 74 ns on the time-out, one transfer every 74 to 103 ns. In a 28.5 us copy of the start-up bench that saves the controller's nodes, at the failing point, the pump climbs from 0.79 V at 9.9 us to 0.98 V at 12.5 us in 36 transfers with the short paths on, and then at about 22 mV/us with the ordinary delays, whose margin over the load is small at that corner. Regulation first engages at 22.46 us, and the run ends at 1.2004 V.

## Attempts

1. The hold-off and time-out resistors shortened for every supply (2 um and 2 by 1.5 um), in a copy of the controller outside the project. The start-up at the failing point regulated after 20.8 us, but at 1.16 V the time-out shrank to 40 ns at ss and 50 C, against DONE's 25 to 35 ns after a charge's entry in regulation, and it would be shorter still at ff_hot. Not kept.
2. The detector with a pair 0.3 um wide and fast paths of 2 um (hold-off) and 3 um (time-out), without a sharing path. The start-up reached 1.204 V at 24 us, where its run ended, but VDD rose only about 28 mV in the 2 us after RUN. The trip was 0.999 V at ss and 50 C but 1.157 V with bcs passives, 3 mV under the 1.16 V lower limit of VDD. The pair was widened to 0.35 um and the paths shortened, with one added beside the sharing resistor, which took 55 ns of a 125 ns transfer at 0.8 V.
3. The circuit above.

A stronger charge switch at low VDD, by refreshing the bootstrap from the VH rail, which stands at 1.4 VIN during sharing, would have let DONE end the charges at 0.8 V. It needs a larger VH switch and a new layout of the stage, and the hold-off and sharing delays would still have set a transfer every 280 ns, so it was not tried.

## Runs after the fix

Commit cc3a461 is an earlier commit of this change that did not land, with the circuits that landed in commit eaab370. On its circuits, outside CI (`signoff sim`, one ngspice thread each): at ss and 50 C into 100 uW a copy of the start-up bench settled after 13.08 us at 1.2023 V. Into 200 uW at ss_cold (0 C) the start-up bench settled after 5.95 us at 1.2041 V, and at tt after 6.45 us at 1.2031 V (1.2031 V in run O). Without load it gave 1.2089, 1.2099 and 1.2060 V at tt, ss_cold and ff_hot.

Run Q was `.ci/run` on commit cc3a461, with the crossing's rows then in the sign-off configuration; it was stopped unfinished after 190 minutes on a machine that runs ngspice 2.2 to 2.8 times slower than run O's. Run R reran its unfinished decks. There the start-up at ss and 50 C into 200 uW gave 1.2004 V, settled after 20.03 us, the three steady samples at that crossing 1.1893 to 1.1991 V and 64.93 to 65.22%, and the dim-hot start-up settled after 19.74 us at 1.2029 V (24.22 us in run O). Every steady run gave a zero low_supply_ns, and the figures that both runs gave lie within 1.2% of run O's, except the control power at tt and 400 uW, which now holds the detector's string (25.91 against 25.22 uW).

Run T, `.ci/run` on commit eaab370 after the move below, gave the same figures for every row of the sign-off to the digits that the README shows, and ended SIGNOFF OPEN on the listed enable row alone.

Each run at the crossing took 28 to 122 minutes on the machine of run Q, so the crossing's rows moved out of the sign-off into `make slow_hot`, beside the project's other crossing runs, and the repair adds no run to CI. Run S is `make slow_hot JOBS=6` on the circuits of commit eaab370: every row was met. The start-up into 200 uW gave 1.2004 V, settled after 20.03 us, and into 100 uW 1.2023 V, settled after 13.08 us; the steady runs at 200 uW gave 1.1893 to 1.1991 V and 64.93 to 65.22% over three samples, and at 100 uW and 80% light 1.2015 V, each with a zero low_supply_ns and no time-out. The start-up into 200 uW took 149 minutes on a shared machine.

At ff_hot and 400 uW, where the pump cannot hold 1.2 V, the listed enable row fell from 1.1191 V (run O) to 1.1162 V (runs R and T), and the steady run there from 1.1377 to 1.1361 V. In a trial copy of both decks with the detector's 2 MOhm load removed, so that fastb stays high and the string draws nothing, the enable row gave 1.1170 V and the steady run 1.1367 V with 0.61 uW less control power. The string's draw therefore explains 0.8 mV of the row's 2.9 mV, and the rest stays with the fast paths' devices, which the trial keeps. That loss is accepted as under a tenth of the row's shortfall, and no repair of it was tried.

## Review

The detector changes the plan in the controller alone. A reviewer who had no part in it read it against the specification and the plan, and worked these cases with no fault found: REG falling while the short paths are on, the detector switching in the middle of a delay, the order of power-good, the detector and the power-on delay during a start-up, leakage of the new nodes with EN low, an EN drop, a brown-out, power-down and an overload. Three findings stand:

- The controller bench of CI holds VDD at the corner's supply, above the trip, so no CI bench runs the short paths. The controller bench with VDD held below the trip (`signoff sim`, commit cc3a461) met its six rows at tt and 0.8 V, ss and 50 C at 0.85 V, ff_hot at 0.75 V and ss_cold_bcs at 1.05 V.
- At ss_cold and 200 uW the start-up level lies just under the trip (0.961 V), so the short paths may switch off while VDD still climbs with a thin margin over the load. The start-up bench there settled after 5.95 us at 1.2041 V (above).
- With bcs passives at ss and 0 C the detector trips at 1.100 V, 48 mV under the lowest regulated trough that the review took (1.148 V), and the pair's offset under mismatch takes part of that. A trip inside the ripple would shorten the hold-off in regulation, so one request could give several transfers. The rows low_supply_off_400u and low_supply_off_100u hold the short paths off at the three corners; no macro bench runs at that crossing, and the offset under mismatch is not simulated.
