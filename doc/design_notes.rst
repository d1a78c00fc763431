Design notes
============

Failures met while building the first cut, each with its cause and fix. Every figure here comes
from an ngspice simulation of the schematic. Where a section names no run, the figure is from
``signoff sim`` of the bench of that block (``buffer``, ``startup``, ``stability_buffer``,
``detectors``, ``stability_pos`` or ``stability_neg``) at tt unless a corner is named, on the
development version of the cell at that step, which is not kept. The bias mismatch sigmas come
from 20 mismatch samples of a scratch copy of the bias with a mirrored output.

Far-plate switch injection
--------------------------

The first divider used one 60 um nfet_01v8 between the far plates of the 16 V array and the
T-switch's middle node. In the 4 V range it also preset the far plates to vrest, so it opened at
the end of reset_store. Its channel charge then landed on the floating far plates, and store fell
8 mV (tt) to 12 mV (ff_hot) just after the detectors had acquired rest. The positive detector
cannot follow a falling input, so every positive reading would have come out short by that much.

The fix splits the device. The wide one is switched by range only, which changes at arm. A 1 um
device in parallel presets the far plates during reset and is the only one that opens when
reset_store falls. ``divider_ratio`` now shows store within 0.12 mV of rest before the event at
every corner (schematic, ``signoff sim build/dev/me.toml divider_ratio`` at tt, ss_cold and
ff_hot).

Sequencer clocked twice per edge
--------------------------------

The first co-simulation ran every arm step short (29 cycles where the sequence has 35). The
adc_bridge had separate low and high thresholds, so each clock edge passed through the unknown
state, and Icarus counts 0 to X and X to 1 as two rising edges. The bridges in
``benches/kawmon_harness.inc`` now use a single threshold at vdd/2, and the step lengths match
an Icarus-only run of the RTL (reset_hold falls 500 ns and ready rises 3.5 us after the start
edge).

Flat sizing tables
------------------

The first gm/ID tables from ``scripts/sweep_tables.py`` showed the same current at every gate
voltage. ngspice keeps a device's internal quantities (``@m...[gm]``) across a DC sweep only
when they are saved by name, so the script now saves each one before the sweep.

Poly resistor sheet resistance
------------------------------

The first resistors of the bias and of both detectors came out about six times too small. They
were sized for 2 kohm/sq, but res_high_po is 325 ohm/sq in this kit
(``sw_sky130_fd_pr__res_high_po_rs``). Every poly resistor is now sized from the kit's value.

Measure lines read as figures
-----------------------------

ngspice prints each ``meas`` result as ``name = value``, and signoff takes every such line as a
figure. The buffer, bias and detector benches write their measures to ``meas.log`` in the run
folder and echo only the figures. The whole-circuit decks print only a few helper measures, none
of which a row names.

Bias matching
-------------

A beta multiplier with K = 3 and 22 kohm gave an 18% sigma in a mirrored copy of its current
under mismatch. With K = 8 and a 40 kohm res_high_po (w=0.35, l=42) it is 9%, still at 2 uA a
branch. The start-up pull-up first drew 0.5 uA through one long device, and three in series
now draw about 0.2 uA.

Start-up bench under mismatch
-----------------------------

The first start-up bench used three copies of the bias, one for each ramp, and each drew its own
mismatch, so the ratios spread from 0.76 to 1.52. It now runs one instance three times
(``alterparam`` and ``reset``), which keeps one draw. The reference run is pushed into its working
point by 2 uA for 5 us and must exceed 0.5 uA before anything is printed.

Buffer slew and steering at ss_cold
-----------------------------------

- Rising slew fell to 1.8 V/us at ss_cold with a 1 um long mirror and driver. The first-stage
  output sat near 0.9 V, where the steering pfets turn off. L went back to 0.5 um with the mirror
  widened to W = 4 um.
- Slew was 4.4 V/us at ss_cold with a 0.97 pF Miller capacitor. A smaller input pair with
  0.58 pF and an 11 kohm nulling resistor gives 6.3 V/us.
- The steering switches are pfet_01v8_lvt, not nfet cascodes, because an nfet with its gate at
  vdd barely conducts at 1.0 V with a 1.62 V supply at -40 C. Each pair's dump is a diode copy
  of the mirror, so the input drains sit at the same level in both states.
- The input pairs trade offset against the select step on a floating hold. W = 3 um, L = 0.5 um
  stepped the hold 3 mV. W = 0.7 um, L = 0.25 um stepped it 0.35 mV but had about 20 mV of offset
  sigma. W = 2 um, L = 0.5 um is the compromise.

