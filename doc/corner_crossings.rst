Corner crossings
================

The sign-off corners move every parameter in step. ss_cold has slow devices at 1.62 V and -40 C
with high resistors and capacitors, and ff_hot has fast devices at 1.98 V and 85 C with low ones.
A block can pass both and still fail where the parameters pull against each other, so we run the
shortest benches of each block once at four crossings inside the specification's ranges of supply
(1.62 to 1.98 V) and temperature (-40 to 85 C). These runs are kept out of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res and cap
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 85
     - low
   * - ff_passive_high
     - ff
     - 1.8
     - 27
     - high
   * - ss_passive_low
     - ss
     - 1.8
     - 27
     - low

Each crossing aims at a different weakness:

- Slow and cold devices at the top of the supply range. The kick and switch steps scale with the
  supply and are at their largest while the loops are at their slowest.
- Fast and hot devices at the bottom of the supply range. Leakage is at its highest while the
  supply leaves the least reverse gate drive on the pass devices and switches.
- The passives against the transistors, at nominal supply and temperature. The bias current of
  the beta multiplier and the RC products follow res_high_po and cap_mim_m3_1, while gm and
  thresholds follow the devices. The divider's ratio and the loop crossovers are then pulled
  apart from where the matched corners put them.

Each block is run on its shortest benches, and the whole circuit on ``function``. Each figure
carries the verdict that ``signoff sim`` prints for its row at the crossing, with the same limits
as at the sign-off corners, rows kept to tt (``buffer_gbw``, ``function_typical``) included. The
droop and mismatch rows are not run here.

Running
-------

``make crossings`` builds what ``make all`` builds and then runs ``scripts/crossings.py``. The
script runs each bench at each crossing through ``signoff sim`` on the schematic, two runs at a
time with one core each and no mismatch samples, reads the row verdicts that signoff prints, and
prints the results table in reStructuredText on stdout. A verdict line it cannot read stops it.
Each run lands in ``build/crossings/BENCH.CROSSING.VIEW/``, with signoff's printout beside it in
``BENCH.CROSSING.VIEW.log``. ``--bench NAME`` limits the run to the named benches and may name any
bench of the configuration, ``--crossing NAME`` limits the crossings, and ``--extracted``
simulates the drawn cells from their extraction. ``make crossings-transfer`` runs the transfer
benches at ss_cold_hv that way.

The configuration is ``crossings/kawmon_crossings.toml``. It includes ``signoff/kawmon.toml`` and
adds only the four crossings as corners. It must stay out of ``signoff/``, because CI runs every
configuration there. If a deck, a cell, the sequencer RTL or a configuration changes during the
runs, the script says so in the run line of the table, and the table must then be rerun.

Results
-------

