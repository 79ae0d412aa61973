# vin_divider: charges end late after a short EN drop

The 0.9 VIN divider's string is gated at its foot by EN, so through an EN drop its tap VTH rises towards VIN. The controller restarts about 2 ns after EN returns (the restart without the power-on delay, in the note on the VDD sag across an EN drop), while the tap needs about 0.4 us, 90 kOhm against about 2 pF of compensation, to fall back to 0.91 VIN. The phase comparator then sees a threshold near VIN, and the first charges after the return run on towards VIN before DONE ends them.

The enable measurement now prints the ends of the first ten charges after the return. `signoff sim` of the enable bench at ff_hot, 60% light and 30 uW on commit 7e7bdd0 (before the route estimates to the stage) gave 0.9969, 0.9843, 0.9710 and 0.9609 VIN for the first four, 0.9535 for the fifth and 0.9386 to 0.9379 VIN for the rest, all ended by DONE, within 2.16 us of the return. The first four lie above the 0.96 VIN that the steady runs hold.

Fixed with a VIN-domain copy of EN, `ip/enable_hold.sp`. Its node follows EN up at once and, once EN falls, bleeds through about 2 MOhm of rhigh into 2 pF, so its output ENH falls 2.0, 3.1 and 4.4 us after EN at ff_hot, tt and ss_cold. The divider's foot switch and the decap switch take ENH, so both ride through a short drop, and the tap sits at 0.900 VIN 20 ns after the controller restarts. The block draws at most 1.5 nA, at ff_hot with EN low (`make hold`, commit 69901a4). `signoff sim` of the enable bench at ff_hot, 60% light and 30 uW on commit b15e61d then printed ten ends of 0.9377 to 0.9392 VIN, all ended by DONE, and a lowest VIN after the return of 0.6987 V against 0.6723 V before. A drop longer than the hold but short enough to leave the power-on delay charged still restarts the pump before the tap is back.
