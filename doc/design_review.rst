Design review
=============

The plan of the macro was read against the specification by reviewers who had no part in it.
Each finding below was worked by hand through a concrete case, and each has a test or run in
this project that covers it. Figures quoted in the last column come from the runs named in
the README's results table.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Thin-oxide decoupling leaks through its gates. A 2 nF lv capacitor on VDD would draw
       50 to 300 uA, and a 1 nF lv NMOS on VIN about 20 uA in power-down at ff_hot.
     - blocks the design
     - No thin-oxide capacitor across VDD; the 2 nF load capacitor holds the ripple. VIN
       decoupling is lv PMOS, placed behind an EN-gated switch when its ff_hot gate current
       exceeds 2 uA.
     - ``decap_gate`` prints the gate current of decap_vin at every corner with EN high and
       low (row ``decap_gate_off``); ``powerdown`` at ff_hot; ``steady`` at ff_hot, 200 uW and
       30 uW.
   * - 2
     - One REG request gives two or three transfers, because the REG path is slower than the
       next charge state, so VDD swings past the start-up band at ss_cold with no load.
     - fails startup_settle
     - Compensated VDD/2 divider and a hold-off from state entry longer than the REG path.
     - ``steady`` prints ``transfers_per_request`` (rows ``transfers_per_request_0u`` and
       ``transfers_per_request_30u`` at ss_cold, at most 1); ``startup`` at ss_cold.
   * - 3
     - The phase comparator stays powered through the wait for REG, about 8.7 uW at 200 uW
       and ss_cold instead of 2 uW.
     - fails or nearly fails efficiency_200u
     - The comparator is enabled from charge-state entry until DONE or the time-out ends the
       charge.
     - ``steady`` prints ``phase_cmp_ua`` beside ``efficiency_pct`` (row
       ``phase_comparator_200u`` at ss_cold).
   * - 4
     - Reset counted from EN, not from VDD, can release before the latches are powered. No
       latch set stalls the ring and two set short VIN through a bottom driver.
     - blocks start-up
     - Reset released after a VDD power-good and a delay counted from it. No latch set, or two
       opposite latches set, returns to S2 through reset. Two neighbouring latches resolve to
       the later state instead of S2, which is a legal state with only one bottom driver on.
     - ``controller_states`` starts the controller from one of the 16 latch states, one run a
       state, and ``make states`` runs all 16 at tt, ss_cold and ff_hot outside CI (16 of 16
       recovered at every corner in run D). ``startup`` from VDD at zero at every corner runs
       in CI.
   * - 5
     - A start-up PMOS gated by EN conducts in power-down, about 63 uA into a 200 uW load at
       ff_hot.
     - fails powerdown_current
     - Its gate is EN inverted in the VIN domain, with its n-well on VIN.
     - ``powerdown`` at ff_hot with the 200 uW load (locked row) and the 30 uW load (row
       ``powerdown_current_30u``), printing ``iin_ua`` and ``vdd_v``.
   * - 6
     - The bottom-plate charge ratio cannot be read from a transferring stage, because the
       pull-up also carries the delivered charge; it would read about 0.97 and miss the
       planted fault.
     - fails bottom_plate_charge
     - ``sharing`` drives the power stage through its phase inputs with SC and SD held open and
       integrates only the VIN pin of the bottom-driver output stages.
     - ``sharing`` with and without the planted fault ``sharing_gate_low``.
   * - 7
     - A stale DONE can end a charge early, because SENSE floats through sharing at the last
       half's 0.9 VIN and the blanking is shorter than the comparator's delay.
     - degrades margin
     - SENSE is grounded in S2 and S4, and the blanking covers the comparator's power-up.
     - ``steady`` at 400 uW and tt prints ``charge_end_ratio``, the lowest top-plate voltage
       over VIN at a charge end, and ``timeouts`` (rows ``charge_end_400u`` and
       ``timeouts_400u``).

Findings of a second reading
----------------------------

