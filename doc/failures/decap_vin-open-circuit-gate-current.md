# decap_vin: gate current above 2 uA at open circuit at ff_hot

The gate-current testbench fed VIN from the corner's vin parameter, which is 0.7 V at ff_hot, while its row names VIN at open circuit. The unloaded cells sit at 0.938, 1.064 and 0.831 V at tt, ss_cold and ff_hot, and tunnelling through thin oxide rises steeply with voltage. The testbench now takes VIN from an unloaded PV stack at 100% light, so the corner's temperature sets it. With EN low it gives 0.973, 0.472 and 2.238 uA at tt, ss_cold and ff_hot (signoff sim of decap_gate on the circuits of commit 9989569), and the row misses at ff_hot.

The cause is the 400 pF of thin-oxide PMOS (332 units of 10 by 10 um) that stays on VIN without the switch, so that the first transfers after EN do not pull VIN below the level shifter's threshold. At ff_hot and 0.831 V each unit tunnels 5.64 nA, 1.87 uA in all, and the switched part with its switch off adds about 0.36 uA. The always-on part was sized for the first-enable VIN rows, whose runs take 8 to 48 minutes each.

Thick-oxide gate capacitance does not tunnel. A sg13_hv_pmos of 10 by 10 um in inversion gives 0.416 pF at 0.831 V and 0.348 pF at 0.65 V at ff_hot, with no gate current that ngspice resolves, against 1.24 pF for the lv unit (single-device runs outside the project, ff_hot and tt). The same 412 pF at 0.83 V then takes about 990 units, about 99,000 um² of gate against 33,200 um², and the off current at ff_hot falls to about 0.36 uA. A MIM capacitor takes about 270,000 um² for 400 pF at 1.5 fF/um² and is left aside for its area.

Fixed by making a quarter of the always-on part thick oxide. 240 lv units stay (1.35 uA at ff_hot's open circuit), and 276 sg13_hv_pmos units of the same size (275 since run N, failure note "simulator: the operating point of one sample failed with 276 thick units") make up the other 92 lv units' charge at ff_hot's open circuit; the thick part gives 4.2 fF/um² at 0.831 V, 3.8 at 0.7 V and 3.1 at 0.6 V at ff_hot (single-device runs outside the project). The gate area on VIN rises from 83,200 to 101,500 um² with 275 units. `signoff sim` of decap_gate on the changed circuit then gave 0.708, 0.341 and 1.719 uA with EN low at tt, ss_cold and ff_hot. The enable bench at 60% light and 30 uW, where the first-enable margins are thinnest, gave a first-enable VIN minimum of 0.7128 V at tt (0.7141 V in run M) and 0.6703 V at ff_hot (0.6706 V), with ten charge ends of 0.9426 to 0.9445 and 0.9377 to 0.9392 VIN after the return (`signoff sim` of enable at those points, no mismatch, on the changed circuit).
