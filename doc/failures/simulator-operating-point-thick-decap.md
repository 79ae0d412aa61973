# simulator: the operating point of one sample failed with 276 thick units

In run N (`.ci/run` on commit bd5d355, with 276 sg13_hv_pmos units in the always-on VIN decap) the steady run at ss_cold, 200 uW and 100% light, mismatch sample 1, stopped before its first time step: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice gave "Transient op failed, timestep too small", naming a well diode of the power stage. The other 44 runs of run N that hold decap_vin passed their operating point, and run K, with the thin-oxide decap alone, passed all of its runs.

The thick units draw no DC current, since their drain, source and body all sit on VIN, so the circuit's operating point is the same; what changes is Newton's path to it. The same deck with its transient cut to 2 ns (`tran 1n 2n` after the deck's own operating point) failed with 276 units and passed with 275 units, with the 276 units split into two instances of 138, and with 138 units of twice the width, and the plain DC operating point passed with 276. Of these, 275 keeps the instance count, so every mismatch draw of every device stays as it was.

Fixed by taking 275 thick units, about 0.4% less always-on capacitance. The same 2 ns cut of every run deck of run N that holds decap_vin, with 275 units, passed its operating point in all of them before run O, and run O (commit 9965555) then passed every run. The fix relies on the path that Newton takes and not on a margin, so a later change to the netlist can meet the same stop at another sample; a run that stops there fails the sign-off, as this one did.
