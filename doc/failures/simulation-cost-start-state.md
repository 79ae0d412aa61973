# Steady runs spent a quarter of their points catching up after EN

The steady bench started VDD at 1.2 V and raised EN at 10 ns. VDD then fell under the load through the controller's power-on delay, to 1.124 V at the first transfer (0.78 us after EN at tt, 200 uW), and the pump ran 12 transfers at its highest rate before REG first fell at 1.6 us. Each transfer costs about 1,500 accepted time points whatever its rate, so the catch-up took 16,226 of the run's 69,323 points. The bench also ran a fixed 20 entries of S1, and its chunks of 1.2 us ran on past the entry that it needed.

## What was tried

Every run below is the steady deck at tt, 200 uW, 100% light, run to the end of its own loop with one ngspice thread and the sign-off's options, with `rusage` added to a copy of the deck that `signoff sim` wrote. The figures come from `benches/measure.py` on each run's own waveforms.

| Deck | Accepted points | Rejected points | Newton iterations | Run ends | Window |
| --- | --- | --- | --- | --- | --- |
| commit 83d1895 | 69,323 | 29,814 | 307,173 | 8.40 us, S1 entry 20 | 26 periods from 2.95 us |
| VDD started high, window check, 1.2 us chunks | 48,046 | 20,666 | 212,967 | 6.00 us, S1 entry 15 | 16 periods from 2.69 us |
| as above, half A charged, 0.48 us chunks (commit 585243a) | 44,147 | 19,000 | 195,710 | 5.76 us, S1 entry 14 | 16 periods from 2.32 us |

| Deck | vdd_mean | efficiency_pct | control_uw | balance_pct |
| --- | --- | --- | --- | --- |
| commit 83d1895 | 1.20372 V | 60.3018% | 16.2054 uW | -0.0221% |
| VDD started high, window check, 1.2 us chunks | 1.20352 V | 60.2907% | 16.2123 uW | -0.0218% |
| commit 585243a | 1.20348 V | 60.2809% | 16.2221 uW | -0.0219% |

Every row was also run through `signoff sim` (steady, tt, light 1.0, load 200 uW, no samples), and each gave the same figures and the same count of accepted points.

A higher VDD alone does not shorten a run whose length is a count of transfers: the catch-up transfers are simply replaced by regulated ones. The gain comes from stopping the run once the measurement's window exists, which is six transfers and 16 periods after regulation engages, so the deck now checks that condition itself and keeps its count of S1 entries only as a floor.

With VDD alone started high, the first transfer still lifted nothing. Reset holds both flying capacitors empty, and half A, which delivers first in S3, reached VDD with its top plate below it, so VDD fell to 1.166 V before the catch-up. Half A now starts charged to 0.9 of the corner's VIN, and VDD's lowest point became 1.184 V.

VDD started above regulation leaves no clear lowest point before the first transfer at a corner where the power-on delay is short, and the regulated ripple's minimum drifts slowly through the run, so a window measured from VDD's lowest point could start late in the run. The measurement now takes regulation from the first end of a REG request after the first transfer, and the deck finds it in the same way.

