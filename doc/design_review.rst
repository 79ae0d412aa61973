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
     - Reset released after a VDD power-good and a delay counted from it; zero or two latches
       set return to S2.
     - ``controller_states`` starts the controller from each of the 16 latch states at every
       corner (row ``latch_states_recovered``); ``startup`` from VDD at zero at every corner.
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
