Bench CPU time
==============

CPU time of each bench's run at tt, against the plan's budget of 120 s for a whole-circuit bench
and 300 s for the droop bench. Each figure is the user plus system time of one ngspice process
(one thread), re-running the tt deck that ``signoff run signoff/kawmon.toml`` left at commit
c71130d, on the schematic. The figures were printed by ``python3 scripts/bench_cpu.py`` and are set
here as a table. Block benches have no budget in the plan.

The whole run (every bench at three corners, 20 mismatch samples and three planted faults) took
4 minutes of wall time and 20.8 CPU minutes on 8 cores, against the plan's 100 CPU minutes and
CI's 30-minute aim.

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - CPU (s)
     - budget (s)
   * - arm_disturbance
     - tt
     - 3.6
     - 120
   * - buffer
     - tt
     - 15.0
     - none
   * - detectors
     - tt
     - 148.5
     - none
   * - divider_ratio
     - tt
     - 1.1
     - none
   * - droop
     - tt_temp_85
     - 5.5
     - 300
   * - far_plates
     - tt
     - 3.7
     - 120
   * - function
     - tt
     - 5.7
     - 120
   * - power_up
     - tt
     - 5.7
     - 120
   * - stability_buffer
     - tt
     - 0.4
     - none
   * - stability_neg
     - tt
     - 0.3
     - none
   * - stability_pos
     - tt
     - 0.3
     - none
   * - startup
     - tt
     - 0.5
     - none
   * - supply_burst_16v
     - tt
     - 10.1
     - 120
   * - supply_burst_4v
     - tt
     - 11.1
     - 120
   * - supply_current
     - tt
     - 1.8
     - 120
   * - transfer_16v_decay
     - tt
     - 16.9
     - 120
   * - transfer_16v_rect333
     - tt
     - 16.7
     - 120
   * - transfer_16v_rect66
     - tt
     - 16.2
     - 120
   * - transfer_4v_decay
     - tt
     - 16.3
     - 120
   * - transfer_4v_rect333
     - tt
     - 17.6
     - 120
   * - transfer_4v_rect66
     - tt
     - 17.5
     - 120