Schematic netlists, commit d255634, configuration ``crossings/kawmon_crossings.toml``. The 40 runs
took 870 s of CPU. No deck, cell, sequencer RTL or configuration changed during the runs. The
table was printed again by the current ``scripts/crossings.py`` from the logs of those runs, with
the verdicts that signoff printed in them.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - ss_cold_hv
     - ff_hot_lv
     - ff_passive_high
     - ss_passive_low
   * - kawmon_divider
     - divider_ratio
     - ratio_4v
     - at least -1.5, at most 1.5 %
     - 1.3568
     - -1.3536
     - 1.4624
     - -1.4824
   * - kawmon_divider
     - divider_ratio
     - ratio_16v
     - at least -1.5, at most 1.5 %
     - 0.69824
     - -0.4288
     - 0.704
     - -0.4384
   * - kawmon_peak_pos, kawmon_peak_neg
     - detectors
     - pos_pass_overdrive
     - at least 0.2 V
     - 0.662632
     - 0.775257
     - 0.705301
     - 0.751903
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_phase_margin_slow
     - at least 45 deg
     - 76.7048
     - 86.7559
     - 73.1654
     - 76.383
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_phase_margin_fast
     - at least 45 deg
     - 55.9297
     - 56.5412
     - 62.6601
     - 48.691
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_worst_margin
     - at least 45 deg
     - 51.487
     - -32.6921, miss
     - 55.6208
     - 47.4529
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_slew_margin
     - at least 70 deg
     - 60.4692, miss
     - 56.1274, miss
     - 61.2583, miss
     - 54.5596, miss
   * - kawmon_peak_pos
     - peak_pos_steps
     - pos_held_step
     - at least -1, at most 1 %
     - -16.1818, miss
     - -59.4206, miss
     - -14.6895, miss
     - -20.5715, miss
   * - kawmon_peak_pos
     - peak_pos_steps
     - pos_hold_shift
     - at least -0.25, at most 0.25 mV
     - 0.0106
     - -0.7883, miss
     - 0.0096
     - 0.0077
   * - kawmon_peak_neg
     - stability_neg
     - neg_loop_phase_margin_slow
     - at least 45 deg
     - 52.3681
     - 57.8222
     - 57.249
     - 44.3165, miss
   * - kawmon_peak_neg
     - stability_neg
     - neg_loop_phase_margin_fast
     - at least 45 deg
     - 71.9958
     - 71.5919
     - 75.3765
     - 63.6573
   * - kawmon_peak_neg
     - stability_neg
     - neg_loop_worst_margin
     - at least 45 deg
     - 52.3681
     - 56.6242
     - 57.249
     - 44.3165, miss
   * - kawmon_peak_neg
     - stability_neg
     - neg_loop_slew_margin
     - at least 70 deg
     - 72.749
     - 79.0788
     - 77.6188
     - 74.2043
   * - kawmon_peak_neg
     - peak_neg_steps
     - neg_held_step
     - at least -1, at most 1 %
     - -2.5369, miss
     - -9.192, miss
     - -5.7279, miss
     - 2.9893, miss
   * - kawmon_peak_neg
     - peak_neg_steps
     - neg_hold_shift
     - at least -0.25, at most 0.25 mV
     - 0.0037
     - -0.008
     - -0.0032
     - 0.0048
   * - kawmon_buffer
     - buffer
     - buffer_gbw
     - at least 8 MHz
     - 13.3695
     - 15.733
     - 11.0936
     - 18.8567
   * - kawmon_buffer
     - buffer
     - buffer_slew
     - at least 5 V/us
     - 6.6313
     - 9.73078
     - 6.16143
     - 11.0538
   * - kawmon_buffer
     - buffer
     - buffer_settle
     - at most 250 ns
     - 73.38
     - 61.92
     - 84.95
     - 55.13
   * - kawmon_buffer
     - stability_buffer
     - buffer_phase_margin
     - at least 45 deg
     - 83.0304
     - 68.6885
     - 78.023
     - 71.2677
   * - kawmon_buffer
     - stability_buffer
     - buffer_gain_margin
     - at least 10 dB
     - 41.6009
     - 38.72
     - 41.3538
     - 37.6725
   * - kawmon_bias
     - startup
     - startup_fast
     - at least 0.95, at most 1.05
     - 1
     - 1
     - 1.00001
     - 1
   * - kawmon_bias
     - startup
     - startup_slow
     - at least 0.95, at most 1.05
     - 0.999999
     - 1
     - 1
     - 1
   * - kawmon
     - function
     - function_typical
     - at least 4, at most 4
     - 4
     - 4
     - 4
     - 4
   * - kawmon
     - function
     - function_corners
     - at least 4, at most 4
     - 4
     - 4
     - 4
     - 4
   * - kawmon
     - function
     - baseline_function
     - at least -40, at most 40 mV
     - 19.0986
     - 48.7816, miss
     - 13.7241
     - 9.7213

Misses
------

Three of the rows missed here also miss at the sign-off corners, where they are pending with the
same causes:

- ``pos_loop_slew_margin`` reads 54.5 to 61.2 deg against at least 70 deg at every crossing.
  The full-scale slew ends at 35 to 57 uA (``slew_current_ua``), where the drive pole sets the
  margin, as at tt, ss_cold and ff_hot.
- ``pos_held_step`` reads -16.2, -14.7 and -20.6% against -1 to 1% at ss_cold_hv,
  ff_passive_high and ss_passive_low. Each worst case is the decaying 10% pulse
  (``error_decay_10_pct``), which is caught once its tracking current has fallen under the
  0.45 uA stop current. ff_hot_lv reads -59.2% for the reason given below.
- ``neg_held_step`` reads -2.5, -9.2 and -5.7% against -1 to 1% at ss_cold_hv, ff_hot_lv and
  ff_passive_high, each from a decaying pulse that loses to the loop lag. At ss_passive_low the
  worst case is the 10% rectangular step, which reads +3.0% long next to the low loop margin
  described below.

