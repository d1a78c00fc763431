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

Review of the chosen third cut
------------------------------

The cut chosen for each detector after the comparison at tt was read from the specification and
its plan alone, by hand calculation with the plan's figures, before the corner sizing. A second
reading covered the positive detector's stop latch, which the revision at tt added. The "covered
by" column names the run of the final cells (``signoff run signoff/kawmon.toml``, schematic)
unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Positive: what stops the hold is a drive voltage, not a pass current. The middle-node shunt
       outpulls the outer pass device only softly at tt, so the hold creeps 0.5 mV per e-fold of
       time (1.75 mV between a 100 ns event and a 3.3 us baseline). At ss_cold its body-biased
       threshold keeps it off while the pass conducts (15 to 17 mV short). At ff_hot the baseline
       stops 6 mV under store and steps read 9 to 18% long.
     - high
     - Positive: a fixed 0.45 uA sink from nbias on the middle node replaces the
       drive-gated shunt, and a comparator of the middle node against drive switches a second
       0.7 uA sink on once the inner device has stopped, so the hold stops within 0.01 mV over
       3 us at tt. A 0.5/0.3 um drive-gated shunt is kept, because at ff_hot the baseline
       otherwise ends 48 mV off. At ss_cold the comparator does not trip and the fixed sink alone
       ends an acquisition (10% step -5.4%).
     - ``peak_pos_steps`` at every corner; whole-circuit slope and symmetry rows
   * - 26
     - Negative: the pass gate rests at 0.40 V after an exact baseline acquisition, not within
       0.1 V of ground. The middle node sits at 0.21 to 0.26 V with the shunt off, and the armed
       hold creeps about 1.9 mV per e-fold at 85 C.
     - high
     - The shunt is a fixed current (a long pfet_01v8_lvt with its gate on vss and its n-well on
       vrest), so every acquisition ends at the same pass current and the hold stops. The gate is
       within 0.1 V of ground in the hold state after events of 30% and more (0.000 to 0.058 V),
       0.12 to 0.23 V after a 10% event, and 0.41 to 0.62 V at armed rest, where the loop
       regulates. A pull-down of the gate from the middle node improved the steps but cut the
       slow margin to 36 to 44 degrees, under the locked 45, and was not kept. The armed-rest
       level stays open (``signoff/pending``).
     - scratch copy of ``peak_neg_steps`` saving drive and the middle node, every corner;
       ``droop`` (idle drift)
   * - 27
     - Both: the 125 V/us row needs 37.5 uA on the real 0.3 pF hold node. The negative cut
       reached 28.4 uA and the positive cut had no operating point within 0.1 V of store.
     - high
     - Negative: M = 2 and a 20 uA tail with K = 2.5, sized on 0.29 pF (36.25 uA carried at every
       corner, 84.5 degrees at ss_cold). Positive: 32 uA tail and M = 3.4, so the 37.5 uA point exists at every corner (54.7,
       63.0 and 49.7 degrees at tt, ss_cold and ff_hot).
     - ``stability_pos`` and ``stability_neg`` (fast rate and the top point of the sweep), every
       corner
   * - 28
     - Both: 70 degrees where the slew ends conflicts with an off-state gain of 20 or more (M C_X
       under 1.55 C / A). The negative cut had 28 to 30 degrees from 1 to 3 uA and kept a 22 mV
       overshoot from every slew.
     - high
     - Negative: A lowered to about 16, Miller branch by the rule, regular short devices at
       ``ota``. Slew margin 76.2 to 76.7 degrees at every corner, turn-on of a 10% step 11 to
       17 ns (against 5 ns in the plan). Positive: worst margin 48.8 to 54.3 degrees over the sweep, slew margin 54.8 to
       59.6 degrees, short of 70 (``signoff/pending``).
     - ``slew_margin_deg`` and ``worst_margin_deg`` of the stability benches; ``acquire_10_ns``
   * - 29
     - Negative: baselines of successive arms differed by 22 mV, outside the host's 3 mV window.
     - medium
     - The overshoot is gone with the margin of finding 28 and the slowed kick edge. All six
       baselines of the step bench agree within 0.01 mV at every corner.
     - scratch copy of ``peak_neg_steps`` saving the baselines, every corner
   * - 30
     - Both: the decaying pulse loses about 4.3 tau / 150 ns, so 1% needs tau under 0.35 ns. The
       per-step line of 1% cannot be met, while the fitted slope is probably safe.
     - medium
     - None in this cut. The negative loop's crossover at 36 uA is 222 MHz (tau 0.72 ns, about
       2.1%), and candidates above 270 MHz fell to 36 degrees near 5 to 9 uA. The per-step rows
       ``pos_held_step`` and ``neg_held_step`` stay open with their figures.
     - ``peak_*_steps`` (decaying points), every corner
   * - 31
     - Both: the input pair's channel charge moves onto the hold when in returns after an event
       (about 1 mV positive, 3 mV negative), which the baseline does not see.
     - medium
     - Negative: minimum-length pair, kept at W = 3 um for headroom at ss_cold. About 1 mV is
       still lost at the trailing edge at ss_cold (30 to 70% read -1.4% against within 0.3% at
       99 ns). Positive: the 3/0.35 um pair is kept, and the hold moves 0.004 to 0.015 mV after a
       pulse. The trailing edge was not sampled on its own.
     - ``peak_*_steps``; scratch copy sampling the hold before and after the trailing edge
   * - 32
     - Negative: the Miller branch (2 fF, 19 kohm) has its zero at 4.2 GHz, compensating in name
       only.
     - medium
     - 20 fF MIM in series with 200 kohm, zero at 40 MHz, about a fifth of the crossover near
       5 uA. It raised the 1 to 10 uA margins by 4 to 6 degrees and cost 8 at the slow rate at tt.
     - ``stability_neg`` sweep, every corner
   * - 33
     - Both: the hand count of drive-node capacitance misses the resistors' poly-to-substrate
       capacitance (14 to 20 fF), which the extracted front end will add.
     - medium
     - Not addressed on the schematic. It is a check for the drawn front end.
     - stability benches on the extracted front end (not yet drawn)
   * - 34
     - Negative: with the gate at 0.40 V while armed, a 1 ns supply edge lifts the pass gate about
       50 mV, on each of 100 edges; the kick plate rests at vdd.
     - medium
     - The burst shift was measured after the changes of finding 26 (under 0.06 mV at every
       corner). The kick plate stays on vdd.
     - ``supply_burst_4v`` and ``supply_burst_16v``, every corner
   * - 35
     - Both: 8 pA is 2.8 mV per 100 us on 0.29 pF, the 1 ms stretch has no margin, and leakage was
       quoted at 27 C within ngspice's default gmin and abstol.
     - low
     - The droop rows were run at 85 C at every corner. The runs keep ngspice's default gmin and
       abstol, and leakage and creep are not reported apart.
     - ``droop`` at 85 C, every corner; ``detectors`` (leak figures)
   * - 36
     - Both: detector acquisition measured at 44 to 100 ns against the 20 ns budget line, which
       with the buffer's 250 ns exceeds 300 ns on paper.
     - low
     - The reading time is judged through the buffer by the settle rows. A positive 10% step is within 2% after 9 to 58 ns on the step bench.
     - settle rows of the transfer benches at ss_cold
   * - 37
     - Positive: the source resistor is res_high_po of 2 um width, not a standard width, and costs
       11 to 24 mV of headroom.
     - low
     - Not changed on the schematic. The width is settled when the front end is drawn.
     - ``detectors`` (pass overdrive); DRC of the drawn front end
   * - 38
     - Positive stop latch: its trip watches the middle node against vdd, which also reaches the
       trip level during a full-current slew (1.57 V at 45 uA). The trip moves +0.13 V at ss_cold
       (never trips) and -0.11 V at ff_hot (three edges per acquisition).
     - high
     - The latch is removed. A replica of the outer device tripping on the pass
       current stopped above the 30 nA of the slow tracking row and lost that locked row at
       ff_hot, so the trip compares the middle node with drive and switches a sink on the middle
       node. It does not trip at ss_cold (finding 25).
     - ``peak_pos_steps`` and ``stability_pos`` at every corner
   * - 39
     - Positive stop latch: the switched source's 50 fF gate in triode hangs about 25 fF on drive
       and moves about 33 fC at each edge, which can chatter at the start of small acquisitions.
     - high
     - No switched current reaches drive. The switched sink acts on the middle
       node.
     - ``stability_pos`` sweep; ``peak_pos_steps`` (10% points)
   * - 40
     - Positive stop latch: at ss_cold rectangular readings are 15 mV short, the symmetry at 90%
       about 6.7%, and a 10% step takes 431 ns.
     - high
     - ss_cold now reads -5.4, -1.8 and -0.2% at 10, 30 and 100% (66 ps), and a
       10% step settles in 39 ns. The whole-circuit positive slope at ss_cold stays open.
     - ``peak_pos_steps`` at ss_cold; symmetry and settle rows at ss_cold
   * - 41
     - Positive stop latch: acquisitions do not end at the same offset (kick +15 mV, rectangular
       within the 1.4 mV hysteresis, decaying 2 to 6 mV short).
     - medium
     - Not met. The decaying 10% pulse is caught once its tracking current has
       fallen under the 0.45 uA sink and reads -10 to -18% (``signoff/pending``).
     - ``peak_pos_steps`` (decaying points)
   * - 42
     - Positive: the 125 V/us row passes at ff_hot by only 1.9 degrees with a 3 fF wire estimate on
       drive.
     - medium
     - 49.7 degrees at ff_hot on the schematic, above the locked 45. The
       extracted figure is a check for the drawn front end.
     - ``stability_pos`` at ff_hot
   * - 43
     - Positive: on a supply edge the middle node, a balance of two subthreshold currents, can lift
       the inner device into conduction while armed or holding.
     - medium
     - Idle at ff_hot the middle node rests on the drive-gated shunt, whose current a falling
       supply edge cut. The shunt's gate now follows drive through a 50 ns low-pass.
     - ``supply_burst_4v`` and ``supply_burst_16v``, idle and after an event, every corner

