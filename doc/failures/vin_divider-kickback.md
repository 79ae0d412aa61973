# vin_divider: comparator kickback on VTH

With a 0.5 pF filter on VTH, the phase comparator was slow at tt to give a high output after it was enabled with INP 50 mV above VTH. When EN rises, the pair's source node steps from 0 to about 0.5 V and couples through the gate capacitance of the INN device into VTH, which moved up and recovered with the time constant of the 90 kOhm divider and the filter, about 45 ns. The filter was raised to about 2 pF, which cuts the kick by the ratio of the capacitors and still settles VTH with a time constant of about 180 ns. Power-up is now 6.2 ns at tt, 11.0 ns at ss_cold and 4.7 ns at ff_hot (`powerup_ns`, comparator testbench, commit cb97973).