The same start of VDD (by the 80 uW load's charge over 0.5 us) was tried on the load-step bench, on a copy of its deck at tt with the circuits of commit 83d1895. It saved almost nothing: 117,133 accepted and 50,187 rejected points and 487,389 Newton iterations, against 118,417, 50,781 and 492,793 from 1.2 V, with an error of 13.918 mV against 13.893 mV. At 80 uW the power-on delay takes only about 30 mV from VDD, and the bench's fixed times (the error read from 4.5 us, the steps at 6 and 12 us, the end at 18 us) set its cost, so the load-step deck was left as it was.

## What is still open

One run at another corner was made with commit 585243a: steady at ss_cold, 200 uW, 100% light, no samples, through `signoff sim`. The first transfer followed EN by 0.91 us, VDD dipped to 1.175 V, and the run stopped at S1 entry 16 and 7.68 us with 53,088 accepted points, since its window had to wait for regulation beyond the floor of 12 entries. It gave 1.2045 V, 54.817% and a balance of -0.0379% over 18 periods from 3.14 us. No run of commit 83d1895 at that corner was made to compare with, and ff_hot, 30 uW and 400 uW have not been run with the new start. The VIN decap still starts from its leakage level of about 0.33 V, as it does in a real start. VIN at the entries of S1 comes within 0.5 mV of its final value about 0.9 us after regulation engages (commit 585243a), inside the six transfers that the measurement skips, so a charged decap would not move the window at tt and 200 uW. The load-step, overload and enable benches still start from VDD at 1.2 V. Their cost is set by their fixed times, so a shorter schedule for each, checked at every corner, is the next step. The first EN rise of the enable bench is left alone, because its VIN minimum must stay that of a real start from a discharged decap.

## The floor of 30 entries at 400 uW

The deck ran at least 30 entries of S1 at 400 uW, a floor set before it checked its own window, so that a run whose pump never satisfies REG (ff_hot) would hold enough transfers for the measurement's second half. That case is now held by the unregulated count of 24 entries, so the floor at 400 uW became the 12 of 100 and 200 uW. The steady bench at tt, 400 uW and 100% light (`signoff sim`, no samples, this change) then stopped at S1 entry 21, once VIN had settled (0.0395% of the input at entry 21, 0.278% at entry 20), and took 11.5 minutes on a machine shared with three other simulations, against 19.6 minutes in run I. It gave 64.116% (64.11% in run I), 1.1998 V, 0.95553 and 0.95634 for the lowest and highest charge ends (0.9556 and 0.9563 in run I) over 18 periods from 2.47 us. Its time points were not counted.

The limit on entries kept its old form, 24 beyond the floor, and so fell from 54 to 36 at 400 uW. At ff_hot, where the pump cannot hold VDD, VIN was still drifting at entry 36 (0.0776% of the input against the deck's 0.05%), so the deck gave up and the measurement refused the run for an unsettled VIN instead of going on until VIN settled (`signoff sim`, steady, ff_hot, 400 uW, 100% light, this change). The limit at 400 uW is 54 entries again.

## The enable testbench

The enable testbench runs a fixed schedule: EN rises at 10 ns with the macro off and VDD at 1.2 V, falls at 5 us for 1 us, and the run went on for 10 us after the return (14 us at light loads). It now stops once the window of its final mean exists, which is three P1 periods after the first end of a REG request after the restart, plus five periods to average. That gains little, because the schedule was already close to what the figures need at 400 uW.

| Run (commit 92eca2b circuits, 400 uW, 100% light, by hand, one thread) | Accepted points | Rejected points | Newton iterations | Run ends | vdd_final_v |
| --- | --- | --- | --- | --- | --- |
| tt, fixed schedule | 256,974 | 107,696 | 1,050,052 | 16.00 us | 1.20178 V |
| tt, stop once the window exists | 250,565 | 104,933 | 1,023,505 | 15.60 us | 1.20087 V |
| ss_cold, fixed schedule | stops at 7.604 us with 71,645 accepted points | | | | none |
| ss_cold, stop once the window exists | 179,364 | 74,812 | 729,542 | 14.40 us | 1.20264 V |

At ff_hot and 400 uW no request ends after the return, and VDD was still rising by 4.6 mV from one window of five periods to the next at 16 us, so the run went to its limit and took the last periods, as before. It gave 310,612 accepted and 133,461 rejected points and 1,278,933 Newton iterations, with vdd_final_v 1.11457 V and vin_first_min_v 0.725756 V, the figures of run I. The fixed schedule was not run at ff_hot. At tt, 60% light and 30 uW (`signoff sim`, no counts printed) the request after the return ended at 6.91 us and the run stopped at 14.0 us instead of 20 us, with vdd_final_v 1.2063 V over three periods from 7.97 us and vin_first_min_v 0.71541 V.

The other figures of the tt runs at 400 uW agree within 1 uV (vin_first_min_v 0.800646 V, vdd_return_min_v 0.907640 V).

At tt the first request after EN ends at 4.25 us, and at ss_cold VDD only reaches 1.20 V at 5 us, so the drop cannot move earlier. The drop takes VDD to 0.908 V at tt. The controller's power-on delay after the return (RUN rises 1.08 us after EN at tt and 1.37 us at ss_cold) takes about 0.13 V of that, and the pump refills VDD at about 42 mV/us, its margin over 400 uW. The first request after the return therefore ends only at 14.02 us at tt (12.15 us at ss_cold), and both parts of the run cost 13,000 to 23,000 accepted points per us. The window then needs 1.5 us more at tt.

A shorter enable run needs a shorter recovery, which only the circuit can give. A restart without the full power-on delay when VDD is still above the power-good trip begins the catch-up at the return from about 1.04 V instead of 0.91 V at tt. The section below gives what it gained.

### Restart without the power-on delay

EN low no longer discharges the power-on node. The reset that the latches, RUN and the start-up switch see is the NAND of the power-on node and EN, so EN low still stops the pump at once and resets the latches into the sharing state. The node's keeper follows that reset and lets go while EN is low, and an NMOS biased at 0.1 VDD from the power-good string bleeds a few nA from the node (about 1 nA at tt, 15 nA at ff_hot). A 1 us drop therefore leaves the node charged, and RUN rises a few ns after EN returns. The bleed still takes the node to ground in any operating point with EN low, so the first EN rise of every deck waits out the whole power-on delay, and the power-on node holds no charge at power-down. A power-good loss, an illegal state and a brown-out still discharge the node as before.

In the controller testbench, with VDD held at the corner's supply and a 1 us EN drop after the other measurements, RUN fell 1.6 to 1.8 ns after EN, the latches held the sharing state through the drop, and RUN rose 1.9 ns (tt), 2.4 ns (ss_cold) and 1.6 ns (ff_hot) after EN returned, with the power-on node at 1.2047, 1.1677 and 1.2232 V at the return. The first release, from the operating point with EN low, still took 0.765, 0.984 and 0.603 us (0.755 us at tt before). The tt and ss_cold runs are `signoff sim` of commit 99ef1ef, and the ff_hot run is the deck that `signoff sim` wrote for commit aad0028, run by hand, because it took longer than the configuration's 15 minutes on the shared machine. That commit moved the drop from 9.1 to 9.02 us and ended the run 0.3 us after the return.

Every run below is the enable deck at 400 uW and 100% light that `signoff sim` wrote for commit 99ef1ef, run by hand with one ngspice thread and `rusage all` added at the end of its control block. The figures before are those of the table above, on the circuits of commit 92eca2b, because the deck at commit df6355b was not counted.

| Run | Accepted points | Rejected points | Newton iterations | First request ends | Run ends | vdd_return_min_v | vdd_final_v |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, before | 250,565 | 104,933 | 1,023,505 | 14.02 us | 15.60 us | 0.907640 V | 1.20087 V |
| tt, restart without the delay | 222,518 | 93,180 | 908,520 | 10.67 us | 12.40 us | 1.02828 V | 1.20111 V |
| ss_cold, before | 179,364 | 74,812 | 729,542 | 12.15 us | 14.40 us | 0.99453 V | 1.20264 V |
| ss_cold, restart without the delay | 181,982 | 76,081 | 739,269 | 11.21 us | 13.20 us | 0.999651 V | 1.20186 V |

The first part of each run is unchanged: vin_first_min_v is 0.806501 V at tt and 0.911263 V at ss_cold (0.8065 V and 0.9134 V in run J). vin_return_min_v is 0.778083 V at tt and 0.887919 V at ss_cold.

The first start is unchanged. The start-up testbench at tt, 100% light and no load (`signoff sim`, commit aad0028, no samples) settled after 5.00971 us at 1.20891 V, against 5.01516 us and 1.20892 V on run J's waveforms. The power-down testbench at ff_hot with the 30 uW load gave 2.2626 uA from VIN (2.263 uA in run J), but VDD stays near zero there, so it does not exercise the bleed.

The controller recovered from each of its 16 forced latch states at ss_cold and at ff_hot (`signoff sim` of the controller_states bench, with the controller of commit 99ef1ef).

The gain is smaller than the 3.4 us by which the first request ends sooner at tt. The old power-on delay was cheap to simulate, because the controller stood still, and the catch-up costs a count of transfers that the restart only shortens, since the pump's margin over 400 uW still sets the refill at about 42 mV/us. At tt the run took 11% fewer accepted points and Newton iterations. At ss_cold VDD still fell to 1.000 V after the return, 5 mV above its low point before, and the counts did not fall. The wall times were 36.8 minutes at tt and 31.0 minutes at ss_cold (40.0 and 29.9 minutes in run J), with three to five other simulations on the machine.
