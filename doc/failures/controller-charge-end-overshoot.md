# Charge ran past 0.9 VIN at ss_cold

The phase comparator trips when the top plate reaches 0.9 VIN, but in run I the charge switch opened so late that the highest charge end of the steady window at ss_cold and 400 uW was 0.96073, over its maximum of 0.96. The path was timed on a copy of the steady testbench cut to its first 1.6 us (ss_cold, 100% light, 400 uW, no samples), which saves each node of the path. The table gives each node's mid-rail crossing after the top plate crossed 0.9 VIN, for the last charge of that run, and the top plate's peak over VIN.

| Node | Commit 92eca2b | Commit ac30b4a |
| --- | --- | --- |
| SENSE crosses VTH | 0.30 ns | 0.32 ns |
| DONE rises | 3.10 ns | 3.03 ns |
| doneb falls | 3.28 ns | 3.19 ns |
| tnode rises | 5.56 ns | 3.61 ns |
| endb falls | 6.04 ns | 3.82 ns |
| end rises | 6.33 ns | 3.93 ns |
| CHB falls | 6.77 ns | 4.14 ns |
| top plate's peak | 7.29 ns | 4.56 ns |
| peak over VIN | 0.95998 | 0.94276 |

The top plate peaks about 0.4 ns after CHA or CHB falls, when the power stage drops its bootstrap and the gate leaves its lifted level. The slow stage was the pull-up of tnode through XMDS1 and XMDS2, two 0.3 um PMOS in series, which had to charge the 7 um time-out MIM. It took 2.3 ns, and DONE had already fallen again (end disables the comparator) when tnode stood at only 0.86 V.

## What was tried

1. The phase comparator's output pull-up now grows with its current parameter (1.5 um in the phase comparator, 0.6 um as before in the regulation comparator), so the output switches higher on the falling SECOND. DONE came 0.07 ns earlier on the cut deck (last charge 0.95938, comparator alone). The comparator testbench at ss_cold gave a top_delay_ns of 2.676 ns against 2.780 ns, with the regulation comparator's delays unchanged (37.555 and 30.178 ns) and the same 9.59 uA while enabled (commit ac30b4a). Kept.
2. XMDS1 and XMDS2 were widened to 2 um, XMDIN to 0.6 um, XMTON to 0.3 um, XMEIP to 0.8 um and XMCAE and XMCBE to 0.6 um. The steady deck then found no operating point at ss_cold (`controller-resize-operating-point.md`). Not kept.
3. The same with XMCAE and XMCBE at 0.45 um (commit ac30b4a) passed every operating point and gave the right-hand column above. The steady testbench at ss_cold, 100% light and 400 uW then gave a charge_end_high of 0.94399 and a charge_end_ratio of 0.94262, with 1.2006 V, 57.516% (57.77% in run I), 16.912 uW of control power, no time-out and a phase comparator current of 2.3217 uA over 32 periods. The controller testbench at ss_cold gave the figures of the crossings run (0 order errors, wait held, 0.797 ns gap, 142 transitions, hold-off 67.926 ns, time-out 172.013 ns) and 8.9209 uA. At tt the steady run did not settle: its regulation locked into a cycle of three requests of three, two and one transfers, VIN swung between 0.855 and 0.881 V at the entries of S1, and the decap's share of the input over the 8-entry window repeated 1.05, 1.68 and 2.63% up to entry 54, where the deck gave up. Its charges ended at 0.9411 to 0.9420.
4. The comparator of commit 92eca2b with the controller of commit ac30b4a, at tt only: the same cycle (1.07 and 2.67% at entries 46 and 45). The run was stopped there.
5. XMDS1 and XMDS2 at 1 um and XMDIN at 0.3 um, with the rest of commit ac30b4a, at tt only: the same cycle (1.10 and 2.74%). The run was stopped there.
6. XMDS1 and XMDS2 at 0.6 um and XMDIN at 0.3 um, at tt only: the same cycle (1.81 and 2.85% at entries 30 and 31). The run was stopped there.

## What is still open

The sizes of commit ac30b4a are kept, since each milder cut still cycled at tt. The cycle is a regulated steady state rather than a drift. The measurement's own window search, run outside the sign-off on the waveforms of attempt 3 at tt with the deck's settled flag forced to 1, took 78 periods from 2.925 us with a decap share of 0.0107% and gave 1.20029 V, 63.77% (64.11% in run I), 24.23 uW of control power, 12.21 MHz, 3.46 uA in the phase comparator, no time-out and charge ends of 0.94112 to 0.94200. The deck's check compares VIN over a fixed 8 entries of S1, which a cycle of 3 entries never matches, so the steady bench at tt and 400 uW gives no figure until that check covers a whole cycle (12 entries would hold cycles of 1, 2, 3, 4 and 6). The phase comparator runs longer at the higher transfer rate. At ss_cold, 200 uW and 100% light without mismatch, the steady testbench gave 1.2166 uA for it (limit 1.72 uA), with 1.20397 V, 54.219%, 12.026 uW of control power and charge ends of 0.94093 to 0.94100 (commit ac30b4a), so phase_comparator_200u still needs its three mismatch samples. All 16 forced states recovered at ss_cold and at ff_hot (controller_states, commit ac30b4a).

## The steady bench's check

The steady bench now tries windows of 8 entries of S1 and longer, each starting one entry earlier, and stops at the first one that is settled and clear of the skipped transfers. At tt, 100% light and 400 uW (`signoff sim`, no samples, commit ad63f63 with that deck) it stopped at entry 24 on a window of 9 entries, three whole cycles, with a decap share of 0.0442%. The measurement then gave 1.2001 V, 63.745%, 24.26 uW of control power, 12.23 MHz, three transfers at most per request, no time-out and charge ends of 0.94113 to 0.94200, over 18 periods from 2.745 us.
