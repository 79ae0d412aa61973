# vin_divider: comparator kickback on VTH

With a 0.5 pF filter on VTH, the phase comparator took 42 ns at tt to give a high output after it was enabled with INP 50 mV above VTH. When EN rises, the pair's source node steps from 0 to about 0.5 V and couples through the gate capacitance of the INN device into VTH, which moved up by about 40 mV and recovered with the 50 ns time constant of the 90 kOhm divider and the filter. The filter was raised to about 2 pF, which limits the kick to about 10 mV and still settles VTH within about 1 us of EN. Power-up is now 6.1 ns at tt, 11 ns at ss_cold and 4.7 ns at ff_hot (`powerup_ns`).