A second reading of the plan and the specification, again without simulation, gave four more
cases. Each was checked against the circuits in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 8
     - At 60% light, 50 °C and slow process the open-circuit VIN is about 0.77 V. A start-up
       PMOS that stops a threshold short of VIN leaves VDD below the power-good trip, so
       reset never releases, and a load makes it worse. No row started the macro there or
       with a load.
     - blocks start-up
     - The start-up pass device stays fully on while VDD is below VIN and the controller is in
       reset, and blocks reverse current once VDD passes VIN. Power-good now trips at 0.48 V
       (ff_hot), 0.58 V (tt) and 0.69 V (ss_cold) as VDD rises (finding 14 below).
     - ``startup`` from VDD at zero at 60% light, 50 °C, ss, 30 uW (row ``startup_dim_hot``)
       and at 100% light into 200 uW (row ``startup_loaded``).
   * - 9
     - The start-up row measures settling against the run's own final value, so a macro that
       stalls at 0.9 V with the pump still cycling would pass it, and the steady runs start
       near 1.20 V and cannot see it.
     - hides a failure
     - The start-up measurement refuses a run whose mean VDD over its last transfer periods
       lies outside 1.16 to 1.24 V, or whose last transfers are not near the end of the run,
       and it prints that mean beside ``settle_us``.
     - ``startup`` at every corner (row ``startup_final``); the known-answer tests of the
       measurement include a stall at 0.9 V and a stopped pump.
   * - 10
     - With a time-out of four charge time constants (32 ns) and DONE 35 ns after entry, the
       time-out ends every charge at 400 uW, so a dead phase comparator would pass every row.
     - hides a failure
     - The time-out sits at about 120 to 150 ns at tt, well beyond DONE, which arrives about
       22 ns after entry.
     - ``steady`` at 400 uW and tt prints ``charge_end_ratio`` and ``timeouts`` (rows
       ``charge_end_400u`` and ``timeouts_400u``).
   * - 11
     - The two efficiency rows at 400 uW are stated on the extracted power stage, but a
       configuration of kind models judges the schematic, so 3% of modelled bottom-plate
       parasitic against 8% drawn would pass at about 56% while the macro gives 54.6%.
     - overstates a figure
     - Not built yet: the power stage is not drawn in this release. Once it is, steady must run
       with the extracted power_stage inside the doubler, fail when that netlist is missing,
       and label its figure as extracted.
     - Listed as ``extracted_efficiency`` in ``signoff/pending``; until then both rows carry a
       schematic figure.

Findings on the first release
-----------------------------

