# Start-up switch too narrow

With two 40 um PMOS in series, VDD needed 4.0 us to come within 20 mV of VIN at 60% light, ff and 50 C, into 2 nF and 48 kOhm. Only about 0.35 V of gate drive is left at the low VIN of that corner, so the pair dropped 0.34 V while the PV cells could still have supplied more current. Widening both devices to 200 um (40 fingers) brought the settling to 2.9 us, against 2.5 us with an ideal 1 Ohm switch in the same testbench, with 0.07 uA of leakage from VIN with EN low.

The block was later rebuilt around a VDD-above-VIN comparator (see startup-reverse-current.md), and that version went back to 40 um pass devices. The 4.0 us rise time into 48 kOhm therefore still holds for the committed block. It is inside the 30 us of the start-up row, and the wider devices were not carried over because the sign-off run had already started on the committed netlist.
