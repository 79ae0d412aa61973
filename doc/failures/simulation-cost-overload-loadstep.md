# Overload and load-step runs spent their points on a catch-up and fixed tails

Both testbenches started VDD at 1.2 V with both flying capacitors empty and raised EN at 10 ns, so VDD sagged through the power-on delay and the pump caught up at its highest rate. They then ran fixed schedules. The overload bench burst at 2 us and ran to 10 us after the release, and the load-step bench read its error from 4.5 us, stepped at 6 and 12 us and ran to 18 us. At tt about 1,500 accepted time points went into each transfer, so the catch-up and the tails after the figures were ready cost as much as the events themselves.

## Change

Both decks now start near the running state in the same way as the steady bench. VDD starts higher by the load's charge over 0.5 us (1.2417 V at 200 uW, 1.2167 V at 80 uW), and half A starts charged to 0.9 of the corner's VIN. Regulation, taken as the first end of a REG request after the first transfer, then engaged at 0.92, 1.20 and 0.76 us at 200 uW (tt, ss_cold, ff_hot), and at 0.83, 1.02 and 0.70 us at 80 uW. The overload burst now starts at 1.6 us and the load step at 2 us, which leaves at least 0.4 us and one regulated transfer before each.

The overload run goes on after the release in chunks of 0.4 us and ends at the first chunk boundary at which six transfers have started after regulation engages again. The measurement takes the mean of the last two periods, as before, and now refuses a run in which the pump did not regulate before the burst, a burst that did not reset the controller (RUN never low inside it), and a run whose last three transfers began before regulation engaged again. It also prints `back_us`, the time from the release to that engagement.

The load-step deck reads its error from regulation onwards instead of from 4.5 us, and ends 3 us after the step down. It prints no error when regulation has not engaged before the step up, or when fewer than two transfers have followed VDD's return to the regulation point after the step down. It prints the times of both extremes, and the heavy step stays 6 us.

## Runs

Every run below is `signoff sim` of one bench at light 1.0 with no samples and the sign-off's options, and the counts come from `rusage all` at the end of each deck. The runs before the change are the decks of commit cd43c05 (the earlier decks with `rusage` added). The overload runs after it are commit 148eaa2, and the load-step runs commit 52c66c1. The ff_hot runs before the change were made with ngspice on a copy of the tt deck that `signoff sim` wrote, with the ff_hot corner's header. The measurement of commit eb83f18 gives the same overload figures on the waveforms of commit 148eaa2.

| Bench, corner | Deck | Accepted points | Rejected points | Newton iterations | Run ends | Figure |
| --- | --- | --- | --- | --- | --- | --- |
| overload, tt | commit cd43c05 | 140,329 | 58,630 | 573,929 | 15.5 us | 1.20354 V |
| overload, tt | commit 148eaa2 | 108,312 | 45,526 | 443,304 | 13.90 us | 1.20586 V |
| overload, ss_cold | commit 148eaa2 | 67,520 | 28,251 | 275,320 | 9.90 us | 1.20769 V |
| overload, ff_hot | commit cd43c05 | 210,481 | 89,809 | 865,896 | 15.5 us | 1.20125 V |
| overload, ff_hot | commit 148eaa2 | 166,254 | 71,079 | 684,257 | 13.10 us | 1.20246 V |
| loadstep, tt | commit cd43c05 | 124,961 | 51,814 | 510,255 | 18 us | 13.873 mV |
| loadstep, tt | commit 52c66c1 | 96,964 | 40,353 | 396,598 | 11 us | 13.874 mV |
| loadstep, ss_cold | commit 52c66c1 | 84,368 | 35,298 | 344,825 | 11 us | 17.886 mV |
| loadstep, ff_hot | commit cd43c05 | 220,537 | 93,066 | 907,269 | 18 us | 8.555 mV |
| loadstep, ff_hot | commit 52c66c1 | 178,845 | 75,534 | 735,303 | 11 us | 7.984 mV |

The burst still reset the controller at every corner and pulled VDD to 0.6963 V (tt), 0.7852 V (ss_cold) and 0.6073 V (ff_hot). Regulation engaged again 7.54, 3.20 and 7.13 us after the release. At tt the first restart after the release held VDD near 0.8 V for 3.1 us (see the note on that restart), which cost about 12,700 points.

The overload figure is read sooner after the pump's return, so it is higher. The waveforms of commit cd43c05, cut six transfers after regulation engaged again, give 1.20595 V at tt and 1.20263 V at ff_hot, and the mean falls slowly to 1.20354 and 1.20125 V over the following 20 transfers. That run at ff_hot pulled VDD to 0.6069 V and engaged again 6.76 us after the release.

In every load-step run of the new deck the largest error is VDD's ripple peak at 80 uW after the step down (at 9.12, 9.19 and 8.95 us), and the droop after the step up (6.63, 8.25 and 5.13 mV) is smaller. At tt the peaks of the six transfers after the step down were 12.7 to 13.9 mV, and the run of commit cd43c05 gave 13.873 mV from its 4.5 us window. The same deck run on to 6 us after the step down at ff_hot (ngspice on a copy of the deck that `signoff sim` wrote) gave the same 7.984 mV at the same instant, with 193,674 accepted points. The run of commit cd43c05 at ff_hot gave 8.555 mV, at 12.10 us, 0.10 us after its step down, where a transfer was under way as the load fell. The size of that overshoot depends on where in the transfer cycle the step falls, so the two schedules sample it at different phases, and the figure at ff_hot moved by 0.57 mV for that reason. The heavy step holds 83% of the points of the tt run.

## What is still open

A heavy step of 3 us instead of 6 us, run with ngspice on a copy of the ss_cold deck of commit 52c66c1, took 49,557 accepted points instead of 84,368 and gave 17.834 mV instead of 17.886 mV, because the ripple peaks after the step down differ from transfer to transfer. The figure is not the same, so the step stays 6 us.
