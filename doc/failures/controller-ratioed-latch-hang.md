# Controller hung between S2 and S4

In the 30 uW, 60% light steady run at tt without the 0.2 ns step limit, the controller stopped 10.5 us into the run with P1 and P3 both low while REG asked for charge, and VDD sagged from 1.21 V to 0.75 V over the next 12 us. After the S3 to S4 transition, s2 rested at 0.74 V and s4 at 0.75 V. The latches were ratioed: weak keepers were overridden by set, clear and no-state pull-up stacks. While s3 cleared, the no-state pull-up began to raise s2, s2 and s4 cleared each other, and the three fights found a DC equilibrium between the rails. With the step limit the same race happened to resolve, so the fault stayed hidden.

The latches are now static CMOS. Each state latch is set only by its predecessor together with a go signal (hold-off, charge end, REG and the sharing interlock, or the sharing delay, RUN and the charge interlock) and cleared only by its successor or reset, so no device fights another. A state with no latch set, or with two opposite latches set, discharges the power-on delay, which resets the ring into S2.