Review of the divider's far-plate preset and reset gate
--------------------------------------------------------

At ss_cold the T-switch's nfet path to vrest left the far plates and the middle node near 0.78 V,
and their charging current held store 3 to 4 mV above vrest while the detectors acquired it. The
change makes both paths to vrest transmission gates of low-threshold devices and widens the reset
gate so that store settles from a range change within step 1 of the arm. The changed plan was read
with the specification alone, and the cases below were worked in scratch decks of the divider's
switches with the arrays as ideal capacitors. The "covered by" column names the run of the final
cells (``signoff run signoff/kawmon.toml``, schematic) unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - A range change from 16 V to 4 V, and the first arm after the operating point, start with the
       far plates at 0 V. They settle through the preset, middle-node and reset gates in series
       (about 160 ns at ss, -40 C, 1.62 V), and store is still 7.4 mV high when reset_hold falls
       at 500 ns. Every positive reading of that arm is about 6.8 mV short.
     - high
     - The sequencer has one more output, preset, which falls one clock before reset_hold. The
       far plates then float while store is still held, and store settles on its own 3.9 pF
       before the detectors acquire it. With the preset tied to reset_hold instead, the +100%
       reading of a 4 V arm after a 16 V arm was 3.49% short at ss_cold (``host_large_small``),
       and it is now within 0.03% at every corner.
     - project rows ``host_pos_return`` and ``host_neg_return``, every corner; the first arm of
       every whole-circuit bench; ``function_corners``
   * - 45
     - A twice-full-scale event in the 16 V range with 66 ps edges lifts store to 2.6 V, because
       the range switch is about 25 ohm, not 9 ohm. The reset pfet then conducts into vrest and
       leaves a false negative record of 6.3 mV (6 um pfet, ff, 85 C, 1.62 V).
     - medium
     - The reset pfet is 4 um. In the whole circuit a +32 V event with 66 ps edges leaves hold_neg
       within 0.5 mV at every corner. A -32 V event leaves hold_pos 3.59 mV high at ff_hot,
       from the positive detector, and that row is open (``signoff/pending``). No series
       resistor was added between the sense stack and store. The cell's comment gives 25 ohm.
     - project rows ``far_plates_false_negative_16v`` and ``far_plates_false_positive_16v``,
       every corner
   * - 46
     - The charge that the reset gate and the preset leave on store when reset_store falls misses
       0.3 mV at the fast, hot corners (+0.91 mV at ff, 85 C, 1.62 V). No width ratio holds both
       supply ends.
     - low
     - The preset now opens while store is held, so its share settles before the holds are
       released. The reset gate alone moves store by -0.48 to +0.12 mV in the 4 V range and by
       under 0.13 mV in the 16 V range (scratch deck of the divider cell with preset falling
       2.6 us before reset_store, at ss_cold, tt, ff_hot and ff at 85 C and 1.62 V). The
       shift is an offset on the polarity whose detector does not follow it, so the slope fit
       keeps its intercept, and the budget is 1 mV.
     - transfer benches (``offset_pos_mv``, ``offset_neg_mv``) and the symmetry rows, every corner
