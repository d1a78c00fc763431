Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification
and the plan. They worked concrete cases through it and reported the faults they could show.
Every figure of the plan in the first table is a hand calculation from the kit's model cards and
the Magic tech file. Figures of the built circuit name their run. Each fix was carried into the first transistor cut. The "covered by" column names the
bench or run that exercises the case. Where that bench is not yet built, or its row is not yet
met, the case stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The positive pass pfet has no drive at ss_cold. With store at 1.15 to 1.25 V the OTA output
       cannot fall below 0.62 to 0.8 V, so the pass device sees 0.8 to 1.0 V of Vsg against a
       threshold of 0.87 to 1.1 V and readings above about 60% clip.
     - high
     - Planned: positive input pair in strong inversion, short regular pfet pass device, 0.2 V
       overdrive budgeted, a common-source stage as fallback. Built: the first cut reached only
       0.064 V at ss_cold and a loop gain of 5 to 10 (``detectors`` bench on that cut). The pass
       pair is now pfet_01v8_lvt, which gives 0.48 V at ss_cold and lets the input pair leave
       strong inversion. When off, its gate is at vdd and the shunt holds the middle node on
       vrest, so the device next to the hold is reverse biased by about 0.8 V and the hold leaks
       0.43 pA at ff_hot (``detectors`` bench in the sign-off run at commit c71130d, schematic).
       The common-source fallback was not taken.
     - project row ``pos_pass_overdrive`` (``detectors`` bench, every corner); slope, symmetry and
       settle rows at ss_cold
   * - 2
     - A resistor between pass device and hold makes the hold lag store by R times C. The phase
       margin forces 1.4 to 2.9 ns of lag, which loses 4 to 7.5% of the decaying pulse's peak.
     - high
     - Feedback from the hold itself, the zero at the driver, degeneration on the pass device,
       0.25 pF hold, stability rows at tracking rates of 0.1 and 125 V/us.
     - ``transfer_*_decay`` slope rows; ``stability_pos`` and ``stability_neg``
   * - 3
     - Both loops drive their pass devices fully on against the reset during step 1. On release
       at ff_hot the holds run several full scales away before the loop recovers.
     - high
     - Pass gates clamped off during reset_hold, holds preset to vrest and kicked about 40 mV
       past rest, so acquisition is an ordinary 40 mV step.
     - project rows ``baseline_*`` (each baseline within 40 mV of vrest, every corner)
   * - 4
     - An nfet pass gate 0.1 V above vss leaks 120 to 250 pA per square at 85 C against 100 pA
       for the whole droop budget. The positive pass device leaks likewise at ff_hot.
     - high
     - Pass gates driven fully to their rail, each pass device a series pair whose middle node is
       shunted to vrest while off, presets on vrest.
     - ``droop`` rows and the 1 ms stretch rows; ``detectors`` bench (``pos_leak_pa``,
       ``neg_leak_pa``)
   * - 5
     - In the 4 V range the floating far plates follow a negative event below vss and the off
       range switch conducts in reverse. A -16 V event in the 4 V range records a false +8 V.
     - medium
     - Range T-switch with its middle node on vrest; far plates preset to vrest with store.
     - ``far_plates`` bench (-100% then +10% without re-arm, -16 V in the 4 V range) and
       ``power_up`` bench (first arms after a supply ramp with store at 0 V), every corner
   * - 6
     - With select toggling every 50 us, the pair reading the idle hold follows out on its other
       gate, and its gate charge steps the idle hold by 1 to 3 mV on every scan.
     - medium
     - The feedback gate of the pair not selected is switched from out to vrest.
     - ``droop`` bench (``pos_idle_drift_mv``, ``neg_idle_drift_mv``); ``buffer`` bench
       (``select_step_uv``)
   * - 7
     - A 5 MHz buffer falls to about 4.1 MHz at ss_cold and settles in about 325 ns.
     - medium
     - GBW of at least 8 MHz at tt and slew of at least 5 V/us at ss_cold.
     - settle rows at ss_cold; ``buffer`` bench
   * - 8
     - A reset gate of regular devices sits below threshold at 1.0 V at ss_cold and leaves store
       at 0.87 to 0.90 V after an arm from 0 V.
     - medium
     - Reset gate of nfet_01v8_lvt and pfet_01v8_lvt.
     - ``power_up`` bench at ss_cold (supply ramp from 0 V, store at 0 V)
   * - 9
     - One trim cannot serve both ranges. The 16 V ratio lands 1.3 to 3.3% off at ff_hot.
     - high
     - Each range sized from its own ratio with its own trim cell (13 and 46 unit cells).
     - ``divider_ratio`` bench at every corner, project rows ``ratio_4v`` and ``ratio_16v``;
       16 V slope rows
   * - 10
     - With the 10 MHz clock running, the 1.1 ms droop run takes 34 to 37 CPU minutes, past the
       run limit.
     - medium
     - The droop and burst benches stop clk once ready is high.
     - CPU time of each bench in ``doc/bench_cpu.rst``
   * - 11
     - A pulse during step 2 or 3 of the arm is acquired into the baseline, and a following 90%
       event reads 56% low with no flag.
     - low
     - Host re-arm rule on the baselines (README, host procedure).
     - ``arm_disturbance`` bench (a 10% pulse in step 2 and in step 3) prints the baseline shift
       and the following reading; no row, because the fix is in the host

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each one held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With no re-arm rule, leakage in the direction a detector cannot correct builds up on an
       idle hold (8 pA on 0.25 pF is 32 V/s at 85 C), and a small event after a large one leaves
       no mark although the monitor must hold the last one.
     - medium
     - The host saves the readings and re-arms after every recorded event, and re-arms at least
       every 300 us while idle (README, host procedure).
     - ``droop`` bench prints the idle drift over 1 ms; the large-then-small pair and a long
       idle run are not built yet (pending)
   * - 13
     - The 40 mV baseline test erases a real discharge that arrives before the first scan after
       ready, and accepts a baseline corrupted by a small pulse while store floats (a 25 mV step
       makes the next 2 V reading 20% low).
     - medium
     - The host keeps the last accepted baselines, first from two arms that agree, accepts new
       ones only within 3 mV of them, and reports a larger difference as a discharge before it
       re-arms (README, host procedure).
     - ``arm_disturbance`` bench prints the baseline shift that the 3 mV rule must see; the
       host procedure itself is not simulated
   * - 14
     - A stale ready lets the host read baselines during step 1, when the holds are tied to
       vrest, so the detector offset is missing from them (16% high on a later 2 V reading with
       20 mV of offset).
     - medium
     - Handshake defined: the host holds arm until ready falls, then waits for ready to rise.
       Every rising edge of arm starts one sequence, ready falls on the clock edge that starts it,
       and clk runs for the whole sequence (rtl/kawmon_seq.sv, README).
     - ``rtl`` bench (``benches/kawmon_seq_tb.sv``): 16468 checks against a cycle-count model, with
       arms inside running sequences and a reset in the middle of one; planted fault
       ``store_released_first``

