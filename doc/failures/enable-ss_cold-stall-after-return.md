# enable: ngspice stops 1.8 us after the return at ss_cold

With 400 pF of decap_vin on VIN and the 45 kOhm soft start (commit 85fbe9a), the enable testbench at ss_cold and 400 uW stopped at 7.84 us with "Timestep too small", the step cut to 1.25e-20 s, naming the diode of the PV model. A copy of the same deck that wrote its waveforms shows ordinary operation up to the stop. The pump had restarted 1.38 us after EN returned, VDD had fallen to 0.996 V and was climbing again, VIN stood between 0.95 and 1.04 V, and the stop fell at the end of a P1 phase, after DONE had ended the charge and before the sharing phase. This is the stall described in the note on "timestep too small" at controller state changes, met at a new point of the trajectory. The figures measured before the stop are a lowest VIN of 0.898 V after the first EN rise (at 4.79 us, a transfer in regulation), 0.947 V after the return and a lowest VDD of 0.996 V. ngspice's error voids the run, so enable_recovery_400u had no figure at ss_cold. With the 65 kOhm resistor of before (commit e37c6e4) the same run went through to its end.
