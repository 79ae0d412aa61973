# doubler: VDD sags to 0.90 V across a 1 us EN drop

In the enable testbench at 400 uW and tt (commit 79195be), VDD fell from 1.20 V to 0.904 V after EN dropped for 1 us and rose again. The decap stayed charged and VIN fell no lower than 0.808 V, so the sag is the load draining the 2 nF while the controller is held in reset and then counts its power-on delay (about 0.9 us after EN returns). The pump recovered and the mean VDD at the end of the run was 1.2002 V. A longer drop, or a heavier load, takes VDD below the 0.75 V at which the pump stalls, which the brown-out recovery of the controller must cover.
