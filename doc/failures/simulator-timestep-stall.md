# ngspice stops with "timestep too small" at controller state changes

Runs of the whole macro stopped at controller state changes with "Timestep too small", the step cut to 1.25e-20 s, naming a different device or node each time. A 0.2 ns step limit kept most runs alive, at two to four times the CPU time, but did not make a run safe: the steady run at tt and 400 uW stopped at 2.76 us on commit dd96279 and ran to its end on commit 685d4cd, which differ only in the length of the simulation chunks.

## Cause

Two things meet at each stop.

The first is a time step that holds a whole cascade of logic edges. At ss_cold, five stopping steady decks of commit 0fd60c8 (100 uW at 80% light; 200 uW samples 2 and 3; 30 uW at 60% light, nominal and sample 2) all stop between 1.02 and 1.66 us at the same event. The hold-off node (hnode) ramps slowly through the threshold of the holdb inverter, holdb falls through about 0.8 V, and the step grows from 0.8 to 1.3 ns while it does, because no moving node carries enough charge for truncation-error control to act. The next step then has to hold hold, gob, the state latches and the phase drivers switching together, and Newton fails on it.

The second is that ngspice never recovers from that failure. Its transient driver divides the step by 8 and iterates again, starting from the last iterate of the failed attempt. The built-in devices (diodes, capacitors, resistors) predict their own junction voltages from the accepted history on that first iteration, but the Verilog-A devices loaded through OSDI, which are every MOSFET (PSP 103) and every rhigh resistor, are evaluated at that last iterate. The kit's PSP 103 source has no `$limit` call, so Newton on it is unlimited, and a failed attempt can leave the node voltages far from any solution. Every retry starts from there and fails, down to the smallest step. This reading comes from the transient driver and the OSDI load routine of public copies of ngspice's source, which may differ in detail from the ngspice 45 on this machine, and from a search of the kit's PSP 103 Verilog-A. It agrees with every run below.

The default charge tolerance of ngspice (chgtol, 10 fC) is larger than the whole charge on any controller net (1 to 3 fF at 1.2 V), so with the defaults the truncation-error control never shortened a step at a logic edge. That is why `chgtol=1e-16` and `trtol=1` removed most stops, and why 20 fF on every node helped (24 fC is above 10 fC) while 5 fF did not.

## Evidence

All runs in this section use the decks that `signoff sim` wrote for commit 0fd60c8, run by hand with one ngspice thread.

| Deck (ss_cold) | Change | Result |
| --- | --- | --- |
| steady, 100 uW, 80% light | none | stops at 1.10886 us, again at exactly that instant when the same run is repeated in the same ngspice session |
| same | chgtol 3e-17 for the repeat | runs past 1.5 us |
| five stopping decks above | none | stop at 1.02 to 1.66 us |
| same five | chgtol 3e-17, chgtol 1e-17, or reltol 5e-4 | each of the 15 runs reaches 4 us |
| steady, 100 uW | holdb from a Schmitt-trigger inverter, on a copy | stops earlier, at 1.04 us: holdb no longer moves before it snaps, so the step grows to the 10 ns output step and the snap falls inside it |
| steady, 100 uW, first 1 us | chgtol 3e-17 against 1e-16 | 18.9 s against 15.0 s of analysis time, 1434 against 1203 accepted points |
| steady, 200 uW, tt, whole run | chgtol 3e-17 against 1e-16 | the same figures (1.2037 V, 60.605%, 14.89 uW of control power) in 17.4 against 14.6 minutes, with eight runs sharing eight cores |
| steady, 200 uW, ss_cold, nominal and samples 1 to 3 | chgtol 3e-17, bench stopped at the 16th entry of S1 | no stop in any of the four, where samples 2 and 3 stop at 1.16 and 1.02 us with 1e-16 |
| steady, 100 uW, first 1 us | `set ngdebug` | NaN warnings appear only in the gmin stepping of the operating point at t = 0, not at the stop |

An earlier version of this note read those NaN warnings as NaN at the stop. They belong to the operating point.

Every stop of these decks whose log was kept, 18 in all, names the same node, `xbias.kick`, the bias start-up node that a stack of ten 10 um PMOS pulls up with tens of nA. ngspice names the first node in its list that has not converged, and the bias block's nodes come early in that list, so the name alone does not prove that the stack starts the failure. Runs of the 100 uW ss_cold deck to 1.5 us, with chgtol 1e-16, on copies of the bias block:

