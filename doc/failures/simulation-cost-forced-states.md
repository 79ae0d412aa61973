# Forced-state runs spent most of their points on a ring that was already legal

The forced-state testbench starts the controller alone in each of its 16 latch states and checks that it reaches the S1 to S4 sequence and stays legal. With EN, REG and DONE held high the controller rings through S1 to S4 as fast as its timers allow, with a P1 period of 169.9 ns at ss_cold and 100.5 ns at ff_hot, and every period costs about 3,600 accepted time points at ff_hot. The deck ran a fixed 1.4 us with the step held to 0.2 ns, so a state that recovered within 100 ns spent nine tenths of its run on a ring whose legality had long been shown. The eight states that the controller treats as illegal at once (no latch set, or two opposite ones: 0, 5, 7, 10, 11, 13, 14 and 15) restart the power-on delay and spent about 5,000 points of the wait at the step limit.

## Change

The deck now runs in chunks of 25 ns and stops at the first chunk boundary at which P1 and P3 have each risen twice after the last illegal instant and the latches are legal. The phase that rose last has then come round once more, so a whole S1 to S4 cycle has followed recovery with every latch legal. A state that has not done so by 1.4 us runs to 1.4 us, and the check that follows the run is the one of the fixed-length deck, taken up to the end of the run. A run whose transient gives up before its chunk ends, or that lacks a latch or phase vector, stops the deck with an error.

The 0.2 ns step limit is gone. ngspice still limits the step to the 0.5 ns output step when no maximum is given. Without the limit every run reached its stop, and every run of the fixed-length deck reached 1.4 us (see the runs below), but a 10 ns output step was not safe (see below).

The last illegal instant is now taken from the flag's vector, at the middle of its last step from illegal to legal, which is where the measure interpolated it. The measure finds no crossing inside the first time step, and with a 10 ns output step every state whose latches resolve within that step failed the check although it had recovered.

## Why an early stop cannot pass a state that the fixed run fails

The fixed run fails a state when the latches are illegal at 1.4 us, when they turn illegal again after recovery, or when P1 or P3 never rises after the last illegal instant. When the new deck stops, the latches have been legal since the last illegal instant and both phases have risen twice after it, so the fixed run could fail that state only through an illegal instant after the stop. Once a whole cycle has run with constant supplies and inputs, nothing carries over from one cycle to the next. The blanking, hold-off, time-out and sharing timers reset in every cycle, the power-on delay node only rises further once it has released reset, and the power-good and brown-out detectors see constant supplies. Each later cycle therefore repeats the one that was seen, and a state that has not recovered by 1.4 us still fails exactly as it did.

The fixed-length runs before this change agree. In all 32 of them the latches stayed legal from the point at which the new deck would stop (the second rise of both phases after the last illegal instant) to 1.4 us, over the last 155 to 1,289 ns of the run. Every P1 and P3 period that ended after that point was 169.926 ns at ss_cold (114 periods) and 100.524 ns at ff_hot (298 periods), each to within 0.2 ps.

| Corner | States | Last illegal instant | Both phases risen (recovery_ns) | New deck stops |
| --- | --- | --- | --- | --- |
| ss_cold | 1, 2, 3, 4, 6, 8, 9, 12 | legal from the start | 20 to 103 ns | 200 to 275 ns |
| ss_cold | 0, 5, 7, 10, 11, 13, 14, 15 | 0.07 to 0.39 ns | 1072 to 1075 ns | 1250 ns |
| ff_hot | 1, 2, 3, 4, 6, 8, 9, 12 | legal from the start | 11 to 60 ns | 125 to 175 ns |
| ff_hot | 0, 5, 7, 10, 11, 13, 14, 15 | 0.04 to 0.23 ns | 619 to 623 ns | 725 ns |

At ss_cold the restarting states recover 325 ns before the limit of 1.4 us, which is less than two periods of the ring.

## Runs

Every run below is `signoff sim` of the forced-state bench at ss_cold and ff_hot, all 16 states, with the sign-off's options and the deck's reltol of 1e-4. The counts come from `rusage all` at the end of the deck, added to a copy of the deck under build/ for the runs made before this change. All runs are on the circuits of commit e56c91f.

| Deck | Step | Accepted points | Rejected points | Newton iterations | Most at ss_cold | Most at ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| commit e56c91f, fixed 1.4 us | limit 0.2 ns | 1,074,123 | 259,691 | 3,755,031 | state 6: 35,949 points, 126,680 iterations | state 6: 50,315 points, 182,223 iterations |
| commit e56c91f without the limit, fixed 1.4 us | 0.5 ns output step | 975,349 | 264,113 | 3,558,063 | state 6: 33,136, 121,642 | state 6: 47,767, 176,652 |
| early stop, 25 ns chunks | limit 0.2 ns | 287,899 | 58,719 | 943,905 | state 5: 13,140, 39,820 | state 5: 9,829, 31,633 |
| early stop, 25 ns chunks (this change) | 0.5 ns output step | 238,712 | 59,901 | 848,636 | state 5: 9,739, 33,323 | state 5: 7,911, 27,981 |
| early stop, 10 ns chunks | 0.5 ns output step | 241,481 | 59,969 | 860,844 | state 5: 9,972, 34,399 | state 5: 8,122, 28,735 |
| early stop, 25 ns chunks | 10 ns output step | 6 runs stopped, 6 failed | | | | |

The fixed-length deck without the 0.2 ns limit ran every one of the 32 runs to 1.4 us, with recovered 1 in each and no illegal instant after recovery, so the limit is not needed at either corner. On its own it saves 9% of the accepted points: 23 to 24% in the restarting states at ss_cold, whose power-on wait is the longest, 10% in those at ff_hot, and 5 to 8% in the states that ring from the start.

The change takes 4.5 times fewer accepted points and 4.4 times fewer Newton iterations over the 32 runs. The restarting states now cost the most, 7,400 to 9,700 accepted points each, of which the power-on wait up to the release of reset is about 2,500 at ss_cold (0.98 us) and 2,000 at ff_hot (0.57 us).

Every run of every variant except the 10 ns output step gave recovered 1. recovery_ns moved by at most 1 ps with the chunks alone, and by at most 22 ps once the 0.2 ns limit was gone (fixed length or early stop, which agree within 4 ps), against a limit on the step of 200 ps before and 500 ps now.

## What did not work

A 10 ns output step, which is what the macro's benches use, stopped 6 of the 32 runs with "Timestep too small" (trouble with node "en") during the power-on wait of a restarting state, each about 1 ns after a chunk boundary, where ngspice starts again with a step of a tenth of the output step. The deck refused each of those runs with the time at which its transient gave up, so none gave a figure. It also failed 6 restarting states that had recovered (state 7 at both corners, and 10, 11, 14 and 15 at ff_hot), whose latches had resolved inside the first time step of 0.1 ns, through the measure described above. Chunks of 10 ns instead of 25 ns stopped the ring sooner but cost about four points at every boundary, where ngspice shortens the step, and gave 241,481 accepted points in all against 238,712.
