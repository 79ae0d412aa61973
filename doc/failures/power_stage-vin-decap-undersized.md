# VIN decoupling sized at a tenth of its value

The first decap_vin held 81 unit PMOS capacitors of 10 um by 10 um, about 100 pF instead of 1 nF, because the unit was taken as 12 pF where it gives about 1.2 pF in inversion (12.3 fF/um2 at tt). In the doubling testbench at 400 uW and tt, VIN fell from 0.93 V to 0.70 V during every charge, and the top plate followed VIN rather than its switch time constant. The capacitor now has 832 units, about 1 nF. At that size its gate tunnelling reaches about 4.7 uA at ff and 50 C with VIN at open circuit, above the 2 uA allowed, so it is placed behind an 800 um lv PMOS switch that EN opens. The decap_gate testbench prints the gate current with EN high and low at each corner.