The netlists, benches and results of the first release were read against the specification and
the plan, with a whole sign-off and runs outside the project, by a reviewer who had no part in
the design. Figures in the last column are those of the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - ngspice stops with "timestep too small" at controller state changes in 4 of 43 sign-off
       runs, and a 0.2 ns step limit that keeps the rest alive makes the sign-off take 43
       minutes.
     - holds three binding rows open
     - The default charge tolerance (10 fC) exceeded the whole charge on any controller net,
       so truncation-error control never shortened a step at a logic edge. A step that holds
       a cascade of edges fails Newton, and ngspice retries from the failed iterate, from
       which the PSP devices (no voltage limiting) never recover. The configuration now sets
       ``chgtol=3e-17`` and ``trtol=1`` (tighter than the defaults, reltol still 1e-3), every
       controller and start-up net carries a wire load from a floorplan estimate, and no bench
       limits its step. With 1e-16, 15 of 41 macro runs stopped in run F; with 3e-17 none
       stopped in run H. The benches were shortened to pay for the tighter tolerance. The
       evidence is in ``doc/failures/simulator-timestep-stall.md``.
     - Every macro bench of the sign-off; a run that still stops is listed in
       ``signoff/pending`` with its time.
   * - 13
     - The same stop hid a real hang: after S3 to S4 the ratioed latches settled with s2 and s4
       both near 0.75 V, and the ring stopped while REG asked for charge.
     - blocks regulation
     - The four state latches are static CMOS, each set only by its predecessor and a go
       signal and cleared only by its successor or reset.
     - ``controller_states`` from each of the 16 latch states at ss_cold and ff_hot (row
       ``latch_states_recovered``, back in CI); every steady run.
   * - 14
     - After a 700 uW overload the pump stops near 0.75 V while power-good trips only at
       0.45 V, so VDD rests at 0.54 V and never recovers.
     - blocks operation after a load burst
     - Power-good compares 0.6 VDD with an NMOS threshold, so it trips where the slowest logic
       stops, and a PMOS shorts one divider unit once good for hysteresis. The trip is 0.48,
       0.58 and 0.69 V at ff_hot, tt and ss_cold. That was not enough at ff_hot, where VDD
       rested at 0.54 V with the charges ended by the time-out, because VTH lay above VDD
       (``doc/failures/controller-overload-ff_hot.md``). A brown-out detector now restarts the
       power-on delay whenever VDD falls 0.09 to 0.16 V below VIN while the pump runs, and the
       reset turns the start-up switch on.
     - ``overload`` at every corner (row ``overload_recovery``): 200 uW, then a 1.5 mW burst
       for 3.5 us, then 200 uW, with the mean VDD over the last transfer periods within 1.16
       to 1.24 V. Outside CI the burst reset the controller through the detector at every
       corner and VDD came back to 1.2036, 1.2047 and 1.2013 V at tt, ss_cold and ff_hot. Run H
       ran a 1.5 us burst, which did not reach the detector (1.2036, 1.2046 and 1.2013 V).
   * - 15
     - Raising EN connects the 1 nF VIN decap, discharged to about 0.33 V by its own gate
       current, and pulls VIN and EN to 0.34 to 0.5 V.
     - degrades start-up and re-enable
     - The decap switch turns on through about 65 kOhm with 2.4 pF of feedback, so it recharges
       the decap over about 1.5 us without adding power-down current.
     - ``enable`` drops EN for 1 us at 400 uW and needs VDD back in its band at every corner
       (row ``enable_recovery_400u``); ``decap_gate`` and ``powerdown`` keep the off current.
   * - 16
     - The 400 uW efficiency is read over 17 transfers while VIN still falls, so the VIN decap
       supplies about 10.5 uW that the input power misses, and an odd window leaves the two
       flying capacitors with different energy at its ends.
     - overstates the main figure
     - The window starts once the decap's energy change is under 0.1% of the input energy,
       holds an even number of at least 16 transfers, and the run is refused when input power
       misses output plus every block's probed power by more than 1%.
     - ``steady`` prints ``balance_pct`` and ``vin_decap_pct``; known-answer tests in
       ``tests/test_measure.py`` (decaying VIN, balance misses of 0.5% and 2%, odd windows).
   * - 17
     - Six lv MOS of 12 to 100 um length and four cap_cmim of 3 to 6 um set the time-out,
       power-good, power-on delay and bias start-up outside the models' valid ranges.
     - makes timing figures extrapolations
     - Series stacks of devices of at most 10 um, and cap_cmim of 7 um with the delay devices
       rescaled to keep each RC product.
     - ``biasstart`` at every corner (row ``bias_startup``); ``controller_states`` and
       ``make blocks`` (the controller bench at three corners).
   * - 18
     - The charge ends at 0.987 VIN, because the phase comparator's 20 ns delay is 2.5 charge
       time constants.
     - departs from the specified technique
     - The phase comparator runs at four times the current with a smaller pair while enabled,
       and the 0.9 VIN divider is a capacitive divider as well, so VTH follows VIN through a
       charge.
     - Rows ``charge_end_400u`` (0.9 to 0.96 at every corner) and ``phase_comparator_delay``
       (``comparator`` bench, every corner).
   * - 19
     - The forced-state bench is 16 pasted controllers, and the comparator and controller
       benches that failure notes cite run nowhere.
     - leaves cited checks unrun
     - One controller with its start state as a parameter, swept by the configuration; the
       comparator bench runs in CI and the controller bench in ``make blocks``.
     - Rows ``latch_states_recovered`` and ``phase_comparator_delay``; ``make blocks``.
   * - 20
     - The power stage as written cannot pass LVS or DRC once drawn: its schematic holds
       estimates with no drawn counterpart, the A and B wells need 1.8 um of p-well between
       them, and Magic gives no n-well capacitance.
     - blocks the layout sign-off
     - See the power stage's layout page in the README: estimates out of the cell, a coarse
       common-centroid interleave, and the well junction written from the drawn wells.
     - ``signoff run signoff/power_stage.toml`` (DRC, LVS and the characterisation row) and
       the planted layout fault.

Findings on the drawn release
-----------------------------