Detector loops
--------------

- Low-threshold shunts on the pass pairs made the slow loop unstable. While the pass device
  tracked, the outer device and the shunt formed an inverter at the middle node, which multiplied
  the loop gain at the slow rate. The shunts are regular-threshold devices.
- The first negative loop could not be compensated with a high-gain common-source stage by Miller
  alone, because with the hold's integrator it reaches -180 degrees. The first cut lowered the
  stage gain with resistors, which made the loop stable but left the readings tens of mV short.
- A common-source stage degenerated by 50 kohm could not lift the negative pass gate far enough
  to sink 31 uA, and the loop left regulation in the fast case.
- A 0.29 pF zero capacitor on the positive OTA output slewed so slowly that the kick acquisition
  overshot by about 50 mV.
- The positive pass pfet_01v8 at L = 0.15 um carries 25 nA at 0.4 V of Vsg, so with a balanced
  input pair the hold settled 30 to 60 mV above its input.
- Most of all, the first cut had too little loop gain. The pass gate must move about 0.5 V between
  off and on, so with an OTA gain of 5 to 10 the hold stopped tens of mV short of its input. How
  far short depended on how long the acquisition ran, so the shortfall did not cancel between the
  baseline and an event: 10% steps read 22 to 88% low.

Operating point of the floating plates
--------------------------------------

The first whole-circuit runs found their operating point only through ngspice's transient
fallback, which can leave a node floating or unsettled. The sense stack's inner nodes are bare
MIM plates with no DC path, so the matrix was singular at every gmin step. ``signoff/kawmon.toml``
now sets ``rshunt=1e15`` for every simulation. That is 1 fA at 1 V, well under the MIM
dielectric's own leakage and the 8 pA hold budget, and the operating point converges by gmin
stepping.

Divider trims
-------------

The first trims put the 4 V ratio at -0.41% at tt, +0.82% at ss_cold and -1.85% at ff_hot, off
the centre of its corner spread. The fixed estimates of plate and wiring parasitics do not scale
with the MIM corner, so the spread cannot be removed by a trim, only centred. The 4 V trim cell
went from 6.54 to 5.81 um and the 16 V one from 10.54 to 10.13 um. ``divider_ratio`` now gives
+0.08, +1.30 and -1.37% (4 V) and +0.17, +0.68 and -0.44% (16 V) at tt, ss_cold and ff_hot
(schematic).

Hold presets at ss_cold
-----------------------

Both detectors first preset their holds with one minimum nfet_01v8_lvt. At ss_cold it has only
0.62 V of Vgs at 1.0 V, so the holds sat near 0.89 V after step 1 and a hold_pos left at 1.11 V
by an event stayed there through the next arm. Every later positive reading at ss_cold was then
zero, and hold_neg started below rest, where it cannot climb back. This is the reset-gate case of
the plan review (finding 8) again, on the holds. A pfet_01v8_lvt in parallel, driven from the
inverted reset, makes each preset a gate pair. When off, both devices are reverse biased by
0.5 V or more, so the hold leakage does not grow. The function bench went from no captures to
three at ss_cold (schematic, ``signoff sim build/dev/me.toml function --corner ss_cold``).

Detector second cut
-------------------

- A moderate-inversion OTA (pair W = 10 um, L = 2 um) driving the lvt pass pair left the hold
  88 mV above its input. The pair still carried about 5 uA on the input side with 100 mV of
  imbalance, and the lvt pass device conducts nanoamperes within 0.1 V of vdd. The hold-side
  device is now 1.9 times wider than the input-side one, and a 2 um shunt turns the pass pair
  off further from vdd.
- A high-gain OTA overshot the kick and full-scale steps by 40 to 120 mV, because its output
  slews into the zero capacitor while the hold charges. The pair went back to strong inversion
  and the zero resistor to 16 kohm.
- With the lvt pass pair a 200 fF zero capacitor left 15 to 32 degrees at the fast rate. 290 fF
  behind 16 kohm holds both rates above 47 degrees at every corner.
- Raising the negative loop's DC gain to about 1000 left no phase margin at any corner that a
  search over the Miller network, driver zero, degeneration and pass width could recover. The
  pass device's transconductance differs about 170 times between 25 nA and 31 uA, and the
  gain-phase relation then caps the loop gain near 1 MHz at the slow rate at roughly 5 to 10.
  The negative loop keeps its resistive gain setting.
