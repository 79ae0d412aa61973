* Stand-in doubler for the load-step deck
* Transfers every 125 ns from 0.8 us, REG held high until engaged and pulsing after it,
* no requests from 8.0 us until quiet_end, and VDD given as corners of a PWL.
.subckt doubler VIN VDD VREF EN VSS
vclock1 clock1 VSS pulse(0 1 0 1n 1n 40n 250n)
vclock3 clock3 VSS pulse(0 1 125n 1n 1n 40n 250n)
vgate gate VSS pwl(0 0 0.8u 0 0.81u 1)
bp1 p1 VSS v = 1.2 * v(clock1) * v(gate)
bp3 p3 VSS v = 1.2 * v(clock3) * v(gate)
vheld held VSS pwl(0 0 0.8u 0 0.81u 1 {engaged} 1 {engaged + 10n} 0)
vpulses pulses VSS pulse(0 1 100n 1n 1n 20n 125n)
vquiet quiet VSS pwl(0 1 8.0u 1 8.01u 0 {quiet_end} 0 {quiet_end + 10n} 1)
breg reg VSS v = 1.2 * max(v(held), v(pulses) * v(quiet) * (time > engaged ? 1 : 0))
vvdd VDD VSS pwl(0 {vdd_start} 1u 1.2 2u 1.2 2.3u {1.2 - droop} 3u 1.2 8u 1.2 8.2u {1.2 + overshoot} 8.6u 1.2)
rtop topa VSS 1k
.ends doubler