The others are new at the crossings. Two rows that the table does not hold fail at ff_hot_lv as
well, from the figures below. The full-scale hold's leak of 183 pA is 73 mV over 100 us on
0.25 pF, so ``droop_pos`` fails there against 10 mV, although the droop bench was not run. The
decaying 90% step reads about 8% short in ``peak_pos_steps``, so ``symmetry_4v_decay`` and
``symmetry_16v_decay`` fail there at about -8% against 5%, although the transfer benches were not
run at this crossing.

Positive detector at ff_hot_lv
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``baseline_function`` reads 48.8 mV against -40 to 40 mV, ``pos_hold_shift`` -0.78 mV against
-0.25 to 0.25 mV, ``pos_held_step`` -59.2% against -1 to 1% and ``pos_loop_worst_margin``
-32.7 deg against at least 45 deg. Each comes from the positive detector at fast, hot devices on
the low supply.

- After the arm's kick, the acquisition of rest overshoots. In ``peak_pos_steps`` the hold sits
  48.6 mV above store before the first event, against 13.4 mV at ff_passive_high (1.8 V, 27 C)
  and 6.2 mV at ff_hot (1.98 V, 85 C, the same bench run in the same configuration). The
  overshoot grows as the supply falls. ``detectors`` shows the same +48.4 mV
  (``pos_baseline_mv``), and ``function`` shows it as its baseline error. The 10% step (25 mV on
  store) starts from a hold already 48.6 mV above store. The rectangular one reads -37.9% and the
  decaying one -59.2%, and the decaying 30 to 100% pulses read 7 to 11% short.
- A full-scale hold leaks down at 183 pA (``pos_leak_pa`` in ``detectors``), against under 1 pA
  at the other crossings, which accounts for most of the -0.78 mV hold shift. A plain ngspice copy
  of the ``detectors`` deck at ff_hot_lv with device currents saved shows 121 pA flowing back from
  the hold (1.28 V) through xpass_inner into the middle node (0.94 V), and 34 pA through
  xpresetp. The gate of xpass_inner (drive, 1.62 V) is only 0.33 V above the hold there.
- In ``stability_pos`` the margin falls smoothly from 87 to 53 deg over the sweep except at
  0.32 uA, where it reads -32.7 deg between 84.5 and 86.5 deg at its neighbours. A plain ngspice
  copy of that deck which prints the operating point shows the stop comparator switching at that
  current (stop_on at 1.07 V, halfway between its levels), so the linearised loop includes the
  comparator's gain there. The copy reads -39.5 deg at the same point, so the figure moves with
  small numerical changes. Whether the loop rings in a transient at that current has not been
  checked.

