# N-well junction written with an unlisted kit cell

The estimated n-well load of each flying capacitor was first written with the kit's ddnwpsub subcircuit, the n-well to p-substrate junction. ngspice accepts it, but signoff does not list ddnwpsub among the kit's devices and refused the schematic of power_stage. The load now uses isolbox, which contains that same junction, with its isolated p-well terminal tied to the n-well so that only the well to substrate diode remains. The capacitance is unchanged, about 1 pF for each half at 0 V.
