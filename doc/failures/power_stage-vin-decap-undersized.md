# VIN decoupling sized at a tenth of its value

The first decap_vin held 81 unit PMOS capacitors of 10 um by 10 um, about 100 pF instead of 1 nF, because the unit was taken as 12 pF where a 10 um by 10 um thin-oxide gate gives about a tenth of that in inversion. In the doubling testbench at 400 uW and tt, VIN fell by a large part of its value during every charge, and the top plate followed VIN rather than its switch time constant. The capacitor now has 832 units, about 1 nF. At that size its gate current is 2.39 uA at ff_hot with VIN at 0.70 V (`gate_ua`, decap_gate, commit 1c33580), and higher at the open-circuit VIN of that corner, above the 2 uA allowed, so it is placed behind an 800 um lv PMOS switch that EN opens. With EN low the same run gives 0.41 uA (`gate_off_ua`). The decap_gate testbench prints both currents at each corner.
