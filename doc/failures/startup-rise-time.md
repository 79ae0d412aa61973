# Start-up switch too narrow

With two 40 um PMOS in series, the first start-up block raised VDD towards VIN slowly at 60% light, ff and 50 C, into 2 nF and 48 kOhm. Little gate drive is left at the low VIN of that corner, so the pair dropped a large part of VIN while the PV cells could still have supplied more current. Both devices were widened to 200 um (40 fingers).

The block was later rebuilt around a VDD-above-VIN comparator (see startup-reverse-current.md), and that version went back to 40 um pass devices. Its rise at that corner was not measured again in the same testbench. The start-up rows cover the case instead: at ss, 50 C, 60% light and 30 uW VDD settled 22.7 us after EN (startup, row startup_dim_hot, run A on commit 4058db5), inside the 30 us of the start-up row.
