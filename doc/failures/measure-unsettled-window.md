# Steady efficiency read on an unsettled, odd window

The first steady measurement took every whole transfer period from six transfers after regulation engaged to the end of the run. Run A (steady, tt, 400 uW, commit 4058db5) printed 66.70% over 17 transfers while VIN was still settling. An odd count also starts and ends the window on different halves, where the two flying capacitors hold different energy. On one run (steady, tt, 400 uW, commit 685d4cd) every even window from 32 to 46 transfers gives 65.67 to 65.70%, and every odd one 66.05 to 66.31%. The measurement now takes an even count of at least 16 transfers, refuses a window over which the VIN decap gives up or takes more than 0.1% of the input energy, and refuses a run whose energy balance misses by more than 1% of the input power. The bench runs on until such a window exists.