The netlists, benches, measurement, layout script and failure notes of the drawn release were
read against the specification by a reviewer who had no part in the design, with a whole
sign-off on a clean clone and runs outside the project (a count of the steady bench's time
points, a search for the events that set its picosecond steps, and a start-up at a crossing
corner). Figures in the last column come from run I in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 21
     - The charge-end maximum was judged on the lowest end of the window, so one charge at
       0.952 passed a window whose other charges ended at 0.97. The end was also read at the
       charge signal's mid-rail crossing, 0.2 to 0.8 ns before the switch opened, about 0.003
       to 0.006 low.
     - a row that cannot fail in the direction it exists for
     - Each end is read at the top plate's peak between the charge signal falling and the
       next sharing phase. The lowest end keeps its minimum (``charge_end_400u``) and the
       highest end gets the maximum in a row of its own (``charge_end_high_400u``). That row
       then failed at ss_cold (0.96073 in run I), because the time-out node's pull-up took
       2.3 ns to follow DONE. Wider devices on that path and a stronger phase comparator
       output cut DONE to the charge signal from 3.7 to 1.1 ns at ss_cold, and the highest
       end fell to 0.94398 (``doc/failures/controller-charge-end-overshoot.md``).
     - Both rows at every corner at 400 uW; tests of the measurement with the highest and
       lowest ends first and last.
   * - 22
     - The first EN rise pulled VIN to 0.474 V at ss_cold (0.224 V at 60% light and 30 uW),
       below the level shifter's EN threshold of 0.636 V at ss, and no row judged it. The
       switched decap was only partly connected when the controller left reset, and the power
       stage's first edges drew their charge from VIN alone.
     - a fixed fault come back, unguarded
     - About 400 pF of the 1 nF decap stays on VIN without the switch. The power-down current
       at ff_hot rises from 0.41 to about 2.3 uA, inside the 5 uA limit. The enable bench also
       runs at 60% light and 30 uW, with a tail measure that fits light loads.
     - Rows ``enable_vin_first_400u`` and ``enable_vin_first_30u`` (floor 0.70 V),
       ``enable_vin_first_30u_hot`` (0.65 V at ff_hot, where the cells give 0.77 V at open
       circuit) and ``enable_recovery_30u``; ``powerdown`` at ff_hot.
   * - 23
     - The power-good release uses the rising trip, about 10% above the falling one that the
       controller bench printed, and bcs passives raise it.
     - checked: no fault
     - A start-up at ss, 50 C, bcs passives, 60% light and 30 uW released and settled at
       1.2037 V after 27.6 us, outside the project. The controller bench prints the rising
       trip beside the falling one and fails when either is missing.
     - ``make blocks``: 0.5735 V both ways at tt, 0.6702 V falling and 0.6820 V rising at
       ss_cold (runs outside CI on the helper branch's controller bench).
   * - 24
     - The sharing switch turned on while the delivering half's delivery switch was still on.
       On the schematic stage the gap was about +130 ps at tt, but on the extracted stage it
       was -212 ps at tt, -250 ps at ss_cold (400 uW) and -192 ps at ff_hot (200 uW).
     - costs efficiency at every corner
     - The sharing switch's driver rises through a NAND of SH and a copy delayed by one of the
       stage's delay cells, so it turns on about 2.5 ns after SH at ff_hot and still turns off
       at once. In run I the least gap was 2371 ps (ff_hot) to 2824 ps (ss_cold).
     - Row ``sd_sh_gap_200u`` (at least 50 ps, every corner, three mismatch samples).
   * - 25
     - The VH rail, the well of both delivery switches, floated with its 242 fF coupled only
       to moving nodes, and its drawn well had no junction in the netlist.
     - the extracted stage missed a junction
     - The layout script writes the junction of every drawn n-well: isolboxes on the stage's
       ports, and fixed capacitance at 1.2 V of reverse bias on the inner nets (VH 47.9 fF,
       VHT 11.1 fF, each bootstrap well 14.0 fF), which the merged extraction carries.
     - ``signoff run signoff/power_stage.toml`` (LVS of the merged netlist, the extracted
       characterisation) and every macro bench.
   * - 26
     - A whole ``.ci/run`` took 84 to 110 minutes, and the raw extraction would have made the
       macro 1.5 to 1.9 times slower. The power stage's characterisation ran past its limit
       on a loaded machine.
     - blocked the extracted efficiency row
     - A merged extraction (325 MOS in 116 instances, every capacitor kept) at the
       schematic's cost; the steady bench started near its running state and stopped once its
       window exists (69,323 to 44,147 points at tt and 200 uW); every bench given three
       times its longest time in CI; three cores for the power stage's sign-off. Later, the
       overload and load-step benches started near their running state and stopped once
       their figures were read (19 to 23% fewer points), the steady bench at 400 uW stopped
       at its window (entry 21 or 24 instead of 30 at tt), and the enable bench stopped at
       its window (2.5% fewer points at tt). The controller's edges and instances were not
       cut, and CI stays above the 45 minutes aimed for.
     - The README's run-time table and the time of run I.
   * - 27
     - At 50 C the cells give at most 724 uW, and at its highest rate the pump delivers about
       358 uW, so the project's 400 uW rows at ff_hot cannot be met.
     - outside the specification's rows, which hold 400 uW at tt
     - None yet. The rows stay open with their best figures; a higher top rate is later work.
     - ``steady`` and ``enable`` at 400 uW at ff_hot; ``signoff/pending``.

Review of the change to the plan
--------------------------------

The fixes above change the plan in four places: about 400 pF of the VIN decap stays on VIN
without its switch, the sharing switch turns on one delay cell after SH, every drawn n-well's
junction is simulated, and the macro benches simulate a merged extraction and start near their
running state. A reviewer who had no part in the change read only the specification, the plan
and a description of the change, and worked cases by hand, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 28
     - At ss_cold and 60% light the pump runs at its full rate after reset, and the cells give
       only about 0.58 mA at the EN threshold, so VIN might sink below 0.636 V through the
       first transfers, which the 400 pF alone cannot decide.
     - open risk, may fail a row
     - None, because the runs that decide it were made: the enable bench's first-enable
       minimum covers the whole start-up after EN, and gave 0.7245 V at ss_cold, 60% light
       and 30 uW on the extracted stage (outside CI, ``signoff sim`` on commit cd6d2d8).
     - Row ``enable_vin_first_30u`` at tt and ss_cold; ``startup_dim_hot``.
   * - 29
     - The power-down current rose from 0.41 to 2.26 uA, more than the decap's 1.28 uA gate
       current at 0.7 V explains.
     - degrades margin
     - The unswitched decap sits at VIN's open-circuit voltage in power-down (about 0.8 V at
       ff_hot and 100% light), above the 0.7 V of the gate-current bench, and tunnelling
       rises steeply with voltage. The row holds with more than 2 uA of margin.
     - Rows ``powerdown_current`` and ``powerdown_current_30u`` at ff_hot.
   * - 30
     - The sharing switch's delayed turn-on might leave too little sharing time, or hold the
       switch off at low VDD in start-up.
     - checked: no fault
     - About 8 ns of the 11 ns sharing phase remain at tt, far beyond the bottom plates'
       time constant. At low VDD the plates only float briefly, with the switches still
       apart.
     - Rows ``bottom_plate_charge`` and ``sd_sh_gap_200u``; the start-up rows.
   * - 31
     - Merging parallel fingers with different drain and source areas under one instance's
       areas would misstate junction charge.
     - checked: no fault
     - The merge keys on the model, the four nets and every size parameter, keeps
       default-area instances apart, and writes each group's mean areas and perimeters, so
       the totals are exact.
     - ``tests/test_merge_extracted.py``; LVS of the merged netlist in
       ``signoff/power_stage.toml``.
   * - 32
     - A steady run whose window never forms might never end.
     - checked: no fault
     - The deck gives up after a bounded count of S1 entries and of chunks, and the
       measurement then refuses the run.
     - ``steady`` at ff_hot and 400 uW, where the pump cannot hold VDD.
   * - 33
     - The delayed sharing edge adds separate edges to every transfer, about 9% more time
       points on the plan's cost model.
     - degrades the CPU margin
     - Accepted. The merged extraction and the shorter steady runs more than pay for it.
     - The README's run-time table.

