# Controller delays scaled the wrong way for the larger MIMs

When the controller's MIM capacitors were raised to the kit's 7 um minimum, the delay PMOS were first lengthened with the capacitance, where they had to be shortened to keep each RC product. The controller bench at tt then gave a hold-off of 1192 ns and a time-out of 255 ns, against the intended 30 ns hold-off and a time-out of 120 to 150 ns. The PMOS lengths now fall with the added capacitance (blanking 0.4 um, hold-off 6 um, time-out two of 7.5 um, sharing 1.2 um).
