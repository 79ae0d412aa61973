# decap_vin: gate current above 2 uA at open circuit at ff_hot

The gate-current testbench fed VIN from the corner's vin parameter, which is 0.7 V at ff_hot, while its row names VIN at open circuit. The unloaded cells sit at 0.938, 1.064 and 0.831 V at tt, ss_cold and ff_hot, and tunnelling through thin oxide rises steeply with voltage. The testbench now takes VIN from an unloaded PV stack at 100% light, so the corner's temperature sets it. With EN low it gives 0.973, 0.472 and 2.238 uA at tt, ss_cold and ff_hot (signoff sim of decap_gate on the circuits of commit 9989569), and the row misses at ff_hot.

The cause is the 400 pF of thin-oxide PMOS (332 units of 10 by 10 um) that stays on VIN without the switch, so that the first transfers after EN do not pull VIN below the level shifter's threshold. At ff_hot and 0.831 V each unit tunnels 5.64 nA, 1.87 uA in all, and the switched part with its switch off adds about 0.36 uA. The always-on part was sized for the first-enable VIN rows, whose runs take 8 to 48 minutes each and were not repeated, so it is unchanged and the row is listed in `signoff/pending`.

Thick-oxide gate capacitance does not tunnel. A sg13_hv_pmos of 10 by 10 um in inversion gives 0.416 pF at 0.831 V and 0.348 pF at 0.65 V at ff_hot, with no gate current that ngspice resolves, against 1.24 pF for the lv unit (single-device runs outside the project, ff_hot and tt). The same 412 pF at 0.83 V then takes about 990 units, about 99,000 um² of gate against 33,200 um², and the off current at ff_hot falls to about 0.36 uA. A MIM capacitor takes about 270,000 um² for 400 pF at 1.5 fF/um² and is left aside for its area.
