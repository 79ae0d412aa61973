# Forced-state testbench passed a ring that stalls after one cycle

The forced-state testbench stopped once P1 and P3 had each risen twice after the last illegal instant, but its check then asked for only one rise of each. A state that had not completed that cycle by 1.4 us ran to the limit and was judged on the whole run. A controller that ran S3, S4 and S1 once after recovery and then stuck, with its latches legal, therefore gave recovered 1, as did a restart that recovered just before the limit.

The check now counts a run as recovered only when the stopping rule's whole cycle followed recovery. A run that reaches 1.4 us fails, both phases must rise twice after the last illegal instant, and a P1 or P3 edge must lie within one 25 ns chunk and one output step of the end. Stub runs of the deck on ideal waveforms cover a stall in S1 and a stall in S2 after one cycle and a recovery with one rise of each phase before the limit, and all three give 0. Under the old check each of the three gave 1.
