Bench CPU time
==============

CPU time of each bench's run at tt, against the plan's budget of 120 s for a whole-circuit bench,
300 s for the droop bench and 60 s for a detector step bench. Each figure is the user plus system
time of one ngspice process (one thread), re-running the tt deck that
``signoff run signoff/kawmon.toml`` left at commit 5217f28, on the schematic. The figures were
printed by ``python3 scripts/bench_cpu.py`` and are set here as a table. The step limit of
``peak_pos_steps`` outside its events then went from 2 to 4 ns, which took it from 60.9 s to
47.4 s (one ngspice run of the new deck) and moved no figure by more than 0.01 points at any
corner. Block benches have no budget in the plan.

The whole run (every bench at three corners, 20 mismatch samples and three planted faults) took
3 minutes 18 seconds for the spec check and 13 seconds for the faults on 8 cores, against CI's
30-minute aim.

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - CPU (s)
     - budget (s)
   * - arm_disturbance
     - tt
     - 5.6
     - 120
   * - buffer
     - tt
     - 12.6
     - none
   * - detectors
     - tt
     - 2.4
     - none
   * - divider_ratio
     - tt
     - 0.9
     - none
   * - droop
     - tt_temp_85
     - 5.3
     - 300
   * - far_plates
     - tt
     - 3.9
     - 120
   * - function
     - tt
     - 6.1
     - 120
   * - peak_neg_steps
     - tt
     - 53.0
     - 60
   * - peak_pos_steps
     - tt
     - 47.4
     - 60
   * - power_up
     - tt
     - 8.1
     - 120
   * - stability_buffer
     - tt
     - 0.4
     - none
   * - stability_neg
     - tt
     - 11.6
     - none
   * - stability_pos
     - tt
     - 11.4
     - none
   * - startup
     - tt
     - 0.5
     - none
   * - supply_burst_16v
     - tt
     - 15.9
     - 120
   * - supply_burst_4v
     - tt
     - 13.7
     - 120
   * - supply_current
     - tt
     - 2.6
     - 120
   * - transfer_16v_decay
     - tt
     - 20.9
     - 120
   * - transfer_16v_rect333
     - tt
     - 19.0
     - 120
   * - transfer_16v_rect66
     - tt
     - 17.5
     - 120
   * - transfer_4v_decay
     - tt
     - 17.1
     - 120
   * - transfer_4v_rect333
     - tt
     - 17.4
     - 120
   * - transfer_4v_rect66
     - tt
     - 17.3
     - 120
