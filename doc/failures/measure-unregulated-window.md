# The steady measurement refused every run whose pump never satisfied REG

At ff_hot and 400 uW the pump cannot hold VDD at 1.2 V, so REG stays high for the whole run. The steady measurement is meant to judge such a run on its second half, to show how far it falls short, but it then refused it with "no REG request": the count of transfers per request looked for a rise of REG inside the window, and a request that began before the window and never ended has none. The refusal hid every other figure of the run, among them both charge-end rows at ff_hot, which were listed as unmet although nothing had measured them. Each of those runs cost about 27 minutes of the sign-off (run J).

A window in which REG stays high from its first to its last point is now one request, counted from REG's last rise before the window (or from the start of the run), so every transfer of the window follows it. A window in which REG is low and never rises is still refused, because the pump has no request to answer there. Tests cover both cases and the count from an earlier rise.

Measured again on run J's own waveform of the steady testbench at ff_hot, 400 uW and 100% light (commit df6355b, 52 entries of S1), the window holds 50 transfers, all under one request. The lowest and highest charge ends are 0.93549 and 0.93585 of VIN with no time-out, VDD averages 1.1377 V, and the efficiency is 65.01% with 30.72 uW of control power and a balance of -0.115%.

VIN settled to the testbench's own limit only at entry 52 of S1 in that run, because VDD creeps up for the whole run, against the testbench's limit of 54 entries at 400 uW. The limit is now 64 entries, so that a small change in the circuit does not turn the figures into a refusal. It costs nothing in a run that settles earlier.

The steady testbench at ff_hot, 400 uW and 100% light through `signoff sim` (commit 353dc36, no samples, with the NOR3 charge-entry gate) then stopped at entry 51 of S1 and gave charge ends of 0.93553 and 0.93588 with no time-out, 48 transfers under one request, 1.1388 V and 65.06%. Both charge-end rows are met at ff_hot. At tt and 400 uW the same commit gave 1.2002 V, 63.76%, 24.15 uW of control power and charge ends of 0.94113 and 0.94200.