| Bias start-up on the copy | Result |
| --- | --- |
| none changed | stops at 1.10886 us, trouble with node `xbias.kick` |
| the stack replaced by an ideal 20 nA source | runs past 1.5 us |
| 10 fF on KICK | runs past 1.5 us |
| one 10 um PMOS in place of the stack (about ten times the current) | runs past 1.5 us |
| 3 fF on KICK and 0.3 fF on each node of the stack | runs past 1.5 us |
| 3 fF on KICK alone | stops at 1.280 us, trouble with a well diode of the power stage |
| trap integration in place of Gear | stops earlier, at 1.015 us |
| `newtrunc` | stops at 1.10886 us, as without it |

So the weak bias nodes take part, but small changes anywhere still move the stop, which fits the account above: a failed Newton step on which the unlimited PSP devices cannot recover.

The settings were chosen on these decks (commit 55cb0fa and before):

| Deck | Settings | Result |
| --- | --- | --- |
| steady, 30 uW, 60% light, tt | chgtol 1e-16, 2 ns output step, default trtol | stops at 0.84 us |
| same | chgtol 1e-16, trtol 1, 10 ns | runs to its end: 1.2074 V, 437 s of CPU (about 660 s with the step limit) |
| steady, 200 uW, tt | chgtol 1e-16, trtol 1, 10 ns | runs to its end: 1.2047 V, 61.3%, 828 s |
| startup, ss, 50 C, 60% light, 30 uW | chgtol 1e-16, trtol 1, 10 ns and 5 ns | stops at 13.0 us and 12.0 us |
| same | chgtol 1e-17, trtol 1, 5 ns | runs to its end, 587 s |
| startup, ss_cold, 200 uW | chgtol 1e-16, trtol 1, 10 ns and 5 ns | stops at 19.2 us and 15.6 us |
| steady, 200 uW, every corner (a sign-off run) | chgtol 1e-17, trtol 1, 5 ns | each past 20 minutes of CPU and still running |

## Fix and what is still open

The sign-off configuration then set `chgtol=3e-17` and `trtol=1` under Gear, both tighter than the defaults, with reltol still 1e-3 (it has since moved to the trapezoidal rule at 1e-17 C, in the note on the trapezoidal stops), and the macro benches print every 10 ns with no step limit. With `chgtol=1e-16`, 15 of the 41 runs of the macro benches stopped in run F (the sign-off on commit 65a11c2).

The tighter tolerance was first tried on the decks above, and then on the whole steady bench at ss_cold through `signoff sim`, on commit 125c301 with the tolerance and a count of 20 entries of S1 at 100 and 200 uW changed in the working copy (most of these runs started before the brown-out detector was added to the controller): the three 200 uW samples, the 30 uW nominal run and its three samples, and the 100 uW and 400 uW runs all ran to their ends, where samples 2 and 3 at 200 uW, samples 2 and 3 at 30 uW, and the 100 uW and 400 uW runs had stopped in run F. Their figures met every row of the bench at that corner.

The tighter tolerance costs a fifth to a quarter more CPU in every run, so the benches were made shorter to keep the sign-off inside CI's time: the steady bench takes 20 entries of S1 instead of 30 at 100 and 200 uW and runs in short chunks, and the load-step, overload, enable and loaded start-up runs are shorter. In run H (the whole of `.ci/run` on commit f69a531, described in the README) no run stopped, and every row was measured except the one at ff_hot where the pump cannot hold 400 uW. The tighter tolerance has not been shown to remove the cause: small changes still move the points where Newton fails, and a later change to the circuit could bring a stop back. One run outside CI already shows this: the first controller (commit 125c301) under a 1.5 mW burst of 3.5 us at ff_hot, with `chgtol=3e-17`, stopped at 8.27 us ("trouble with node pv"), while VDD rose slowly from 0.38 V with the controller running. The README gives the bench lengths.

A run that stops could instead be run again from the start with a tighter tolerance, inside the deck. That retry was written for every macro bench and tried through `signoff sim` on the 100 uW deck above: the repeat ran to its end (VDD 1.2069 V, 54.46%, read by `benches/measure.py` from the run's own waveforms), but `signoff` voided the run, because its log holds the first attempt's ngspice error, and the sign-off voids any run with an ngspice error in it. So the retry is not in the benches.

## A stop on the merged extraction

The first steady run at ss_cold and 400 uW on the merged extraction of the drawn power stage (`signoff sim`, commit 944985f, before the steady bench started near its running state) stopped at 1.47858 us with "trouble with" the outer junction of a top-plate well's isolbox. Copies of that deck each got past the instant with one change: the schematic power stage, no isolbox wells on VDD, VIN and VDRV, no capacitance on the inner wells, chgtol 2e-17 or 1.5e-17, or reltol 7e-4. Each change moves the cascade that fails, as a 3 fF change did before, so none of them is a fix at the cause, and none was adopted. With the bench's new start (commit 585243a), which skips the catch-up after EN where every logged stop has happened, the whole run at the same corner and load went to its end (20.3 minutes).