- The first negative input pair (W = 8 um, L = 0.5 um) added 9 to 11 mV to the hold when its
  input returned after a 250 mV event, through the gate capacitance from a tail node that
  follows the input. A 3.6 um by 0.35 um pair cuts that to 1 to 3 mV.

Both detectors still read 10% steps 22 to 29% short at tt (``detectors`` bench, schematic). The
gain near turn-off is the open problem. It is listed in ``signoff/pending`` against the slope
rows.

Slow whole-circuit benches
--------------------------

The first droop run had not finished after 11 minutes of CPU for 2.3 ms of simulated time,
against a budget of 300 s. Two causes added up. ngspice caps its step at the smaller of TSTEP and
a fiftieth of the span, so ``tran 1n 2320u`` never stepped more than 1 ns. And the host clock
source kept toggling after ready, with only the sequencer's input gated, so its edges still
forced time-step breakpoints every 50 ns. Every deck now gives an explicit maximum step, and the
droop, burst and supply-current decks stop the host clock itself with a finite pulse train per
arm. The droop bench now takes 5.5 s and a transfer bench about 17 s at tt (``doc/bench_cpu.rst``).

Arm disturbance against the wrong reference
-------------------------------------------

The first ``arm_disturbance`` bench judged a pulse during the arm by the baseline against vrest.
That figure includes the detectors' ordinary baseline offset of 10 to 30 mV, and its sign, so the
rows failed at every corner whatever the pulse did. The host compares a new baseline with the
last accepted one, so the bench now starts with a clean arm and prints the magnitude of the
change from it. A step 3 pulse then moves the baseline 7 to 22 mV at the three corners, and a
step 2 pulse 1.6 mV at tt (schematic, ``signoff sim signoff/kawmon.toml arm_disturbance``).

Detector step benches
---------------------

``peak_pos_steps`` and ``peak_neg_steps`` run one detector from the divider, the bias cell and the
buffer, through six arms, each followed by one event, first with 66 ps edges and then with the
decaying shape. The first version started the record with both resets low and raised them
100 ns later. The operating point then had store and the far plates of the 16 V array floating,
and store was still 21 mV above rest when the first arm released the holds (1.0018 V at 2 us).
The positive hold cannot follow store down, so every design read the first event, the 10% step,
about 70% short. The record now starts inside the first arm, with both resets asserted at the
operating point. The third positive cut went from -71% to -5.6% at 10% (66 ps edges, tt,
schematic, ``signoff sim`` of ``peak_pos_steps`` before and after the change).

Halving the step limit (grid of 25 ps instead of 50 ps in the first 4 ns of each event, 1 ns
instead of 2 ns elsewhere) moved no figure by more than 0.1 points on the second cut
(``peak_pos_steps`` at tt, schematic: slope error +12.488% against +12.479%, 10% step -76.80%
against -76.72%, first-version bench).

Detector loop benches
---------------------

The stability benches run each detector from the divider and the bias cell, with the buffer on
its hold. In the AC runs store rests on vrest through the divider's own reset gate, as in step 2
of the arm, because the divider gives store no other DC path. A current source on the hold sets
the pass current to the hold capacitance times the tracking rate. The deck's ``hold_cap``
(0.30 pF positive, 0.29 pF negative) is the 0.25 pF capacitor with its wiring, the buffer gate
and the detector's own devices, measured at tt with the detector in reset. A cell that changes
its hold must change it too.

The loop is broken at the gate of xpair_hold in a copy of the cell that
``scripts/loop_break.py`` writes into ``build/loopbreak/`` (``make loopbreak``, part of
``make all``). The copy is rebuilt from the cell, so the benches follow the design. A source in series with the gate (DC 0) keeps the
closed-loop operating point. We first took T from that voltage injection alone, but the gate is
not small against the hold. It is 19 fF in the positive detector and 6 fF in the negative one,
against about 0.3 pF. Compared with the combined voltage and current injection, the voltage run
alone read 0.6 to 2.1 degrees too much margin, so the benches now combine both runs.

Each bench sweeps the pass current over 16 log steps between the two tracking rates and prints
the worst margin and where it occurs. It also runs a full-scale step (0.25 V at store), takes the
largest hold slope times ``hold_cap`` as the slew current, and prints the margin there. The slope
is taken from 0.5 ns after the pad edge, because the edge itself couples a short, steeper step
of a few mV onto the positive hold.

