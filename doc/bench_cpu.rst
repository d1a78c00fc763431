Bench CPU time
==============

CPU time of each bench's run at tt, against the plan's budget of 120 s for a whole-circuit bench,
300 s for the droop bench and 60 s for a detector step bench. Each figure is the user plus system
time of one ngspice process (one thread), re-running the tt deck that
``signoff run signoff/kawmon.toml`` left at commit d255634, on the schematic. The figures were
printed by ``python3 scripts/bench_cpu.py`` and are set here as a table. Block benches have no
budget in the plan.

Every whole-circuit bench forces steps of 25 ps over the first 4 ns of each event and of 200 ps up
to 30 ns (a loop of pulse sources in each ``pad_event``), with a 20 ns limit elsewhere. That grid took a transfer
bench from about 17 s to about 80 s. The step benches keep their own limits of 4 ns (positive)
and 2 ns (negative) outside the same grid.

The whole run (every bench at three corners, 20 mismatch samples and three planted faults) took
10 minutes 15 seconds for the spec check and 29 seconds for the faults on 8 cores, and the whole
of ``.ci/run`` about 12 minutes, in a fresh clone of commit 11841b7, against CI's 30-minute aim.

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - CPU (s)
     - budget (s)
   * - arm_disturbance
     - tt
     - 32.6
     - 120
   * - buffer
     - tt
     - 14.1
     - none
   * - detectors
     - tt
     - 2.9
     - none
   * - divider_ratio
     - tt
     - 1.7
     - none
   * - droop
     - tt_temp_85
     - 14.9
     - 300
   * - far_plates
     - tt
     - 29.8
     - 120
   * - function
     - tt
     - 25.0
     - 120
   * - host_idle
     - tt
     - 7.6
     - 120
   * - host_large_small
     - tt
     - 68.7
     - 120
   * - peak_neg_steps
     - tt
     - 56.1
     - 60
   * - peak_pos_steps
     - tt
     - 55.6
     - 60
   * - power_up
     - tt
     - 32.7
     - 120
   * - stability_buffer
     - tt
     - 0.5
     - none
   * - stability_neg
     - tt
     - 12.8
     - none
   * - stability_pos
     - tt
     - 13.7
     - none
   * - startup
     - tt
     - 0.5
     - none
   * - supply_burst_16v
     - tt
     - 23.8
     - 120
   * - supply_burst_4v
     - tt
     - 23.4
     - 120
   * - supply_current
     - tt
     - 2.4
     - 120
   * - transfer_16v_decay
     - tt
     - 81.2
     - 120
   * - transfer_16v_rect333
     - tt
     - 82.1
     - 120
   * - transfer_16v_rect66
     - tt
     - 77.9
     - 120
   * - transfer_4v_decay
     - tt
     - 81.3
     - 120
   * - transfer_4v_rect333
     - tt
     - 77.2
     - 120
   * - transfer_4v_rect66
     - tt
     - 79.0
     - 120

Step limit of the transfer benches
----------------------------------

Each transfer bench was run at tt with its own step (20 ns limit, 50 ps grid) and at half of it
(10 ns limit, 25 ps grid). The first column is the ``signoff run`` at commit f2751cd, whose
transfer figures at tt equal those of d255634 to the last digit printed. The second is
``signoff sim`` of copies of the decks with only the two values changed, on the same cells
(schematic). No slope or symmetry figure moved by more than 0.05 points. The settling time moved
by about 1.8 ns, because after the grid's 30 ns it is read between steps of up to 20 ns, far
inside its 300 ns limit.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - 20 ns, 50 ps grid
     - 10 ns, 25 ps grid
     - change
   * - transfer_4v_rect66
     - positive slope (%)
     - 0.87
     - 0.87
     - 0.00
   * - transfer_4v_rect66
     - negative slope (%)
     - 0.38
     - 0.38
     - 0.00
   * - transfer_4v_rect66
     - symmetry (%)
     - 0.15
     - 0.12
     - -0.03
   * - transfer_4v_rect66
     - settle (ns)
     - 78.80
     - 77.01
     - -1.79
   * - transfer_4v_rect333
     - positive slope (%)
     - 0.86
     - 0.86
     - 0.00
   * - transfer_4v_rect333
     - negative slope (%)
     - 0.39
     - 0.39
     - 0.00
   * - transfer_4v_rect333
     - symmetry (%)
     - 0.14
     - 0.11
     - -0.03
   * - transfer_4v_rect333
     - settle (ns)
     - 78.85
     - 77.12
     - -1.73
   * - transfer_4v_decay
     - positive slope (%)
     - 0.54
     - 0.51
     - -0.03
   * - transfer_4v_decay
     - negative slope (%)
     - -1.18
     - -1.19
     - 0.00
   * - transfer_4v_decay
     - symmetry (%)
     - -0.52
     - -0.55
     - -0.03
   * - transfer_4v_decay
     - settle (ns)
     - 77.00
     - 75.27
     - -1.73
   * - transfer_16v_rect66
     - positive slope (%)
     - 0.44
     - 0.40
     - -0.03
   * - transfer_16v_rect66
     - negative slope (%)
     - 0.04
     - 0.04
     - 0.00
   * - transfer_16v_rect66
     - symmetry (%)
     - 0.18
     - 0.19
     - +0.01
   * - transfer_16v_rect66
     - settle (ns)
     - 78.65
     - 76.65
     - -2.00
   * - transfer_16v_rect333
     - positive slope (%)
     - 0.41
     - 0.41
     - +0.01
   * - transfer_16v_rect333
     - negative slope (%)
     - 0.04
     - 0.04
     - 0.00
   * - transfer_16v_rect333
     - symmetry (%)
     - 0.18
     - 0.20
     - +0.01
   * - transfer_16v_rect333
     - settle (ns)
     - 78.71
     - 76.77
     - -1.94
   * - transfer_16v_decay
     - positive slope (%)
     - 0.60
     - 0.57
     - -0.03
   * - transfer_16v_decay
     - negative slope (%)
     - -1.46
     - -1.46
     - 0.00
   * - transfer_16v_decay
     - symmetry (%)
     - -0.05
     - -0.10
     - -0.05
   * - transfer_16v_decay
     - settle (ns)
     - 76.76
     - 75.06
     - -1.70
