# Start-up path discharged VDD into VIN during reset

The first start-up block gated its second PMOS with RUN alone, so it was fully on for as long as the controller sat in reset. In the steady testbench, which starts with VDD at 1.2 V and raises EN after the operating point, VDD fell to VIN soon after EN rose, through the start-up path in reverse. The pump then had to restart a 400 uW load from below 1 V, where the phase comparator has no headroom and every charge ran to its time-out, and VDD collapsed. The same path would empty VDD into the cells on any short EN low pulse.

The pass device's gate is now low only while VDD is below VIN and RUN is low. A PMOS mirror between VIN and VDD with two 0.1 uA sinks, enabled by EN, detects VDD above VIN, and a NOR with RUN drives the gate. VDD now falls only by the load's discharge during the reset, to 1.047 V at 0.90 us, and the macro regulates at 1.2019 V (steady, tt, 400 uW, commit 685d4cd).