Closed loop against broken loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the methods on the committed second-cut cells (schematic, commit 2a0af06).
The first column is the former bench (ideal 2 uA bias, input from an ideal source at 1.125 V or
0.875 V through 50 ohm, 10 fF for the buffer, 0.25 pF of tracking capacitance, T = H/(1 - H)).
The others are from the new ``stability_pos`` and ``stability_neg`` at the named corner: the
closed-loop method on the new front end, the broken loop with both injections, and its voltage
run alone. Margins are in degrees.

.. list-table::
   :header-rows: 1

   * - detector
     - corner
     - rate (V/us)
     - former bench
     - closed loop
     - broken loop
     - voltage run alone
   * - positive
     - tt
     - 0.1
     - 74.4
     - 72.0
     - 72.8
     - 74.6
   * - positive
     - tt
     - 125
     - 52.9
     - 52.4
     - 50.7
     - 52.5
   * - positive
     - ss_cold
     - 0.1
     - 50.5
     - 41.9
     - 41.1
     - 42.5
   * - positive
     - ss_cold
     - 125
     - 53.9
     - 53.8
     - 52.1
     - 53.8
   * - positive
     - ff_hot
     - 0.1
     - 56.6
     - 56.2
     - 62.9
     - 64.9
   * - positive
     - ff_hot
     - 125
     - 50.4
     - 50.8
     - 49.1
     - 51.2
   * - negative
     - tt
     - 0.1
     - 77.3
     - 76.1
     - 74.9
     - 76.1
   * - negative
     - tt
     - 125
     - 48.7
     - 49.6
     - 48.9
     - 49.6
   * - negative
     - ss_cold
     - 0.1
     - 72.9
     - 73.6
     - 72.3
     - 73.2
   * - negative
     - ss_cold
     - 125
     - 51.0
     - 51.9
     - 56.7
     - 57.7
   * - negative
     - ff_hot
     - 0.1
     - 57.8
     - 51.9
     - 53.0
     - 53.9
   * - negative
     - ff_hot
     - 125
     - 50.0
     - 44.8
     - 43.8
     - 44.5

The two methods on the same front end agree within 1.7 degrees except in two cases. The positive
loop at ff_hot and 0.1 V/us reads 6.7 degrees more margin broken. The closed-loop method assumes
that the OTA sees only the difference between in and hold, and the skewed pair and the mirror
make the two paths differ. That exceeds our 5 degree tolerance, so the rows are judged on the broken loop. The
negative loop at ss_cold and 125 V/us differs by 4.8 degrees, but there the hold sits 125 mV
above store and the loop is compressed (unity gain at 39 MHz, against 77 MHz at 23 uA).

The larger shifts come from the front end, not the method:

- The bias cell's current falls at ss_cold and rises at ff_hot. The positive detector draws
  20 uA at ss_cold and 38 uA at ff_hot from the bias cell, against 26 and 31 uA from the ideal
  reference (``detectors`` bench, new and former). With an ideal 2 uA
  reference and 0.25 pF of tracking capacitance in a scratch copy of the new bench, the positive
  slow margin at ss_cold is 49.3 degrees instead of 41.1, and the negative fast margin at ff_hot
  48.7 instead of 43.8.
- The tracking current on the full hold capacitance is 16 to 20% above the 0.25 pF figure. At
  ss_cold with the bias cell the negative second cut sinks it only with the hold 106 mV above
  store at 31 uA and 125 mV above at 36 uA.
- Store at 1.125 V (positive) or 0.875 V (negative) instead of rest changed the margins by under
  1 degree at ss_cold and raised the slow margins at ff_hot by 13 (positive) and 16 degrees
  (negative), so rest is the harder level there. These came from scratch copies with vrest moved,
  with the voltage run alone.

On these cells two locked rows are missed, the positive slow rate at ss_cold (41.1 degrees) and
the negative fast rate at ff_hot (43.8 degrees). The sweep finds worst margins of 31.7 to
49.1 degrees and slew margins of 41.9 to 57.5 degrees, against the 45 and 70 degrees that the
third cut must meet.

The ``detectors`` bench keeps the baseline, supply current, pass overdrive and leak figures on
the same divider and bias, and drops its step, decay and acquisition parts, which the step
benches now cover. It went from 148 s to 1.6 s of CPU at tt (one ngspice run of each deck). The pass overdrive matches the
former bench (0.478 against 0.477 V at ss_cold, 0.901 against 0.909 V at ff_hot). The CPU of
each stability bench rose from 0.3 s to about 9 s at tt, for 36 AC runs and one transient.
