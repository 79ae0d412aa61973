# Start-up switch too narrow

With two 40 um PMOS in series, VDD needed 4.0 us to come within 20 mV of VIN at 60% light, ff and 50 C, into 2 nF and 48 kOhm. Only about 0.35 V of gate drive is left at the low VIN of that corner, so the pair dropped 0.34 V while the PV cells could still have supplied more current. Both devices were widened to 200 um (40 fingers). VDD now settles within 20 mV of VIN in 2.9 us, against 2.5 us with an ideal 1 Ohm switch in the same testbench, so the PV current sets the rest of the time. The leakage from VIN with EN low stays at 0.07 uA.
