# Start-up bench: a paused transient did not resume

The start-up bench of commit fdeecc9, an earlier commit of this change that did not land, ran its loaded points with `stop when v(xdut.reg) < 0.3 when v(vdd) > 1.1`, and then resumed once to 2 us after that point (at least 16 us, at most 40 us), so that a start-up that regulates late would still end soon after it settled. A stub deck with a few devices paused and resumed cleanly, and the failing point at ss and 50 C, which never regulates on the circuits of that commit, never paused, so the resume was not run on the macro before the commit.

On the macro the pause itself was reported as a failure: ngspice printed "Too many iterations without convergence" with its table of node voltages at the stop, and the resume then either stopped at once with "Timestep too small" at the bias block's kick node (ss_cold, 0 C, 200 uW: regulation engaged at 7.16 us, `signoff sim` outside CI) or made no progress until the bench's 70-minute limit (tt, 200 uW, regulation engaged at 7.76 us; and ss, 50 C, 200 uW on the repaired controller, regulation engaged at 22.47 us). The CI of commit fdeecc9 did not finish within its 7200 s. Its log ends before the macro's sign-off prints, so the stalled run is not seen there, but a tt run that stalls after 7.76 us, with the bench's limit and the sign-off's patience, outlasts the CI.

## Fix

The loaded runs are of fixed length again, 16 us as before commit fdeecc9, and a row may set the length with the deck's parameter t_stop. The rows at ss and 50 C (`make slow_hot`) set 40 us, which hold the repaired start-up's settling at about 20 us and, on a pump that cannot carry its load, several of its 5.6 us restart cycles. The steady and enable benches still run in chunks, but each chunk stops at a fixed time (`stop when time > T`) and resumes from there; no bench stops on a signal.
