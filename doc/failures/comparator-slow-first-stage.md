# comparator: regulation delay too long

The first sizing (1.6 uA tail, 1.6 uA second stage, 4 um by 2 um pair) switched too slowly with 5 mV of overdrive at tt for the 30 ns hold-off that the plan gave the controller. Most of the delay was the first-stage output slewing from its low rail up to the trip point of the second stage with only the small-signal current of a 5 mV overdrive. The tail was raised to six bias units and the second-stage sink lowered to two, so the same total current gives the pair 1.5 times the transconductance, and the mirror load was made small. The pair was then made 6 um by 1.5 um, because a ten-sample mismatch run showed that the pair sets nearly all of the offset. The rising delay is now 27.8 ns at tt, 21.0 ns at ff_hot and 37.6 ns at ss_cold (`delay_rise_ns`, comparator testbench, commit cb97973), so the hold-off at ss_cold must be longer than 37.6 ns. The controller testbench gives 72.1 ns there (`holdoff_ns`, ss_cold, commit a332ccb).
