# vin_divider: charges end late after a short EN drop

The 0.9 VIN divider's string is gated at its foot by EN, so through an EN drop its tap VTH rises towards VIN. The controller restarts about 2 ns after EN returns (the restart without the power-on delay, in the note on the VDD sag across an EN drop), while the tap needs about 0.4 us, 90 kOhm against about 2 pF of compensation, to fall back to 0.91 VIN. The phase comparator then sees a threshold near VIN, and the first charges after the return run on towards VIN before DONE ends them.

The enable measurement now prints the ends of the first ten charges after the return. `signoff sim` of the enable bench at ff_hot, 60% light and 30 uW on commit 7e7bdd0 (before the route estimates to the stage) gave 0.9969, 0.9843, 0.9710 and 0.9609 VIN for the first four, 0.9535 for the fifth and 0.9386 to 0.9379 VIN for the rest, all ended by DONE, within 2.16 us of the return. The first four lie above the 0.96 VIN that the steady runs hold.

Not fixed. The string kept on through a short drop, fed from a VIN-domain copy of the power-on node, or RUN held until the tap is back, would end these charges at 0.9 VIN; either changes the first charges of every EN return, so the six enable runs (8 to 48 minutes each) must recheck it, and the late ends stand in `signoff/pending` meanwhile.