Findings on the extracted release
---------------------------------

The netlists, benches and measurement of commit 9989569 were read against the specification,
by reading only, in a review that had no part in the design. Its circuits and benches are those
of run K (commit 7994722). Each finding was checked against the files and, where a run could
decide it, against runs outside the project on the same commit and a whole sign-off of it on a
clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 34
     - Row ``decap_gate_off`` names VIN at open circuit, but its bench fed VIN from the corner's
       vin parameter (0.7 V at ff_hot). The unloaded cells sit at 0.938, 1.064 and 0.831 V at
       tt, ss_cold and ff_hot, and thin-oxide tunnelling rises steeply with voltage.
     - a row that measured a milder case than it names
     - The bench now takes VIN from an unloaded PV stack at 100% light, so the corner's
       temperature sets it, and prints it as ``vin_open_v``. The row then misses at ff_hot
       (2.238 uA against 2 uA), from the 400 pF of thin oxide that stays on VIN with EN low
       (failure note "decap_vin: gate current above 2 uA at open circuit at ff_hot"). A quarter
       of the always-on part is now thick oxide, which does not tunnel: 240 lv units of 10 by
       10 um stay, and 275 hv units of the same size make up the other 92 lv units' charge at
       ff_hot's open circuit. The gate area on VIN rises from 83,200 to 101,500 um². With 276
       units one operating point of run N failed to converge (failure note "simulator: the
       operating point of one sample failed with 276 thick units").
     - Row ``decap_gate_off`` (``decap_gate``, every corner): ``signoff sim`` of the bench on
       the circuits of commit 9989569 gave 0.973, 0.472 and 2.238 uA at tt, ss_cold and
       ff_hot, and on commit 241973a, with the thick-oxide part, 0.708, 0.341 and 1.719 uA.
       The enable bench at 60% light and 30 uW on commit 241973a, without mismatch, gave a
       first-enable VIN minimum of 0.7128 V at tt and 0.6703 V at ff_hot, against 0.7141 and
       0.6706 V in run M. Run N (``.ci/run`` on commit bd5d355, 276 thick units) gave the same
       0.708, 0.341 and 1.719 uA, 1.746 uA in the locked power-down rows at ff_hot, and
       first-enable minima of 0.8060, 0.9101 and 0.7287 V at 400 uW and 0.7128, 0.7235 and
       0.6703 V at 30 uW, at tt, ss_cold and ff_hot. One of its steady runs failed its
       operating point. Run O (commit 9965555, 275 units) gave 0.708, 0.341 and 1.719 uA,
       1.746 uA in the power-down rows, and the same first-enable minima to the fourth
       digit, with every row of the macro met except ``enable_recovery_400u`` at ff_hot.
   * - 35
     - RUN rises about 2 ns after EN returns from a short drop, but the 0.9 VIN divider's
       string sat at VIN through the drop and needs about 0.4 us to fall back, and the decap
       switch needs about 0.13 us to close, with only the 400 pF on VIN meanwhile. The run's
       lowest VIN can then come after the return, and no row judged ``vin_return_min_v``.
     - degrades margin, unguarded
     - Rows ``enable_vin_return_400u``, ``enable_vin_return_30u`` (floor 0.70 V) and
       ``enable_vin_return_30u_hot`` (0.65 V) judge it with the first-enable rows' floors,
       light, load and corners, so they share those runs. At ff_hot and 400 uW the row missed
       before the EN hold (0.693 V) and stood in ``signoff/pending``; with the hold, run N gave
       0.7191 V there and the row left the list.
       The enable run now goes on until ten charges have ended after the return, and its
       measurement prints each one's end over VIN, its half, its length and whether DONE or
       the time-out ended it. The first four at ff_hot, 60% light and 30 uW ended above
       0.96 VIN (0.9969 to 0.9609). A VIN-domain copy of EN (``ip/enable_hold.sp``) now
       gates the divider's string and the decap switch, and falls 2.0 to 4.4 us after EN,
       so both ride through a short drop (failure note "vin_divider: charges end late after
       a short EN drop").
     - The enable bench at 400 uW and at 30 uW and 60% light, every corner. The clean-clone
       sign-off of commit 9989569 made beside this review gave 0.778, 0.890 and 0.693 V at
       tt, ss_cold and ff_hot at 400 uW, and 0.706, 0.844 and 0.672 V at 30 uW. Stub runs of
       the deck (``tests/test_enable_deck.py``) hold the stop until the tenth charge and
       refuse a run with fewer, and ``tests/test_measure.py`` gives the measurement known
       ends, time-outs and too few charges. ``signoff sim`` of the enable bench at ff_hot, 60%
       light and 30 uW on commit 7e7bdd0 (before the route estimates) printed the ten ends,
       0.9969, 0.9843, 0.9710, 0.9609, 0.9535 and then 0.9386 to 0.9379 VIN, all ended by
       DONE, with ``vin_return_min_v`` 0.6723 V, in 6.8 minutes against 8.0 in run K. With
       the hold, the same run on commit b15e61d printed 0.9377 to 0.9392 VIN for all ten,
       ended by DONE, and 0.6987 V. In run N the ten ends after the return lay within 0.9307
       to 0.9378, 0.9112 to 0.9289 and 0.9277 to 0.9322 VIN at tt, ss_cold and ff_hot and
       400 uW, and 0.9426 to 0.9445, 0.9452 to 0.9454 and 0.9377 to 0.9392 VIN at 30 uW, none
       ended by the time-out, with return minima of 0.8065, 0.9031, 0.7191, 0.7862, 0.9244
       and 0.6986 V, and run O gave the same to the fourth digit. ``make hold`` (commit
       69901a4) gave a hold of 3.08, 4.44
       and 1.99 us at tt, ss_cold and ff_hot, with the tap at 0.900 VIN 20 ns after the
       return.
   * - 36
     - The forced-state testbench stopped once P1 and P3 had each risen twice after the last
       illegal instant, but judged one rise of each, and a state that ran to the 1.4 us limit
       was judged on the whole run. A controller that ran S3, S4 and S1 once and then stuck
       gave recovered 1.
     - a row that cannot fail for the fault it exists for
     - A run counts as recovered only when the stopping rule's whole cycle followed recovery.
       A run that reaches 1.4 us fails, each phase must rise twice after the last illegal
       instant, and a phase edge must lie within one chunk of the end
       (``doc/failures/measure-forced-state-one-cycle.md``).
     - Stub runs of the deck on ideal waveforms (``tests/test_states_deck.py``): a stall in S1
       and a stall in S2 after one cycle, and a recovery with one rise of each phase just
       before the limit, give 0. Row ``latch_states_recovered``: ``signoff sim`` of the deck
       with this check, on the circuits of commit 9989569, at ss_cold and ff_hot gave 1 in all
       32 runs, with two rises of each phase after recovery and the last phase edge 0.7 to
       23.5 ns before the end of every run. recovery_ns was 19.9 to 102.6 ns at ss_cold and
       10.7 to 60.1 ns at ff_hot for the eight states that ring at once, and 1062.7 to
       1066.2 ns and 645.2 to 649.0 ns for the eight that restart the power-on delay. tt was
       not run.
   * - 37
     - With the merged extraction the body dropped its wire estimates on P1, P3 and SH (20 fF
       each), CHA and CHB (15 fF) and SENSE (10 fF). The extraction ends at the stage's pins,
       so the routes from the controller and the phase comparator were in no netlist, although
       P1 and P3 each join three pins up to about 175 um apart. About 160 fJ a cycle (0.9 uW at
       400 uW and tt) was missing, and the P1, P3 and SH edges were slightly fast.
     - degrades margin, every macro figure slightly optimistic
     - The body states a floorplan, with the controller and the phase comparator placed below
       the stage's channel edge and the routes in a bus at 1 um pitch. Each route has one
       capacitor from its length at 0.15 fF/um, the higher of the figures that Magic with the
       kit's extraction rules gives for a 0.3 um Metal3 and Metal4 wire in such a bus (0.125
       and 0.149 fF/um). P1 takes 34.5 fF (230 um), P3 33 fF, CHA and CHB 15 fF each, SH
       5.3 fF and SENSE 3.3 fF, 106 fF in all. SENSE is charged from the top plates, so its
       load falls on VIN, and the controller charges the others from VDD (failure note "Routes
       to the drawn power stage had no wire load").
     - Rows ``efficiency_400u``, ``regulation_400u`` and ``control_power_400u`` (``steady`` at
       tt, 400 uW, 100% light): ``signoff sim`` of the main steady job on commit 21c45a8 gave
       63.64% against 63.78% in run K, a mean VDD of 1.2001 V against 1.2002 V, and 25.18 uW
       of control power against 24.13 uW. The run before the change, and steady at 200 uW at
       every corner, were not run.
   * - 38
     - At 60% light, 50 °C and the slow process the start-up path brings VDD to about 0.76 V,
       close to VIN, by about 12 us after EN, and the first transfer follows only at about
       19 us. The dim-hot start-up settled after 24.3 us (run J's waveforms, mended
       measurement), and a start-up outside the project at ss, 50 °C, bcs passives, 60% light
       and 30 uW (commit 9989569) settled after 29.05 us. Row ``startup_dim_hot`` judged only
       the final VDD.
     - degrades margin, unguarded
     - Row ``startup_dim_hot_settle`` judges the settling time of the same run against the
       30 us of a start-up. A run with the start-up nodes saved found the wait: the EN edge
       couples the start-up pass switch's gate up to 0.24 V and its VDD-domain pull-down
       cannot act below about 0.35 V of VDD, so VDD reaches 0.39 V only 6 us after EN; the
       power-good trip follows at 9.4 us, and the power-on delay takes 4.0 us at VDD 0.75 V
       against about 1 us at 1.2 V (failure note "startup: the pass switch stays weak while
       VDD is low"). The repair, a limited soft turn-on of the pass switch that works at VDD
       zero and a power-on delay less bound to VDD, is not made: a hard pull-down would let
       the 2 nF on VDD draw VIN down at the first enable, where the first-enable VIN minimum
       already comes. It stands in ``signoff/pending`` as ``startup_low_vdd_wait``.
     - Row ``startup_dim_hot_settle`` (``startup`` at ss, 50 °C, 60% light and 30 uW, the run
       of ``startup_dim_hot``): ``signoff sim`` of that point on commit b15e61d, with the
       controller's power-good, power-on and reset nodes saved, settled after 24.21 us, and a
       12 us copy of its deck with the start-up block's gate saved gave the timeline above.
       Runs N and O settled after 24.22 us. A power-on delay less bound to VDD, tried on a branch
       outside main, brought the first P1 from 14.26 to 12.39 us but the settling time only
       to 23.55 us, since VDD then waits at 0.75 V on the pump's own MOS-resistor timers, and
       it was not landed (the same failure note).
   * - 39
     - The hot first-enable floor of 0.65 V sits 21 mV below its figure of 0.6707 V, and the
       row's comment called it the ss threshold of the level shifter (0.636 V), while the
       threshold at ff and 50 °C is 0.40 V.
     - checked: no circuit fault
     - The floor stays, and its comment now says what it guards. Ordinary transfers take VIN to
       about 0.69 V there, the first enable about 20 mV lower, and the floor catches a first
       enable about 20 mV deeper still.
     - Row ``enable_vin_first_30u_hot`` (``enable`` at ff_hot, 60% light, 30 uW), 0.6707 V
       in run K. The enable bench was not run for this change.

Review of the EN hold and the thick-oxide decap
-----------------------------------------------

The repairs above change the plan in three places: a VIN-domain copy of EN (``enable_hold``)
now gates the 0.9 VIN divider and the decap switch, about a quarter of the always-on VIN decap is thick
oxide, and the routes from the controller and the phase comparator to the stage carry wire
estimates. A reviewer who had no part in the change read only the specification, the plan and a
description of the change, and worked cases by hand, without simulation. It also worked these
cases and found no fault: the 1 us drop of the rows (the hold node is still at about 0.67 VIN at
ff_hot), EN toggled faster than the hold, ENH stuck high or low at VIN 0.63 V (it rises in about
0.1 us there), leakage of the hold node at ff_hot, the start-up from VDD at zero, the power-down
current once the hold has ended, the power of the route estimates (about 0.9 uW at 400 uW) and
the lag that the SENSE route adds to the phase comparator (about 2 mV).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 40
     - An EN drop longer than the hold (2.0 to 4.4 us) but short enough that VDD stays above
       the power-good trip restarts the pump at once, with the divider's tap at VIN and the
       decap switch open, the state that the hold removed for the 1 us drop. At tt, 200 uW
       and a 10 us drop, VDD is still about 0.6 V at the return, and a first transfer of
       about 139 pC against the 400 pF that stays on VIN takes VIN to about 0.69 V by hand;
       at 30 uW VDD stays above the trip for about 100 us.
     - degrades margin. The reviewer rated it blocking; the same state after a 1 us drop
       before the hold recovered at every corner in the sign-off of commit 9989569, with
       return minima of 0.778, 0.890 and 0.693 V at 400 uW.
     - Not made: restart the power-on delay once the hold has ended, so that the divider
       settles and the decap switch closes before the pump runs, at every corner. It stands
       in ``signoff/pending`` as ``enable_long_drop``.
     - None yet. The enable bench drops EN for 1 us only; a drop longer than the hold is a
       new bench point.
   * - 41
     - The power-down current with ENH still high, in the first 2 to 4.4 us after EN falls,
       adds the switched decap's tunnelling and the divider's current, about 4.96 uA at
       ff_hot by hand against 5 uA.
     - checked: no fault
     - The power-down bench holds EN low from its operating point and averages from 40 to
       60 us, long after any hold, which is the state that the row names. The seconds after
       a drop are not a power-down.
     - Rows ``powerdown_current`` and ``powerdown_current_30u`` at ff_hot: 1.746 uA in runs N
       and O.
   * - 42
     - The thick oxide's capacitance falls faster at low VIN, so between open circuit and the
       EN threshold the always-on part holds 2.8% less charge at 60% light and 50 °C, and
       about 4% less at ss_cold by an estimate of the thick oxide there.
     - degrades margin slightly
     - None. The first-enable rows decide it, and they hold.
     - Rows ``enable_vin_first_30u`` and ``enable_vin_first_30u_hot``: 0.7128, 0.7235 and
       0.6703 V in runs N and O at tt, ss_cold and ff_hot, against 0.7141, 0.7256 and
       0.6706 V in run M with thin oxide alone.
   * - 43
     - At the first enable from VDD at zero at 60% light and 50 °C, the decap switch on its
       Miller plateau draws 1.2 to 1.6 mA by hand against about 0.3 mA from the cells, which
       would take VIN to 0.52 to 0.59 V. The change did not introduce this.
     - checked against the runs: no fault
     - None. The enable runs at ff_hot and 60% light, which hold the switched part
       discharged at the first enable, give far less sag than the hand estimate.
     - Row ``enable_vin_first_30u_hot``: 0.6703 V in runs N and O.
   * - 44
     - P1 and P3 now carry about 29 fF more than SH, which uses up the break-before-make
       margin if the controller's drivers on P1 and P3 are weak.
     - checked against the runs: no fault
     - None. The row judges the gap on the transistors with the route estimates.
     - Row ``sd_sh_gap_200u`` at every corner with mismatch: 2298 to 2683 ps in run O,
       against 2346 to 2754 ps in run K.

Slow transistors at 50 °C under load
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 45
     - At ss, 50 °C and 200 uW the pump never lifted VDD from the 0.79 V start-up level.
     - blocks the design
     - A low-supply detector shortens the controller's delays below about 0.95 V.
     - Rows of ``make slow_hot``, run S.
