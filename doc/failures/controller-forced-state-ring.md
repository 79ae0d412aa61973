# Controller raced from forced latch states

With all four state latches forced set, and again with two neighbouring latches forced set, the controller did not settle into its sequence. It ran round the ring every few nanoseconds instead. The forced states leave the hold-off, charge-end and sharing timers elapsed, because the charge decode (S1 or S3) and the sharing decode (S2 or S4) are never both low for the nanosecond that a timer needs to discharge, so nothing slowed the ring once it started. Two changes fix it. Any set of two opposite latches now discharges the power-on delay node through an NMOS stack, which forces reset into S2 and restarts the power-on delay. Every set path also carries an interlock, so a charge state can only be entered once the charge timers have reset (holdb) and a sharing state only once the sharing timer has reset (shb). The forced-state testbench then brings all 16 states back into the sequence at tt, ss_cold and ff_hot (controller_states, one run a state, tt on commit da34936, ss_cold and ff_hot on commit a332ccb).