Negative loop at ss_passive_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``neg_loop_phase_margin_slow`` and ``neg_loop_worst_margin`` read 44.3 deg against at least
45 deg, both at the 0.1 V/us tracking current (0.029 uA). The crossover there is 28.4 MHz, against
20 to 24 MHz at the other crossings. Low resistors raise the bias current by half (5.2 uA in
``buffer``'s ``idd_bias_ua``, against 3.5 uA at the high-resistance crossings). With slow devices
this moves the crossover up toward the drive pole, which is the most likely cause.

Divider at low capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The 4 V ratio follows the MIM corner, because the fixed estimates of plate and wiring parasitics
do not scale with it. It reads +1.36 and +1.46% at high capacitance and -1.35 and -1.48% at low,
against -1.5 to 1.5%, after the 4 V trim was re-centred for the wider reset gate. A first pass on
the earlier trim missed at both low-capacitance crossings (-1.53 and -1.66%).

Attempts on the new misses
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Positive detector at ff_hot_lv: a mirror load of 8 um instead of 4 um (both devices) lets drive
  rise closer to vdd, and moved ``pos_held_step`` from -59.4% to -52.6% (6 um: -53.9%,
  ``peak_pos_steps`` at ff_hot_lv, scratch copies of the cell). The kick still overshoots, so the
  cell was not changed. Device currents in a plain ngspice copy of that run show the cause. 20 ns
  after the kick the mirror's diode carries 24.6 uA but its output device, in triode, only
  13.5 uA, so drive stops near 1.47 V, 0.15 V under the source node. There the outer pass device
  still conducts 1.0 to 1.6 uA, and the inner one conducts while the middle node stays above
  drive. The drive-gated shunt does not help, because its source sits on vrest and its body on
  vss, which lifts its threshold above the 0.48 V of gate drive that it has at this supply. The
  turn-off needs a cut-off that is referred to the source node rather than to vrest. This stays
  open in ``signoff/pending`` (``crossing_ff_hot_lv_peak_pos``).
- Negative loop at ss_passive_low: a drive resistor of 66 kohm instead of 72 kohm gives 46.3 deg
  there (tt 52.2 deg, ``stability_neg``). It costs the decaying pulses, and the 16 V negative
  slope with decaying pulses at ss_cold went from -4.44% to -4.78% against -5%
  (``transfer_16v_decay``). The cell was not changed, and the miss is listed in
  ``signoff/pending``.

Transfer at ss_cold_hv, extracted
---------------------------------

At ss_cold_hv the positive detector reads large steps long, because its full-scale slew ends with
more current on the high supply, and the one-way loop keeps the overshoot. On the front end as
drawn at f3dca24, ``signoff sim`` of the crossings configuration read slope_4v_pos_decay +5.78%,
slope_4v_pos_rect66 +7.23% and slope_16v_pos_rect66 +5.99% against 5%. The diode pair of the
positive detector is now 0.77 um (mirror ratio 3.1, ``doc/design_notes.rst``). The table below is
``python3 scripts/crossings.py --extracted --crossing ss_cold_hv`` with the five transfer benches
named, ``peak_pos_steps`` and ``stability_pos``. The stretch rows (2%) gate nothing and are listed
with the rest.

Extracted front end, commit d6c0238, configuration ``crossings/kawmon_crossings.toml``.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - ss_cold_hv
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_phase_margin_slow
     - at least 45 deg
     - 73.2651
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_phase_margin_fast
     - at least 45 deg
     - 59.624
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_worst_margin
     - at least 45 deg
     - 53.139
   * - kawmon_peak_pos
     - stability_pos
     - pos_loop_slew_margin
     - at least 70 deg
     - 56.2537, miss
   * - kawmon_peak_pos
     - peak_pos_steps
     - pos_held_step
     - at least -1, at most 1 %
     - -20.5486, miss
   * - kawmon_peak_pos
     - peak_pos_steps
     - pos_hold_shift
     - at least -0.25, at most 0.25 mV
     - 0.0906
   * - kawmon
     - transfer_4v_decay
     - slope_4v_pos_decay
     - at least -5, at most 5 %
     - 4.7638
   * - kawmon
     - transfer_4v_decay
     - slope_4v_neg_decay
     - at least -5, at most 5 %
     - -1.9894
   * - kawmon
     - transfer_4v_decay
     - symmetry_4v_decay
     - at least -5, at most 5 %
     - 3.947
   * - kawmon
     - transfer_4v_decay
     - settle_4v_decay
     - at least 0, at most 300 ns
     - 81.3905
   * - kawmon
     - transfer_4v_decay
     - slope_4v_pos_decay_stretch
     - at least -2, at most 2 %
     - 4.7638, miss
   * - kawmon
     - transfer_4v_decay
     - slope_4v_neg_decay_stretch
     - at least -2, at most 2 %
     - -1.9894
   * - kawmon
     - transfer_4v_rect66
     - slope_4v_pos_rect66
     - at least -5, at most 5 %
     - 6.0275, miss
   * - kawmon
     - transfer_4v_rect66
     - slope_4v_neg_rect66
     - at least -5, at most 5 %
     - 0.0257
   * - kawmon
     - transfer_4v_rect66
     - symmetry_4v_rect66
     - at least -5, at most 5 %
     - 3.8475
   * - kawmon
     - transfer_4v_rect66
     - settle_4v_rect66
     - at least 0, at most 300 ns
     - 122.8589
   * - kawmon
     - transfer_4v_rect66
     - slope_4v_pos_rect66_stretch
     - at least -2, at most 2 %
     - 6.0275, miss
   * - kawmon
     - transfer_4v_rect66
     - slope_4v_neg_rect66_stretch
     - at least -2, at most 2 %
     - 0.0257
   * - kawmon
     - transfer_16v_rect66
     - slope_16v_pos_rect66
     - at least -5, at most 5 %
     - 4.8435
   * - kawmon
     - transfer_16v_rect66
     - slope_16v_neg_rect66
     - at least -5, at most 5 %
     - -0.8462
   * - kawmon
     - transfer_16v_rect66
     - symmetry_16v_rect66
     - at least -5, at most 5 %
     - 3.7558
   * - kawmon
     - transfer_16v_rect66
     - settle_16v_rect66
     - at least 0, at most 300 ns
     - 122.4671
   * - kawmon
     - transfer_16v_rect66
     - slope_16v_pos_rect66_stretch
     - at least -2, at most 2 %
     - 4.8435, miss
   * - kawmon
     - transfer_16v_rect66
     - slope_16v_neg_rect66_stretch
     - at least -2, at most 2 %
     - -0.8462
   * - kawmon
     - transfer_4v_rect333
     - slope_4v_pos_rect333
     - at least -5, at most 5 %
     - 6.022, miss
   * - kawmon
     - transfer_4v_rect333
     - slope_4v_neg_rect333
     - at least -5, at most 5 %
     - 0.0254
   * - kawmon
     - transfer_4v_rect333
     - symmetry_4v_rect333
     - at least -5, at most 5 %
     - 3.8428
   * - kawmon
     - transfer_4v_rect333
     - settle_4v_rect333
     - at least 0, at most 300 ns
     - 122.2265
   * - kawmon
     - transfer_4v_rect333
     - slope_4v_pos_rect333_stretch
     - at least -2, at most 2 %
     - 6.022, miss
   * - kawmon
     - transfer_4v_rect333
     - slope_4v_neg_rect333_stretch
     - at least -2, at most 2 %
     - 0.0254
   * - kawmon
     - transfer_4v_rect333
     - baseline_4v_rect333
     - at least -40, at most 40 mV
     - 17.1343
   * - kawmon
     - transfer_16v_decay
     - slope_16v_pos_decay
     - at least -5, at most 5 %
     - 3.8484
   * - kawmon
     - transfer_16v_decay
     - slope_16v_neg_decay
     - at least -5, at most 5 %
     - -2.8258
   * - kawmon
     - transfer_16v_decay
     - symmetry_16v_decay
     - at least -5, at most 5 %
     - 4.0539
   * - kawmon
     - transfer_16v_decay
     - settle_16v_decay
     - at least 0, at most 300 ns
     - 81.1821
   * - kawmon
     - transfer_16v_decay
     - slope_16v_pos_decay_stretch
     - at least -2, at most 2 %
     - 3.8484, miss
   * - kawmon
     - transfer_16v_decay
     - slope_16v_neg_decay_stretch
     - at least -2, at most 2 %
     - -2.8258, miss

Missed rows:

- ``pos_loop_slew_margin`` at ss_cold_hv: 56.2537 against at least 70 deg
- ``pos_held_step`` at ss_cold_hv: -20.5486 against at least -1, at most 1 %
- ``slope_4v_pos_decay_stretch`` at ss_cold_hv: 4.7638 against at least -2, at most 2 %
- ``slope_4v_pos_rect66`` at ss_cold_hv: 6.0275 against at least -5, at most 5 %
- ``slope_4v_pos_rect66_stretch`` at ss_cold_hv: 6.0275 against at least -2, at most 2 %
- ``slope_16v_pos_rect66_stretch`` at ss_cold_hv: 4.8435 against at least -2, at most 2 %
- ``slope_4v_pos_rect333`` at ss_cold_hv: 6.022 against at least -5, at most 5 %
- ``slope_4v_pos_rect333_stretch`` at ss_cold_hv: 6.022 against at least -2, at most 2 %
- ``slope_16v_pos_decay_stretch`` at ss_cold_hv: 3.8484 against at least -2, at most 2 %
- ``slope_16v_neg_decay_stretch`` at ss_cold_hv: -2.8258 against at least -2, at most 2 %

slope_4v_pos_rect66 and slope_4v_pos_rect333 still miss here, and stand in ``signoff/pending``
(``crossing_ss_cold_hv_peak_pos``) with pos_held_step and pos_loop_slew_margin.

Not run here
------------

The block benches of the first table ran on the schematic at d255634, before the front end was
drawn, and were not run again on the extracted front end. Only the benches of the ss_cold_hv
table ran extracted. The harsher
passive crossings (slow devices with low passives at 1.62 V and -40 C, fast devices with high
passives at 1.62 V and 85 C) were not run.