Review of the third detector cut
--------------------------------

The first circuit read 10% steps 22 to 30% short and large steps 4% long. A first plan for the
third cut (a standing current through a mirrored pass device, a matched sink on the hold and a
peak latch) was read from the specification and that plan alone, by hand calculation, and
dropped. The revised plan (a diode drive that becomes a mirror as the pass current rises, with a
defined conductance on the drive node) was read again the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The decaying pulse never sets the latch. Store falls at 0.17 to 1.7 V/us, slower than the
       armed follower's slide, so the hold tracks the decay and never passes the trip. The
       decaying-pulse slope would be near zero.
     - high
     - No standing current reaches the hold. The loop is one-way from ready.
     - ``peak_pos_steps`` and ``peak_neg_steps`` (decaying shape); slope rows of the decaying
       pulse
   * - 16
     - The budgets contradict one another. A 5 mV trip bounds the standing current to 1.25 uA,
       which puts the mirror pole at 0.36 of the crossover (33 to 38 degrees at 0.1 V/us).
     - high
     - Latch and standing current dropped. The drive node's capacitance sets the slow-rate margin.
     - phase margin rows at 0.1 and 125 V/us; ``supply_current``
   * - 17
     - In the negative detector the Miller capacitor returns to a drive node that is
       low-impedance once the pass conducts. With the hold that makes two integrators and a
       negative margin at both tracking rates.
     - high
     - A resistor in series with the Miller capacitor, its zero about five times below the
       crossover.
     - ``stability_neg`` rows
   * - 18
     - Every arm would end with the latch set, because the drive node starts at its rail after
       the clamp and the standing current needs 20 ns to pull it through 0.5 V.
     - high
     - Latch dropped. Any state element in a detector is cleared after its drive has settled.
     - ``baseline_*`` rows; ``rtl`` bench
   * - 19
     - With the mirror pole at twice the crossover a step overshoots 4 to 7%, and a latch fast
       enough for the hold-loss budget freezes the crest (+4.8% on the slope).
     - high
     - Latch dropped. The margin budget holds at every pass current between the two tracking
       rates.
     - ``peak_*_steps`` (``worst_ratio_error_pct``); margin sweep of the stability benches
   * - 20
     - With the drive node's conductance left to the amplifier's output resistance, the off-state
       gain is 90 to 240 and the margin at 25 nA is 7 to 28 degrees for any sizing.
     - high
     - A defined conductance at the drive node sets the off-state gain to 20 to 25.
     - stability rows at 0.1 V/us; ``peak_*_steps`` (``acquire_10_ns``, 10% points)
   * - 21
     - The margin is lowest near 1 to 1.6 uA of pass current, where 45 degrees needs M C_X under
       about 60 fF.
     - high
     - Budget line M C_X under 60 fF; 6 ns of turn-on allowed at ss_cold.
     - margin sweep over pass current (``worst_margin_deg``)
   * - 22
     - A one-way loop keeps any overshoot. A large step ends its slew 50 to 110 mV short, and at
       45 degrees the overshoot is 47% of that.
     - high
     - 70 degrees where a full-scale step ends its slew, 45 at the locked rates.
     - ``slew_margin_deg`` of the stability benches; ``peak_*_steps`` at 100%
   * - 23
     - A guarded positive pass pair sized for 60 uA at 0.25 V of overdrive carries about 110 fF
       of gate, more than any drive within 35 uA moves fast enough.
     - high
     - The positive pass gate area comes down.
     - ``peak_pos_steps`` at ss_cold; droop and burst rows
   * - 24
     - A follower in the negative drive leaves the common-source pfet 0.12 to 0.17 V at ss_cold.
     - medium
     - A plain diode drive for the negative detector.
     - ``peak_neg_steps`` at ss_cold
