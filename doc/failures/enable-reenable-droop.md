# doubler: VDD sags to 0.90 V across a 1 us EN drop

In the enable testbench at 400 uW and tt (commit 79195be), VDD fell from 1.20 V to 0.904 V after EN dropped for 1 us and rose again. The decap stayed charged and VIN fell no lower than 0.808 V, so the sag is the load draining the 2 nF while the controller is held in reset and then counts its power-on delay (about 0.9 us after EN returns). The pump recovered and the mean VDD at the end of the run was 1.2002 V. A longer drop, or a heavier load, takes VDD below the 0.75 V at which the pump stalls, which the brown-out recovery of the controller must cover.

The controller no longer waits out its power-on delay after a short drop. EN low leaves the power-on node charged, and the reset that the latches and RUN see is the NAND of that node and EN, so the pump restarts a few ns after EN returns while VDD stays above the power-good trip. In the enable testbench at 400 uW and tt (commit 99ef1ef) VDD now falls no lower than 1.028 V across the drop, and the first request after the return ends 4.7 us after it instead of 8.0 us. The runs are in the enable part of the note on the simulation cost of the start state.
