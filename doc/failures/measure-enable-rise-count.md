# Enable testbench lost a P1 rise between its count and its measures

The first version of the enable testbench's chunked tail counted P1 rises with vector operations, from the first accepted point after the restart's P1 rise, and then found the same rises with `meas ... rise=N from=` that time. At tt and 400 uW (commit 92eca2b with that testbench, run by hand) the run quit at its check at 9.6 us with "P1 rises after the restart not found". The time passed to `from` is printed to six digits (7.199123456e-06 becomes 7.19912E-06), and steps at a P1 edge are often a few ps, so `from` can fall just before the interpolated crossing of the restart's own rise. The measure then counts that rise too and returns a time before the floor, which the check refuses. That is the likely cause, since the run wrote no waveforms, because the deck quit before writing them. Both the count and the measures now start 10 ns before a P1 rise, where P1 is still low, so they count the same edges whatever the rounding.
