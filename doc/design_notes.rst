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
against -76.72%, first-version bench). On the third cut at tt, 1 ns and 25 ps against 2 ns and
50 ps moved no figure by more than 0.05 points on either step bench. A 4 ns limit moved the
negative detector's 10% points by about 30 points, so ``peak_neg_steps`` keeps 2 ns, while
``peak_pos_steps`` at 4 ns agrees with 2 ns within 0.01 points at tt, ss_cold and ff_hot and now
uses it to stay under its 60 s of CPU.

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
``scripts/loop_break.py`` writes. Since the front end is drawn, signoff runs both stability
benches as commands (``scripts/stability_bench.py``), which break the loop in the netlist that
signoff supplies for the corner, the extracted one, where the feedback device is found by its
nets (the nfet_01v8_lvt with its gate on hold and a source or drain on tail). ``make loopbreak``
still writes the schematic copy for running a deck by hand. A source in series with the gate (DC 0) keeps the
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

Third detector cut
------------------

The third cut loads the drive node of each detector with a diode of the pass type, which the pass
pair mirrors, and with a defined conductance (a res_high_po). The off-state gain is then set by
that conductance instead of the amplifier's output resistance, and once the pass device conducts
a few microamperes the diode takes over and the pass is driven in current mode. Candidates were
compared at tt on the schematic with the step benches ``peak_pos_steps`` and ``peak_neg_steps``
and with broken-loop stability benches that sweep the pass current between the two tracking rates.

Positive detector
~~~~~~~~~~~~~~~~~

The OTA output (``drive``) is loaded by a 105 kohm res_high_po to the pass source, which sets the
off-state gain gm1 / g near 23, and by a stacked diode of two pfet_01v8_lvt devices. The guarded
series pass pair mirrors the diode M times, so at full current the loop is an integrator with
unity gain near M gm1 / (2 pi C_hold). The zero network of the second cut is gone.

The candidates ran as scratch copies of the cell in ``build/dev/pos/{a,b,c}`` through the scratch
configurations ``build/dev/pos_a.toml``, ``pos_b.toml`` and ``pos_c.toml``. Their step figures
predate the step bench's first-arm fix and come from ``settled``, a scratch copy of
``peak_pos_steps`` that holds the first reset_hold to 2 us (A alone ran on ``peak_pos_steps``, so
its 10% figures do not compare). Margins come from a scratch copy of ``stability_pos`` that took T
from the voltage injection alone and needed the hold within 0.1 V of store to regulate. Sizes are
W/L in um, errors in percent, margins in degrees at the pass current in uA.

==== ============================================ ================== ========== ======== =====
name change                                       rect 10 / 30 / 100 decay 10 / worst    slew
                                                                     100        margin   (uA)
==== ============================================ ================== ========== ======== =====
A    first build, M = 2.5, pair 8/0.5,            -72 / -11.5 / -2.4 -91 / -4.5 49 at 9  28.6
     load 4/0.5, regular shunt
B    load 10/0.35, lvt shunt 1/0.15, M = 3        -9.2 / -4.5 / +1.8 -25 / +1.0 47 at 14 30.7
C    B with a 4/0.35 pair                         -8.3 / -3.5 / -0.5 -25 / -1.7 50 at 14 32.3
D    C with a 30 uA tail                          -8.3 / -3.5 / +0.4 -25 / -1.2 47 at 23 37.3
E    D, diode 0.8, pass 2.4, load 6/0.35,         -6.7 / -2.7 / -0.5 -18 / -2.2 55 at 14 35.8
     pair 3/0.35, shunt 4/0.15
F    E with a 4/0.3 shunt                         -5.4 / -2.2 / -0.4 -20 / -2.9 54 at 14 34.8
==== ============================================ ================== ========== ======== =====

- In A the 4/0.5 mirror load was in triode with ``drive`` 0.11 V under vdd, and its lost current
  left the hold 39 mV above store after the kick. A 10/0.35 load keeps it saturated.
- When in fell back after an event, the 18 fF gate of the 8/0.5 xpair_hold coupled 1.6 mV of the
  tail node's 27 mV drop into the hold (B). A 4/0.35 pair has nearly the same gm on a third of the
  gate, and the step fell to 0.6 mV.
- A higher off-state gain overshoots large steps, because the last microampere of pass current
  decays with C_X / g. Gains near 45 and 90 on C read 100% steps +6.3 and +10.1% and 10% steps
  -7.1 and -14.8%, so the gain stays near 23, inside the budget's 20 to 25.
- With a 24 uA tail, C could not carry 23 uA with the hold within 0.1 V of store, because the
  resistor takes up to 8 uA at full drive. A fifth tail unit (D, 30 uA) restored it.
- The drive pole sets the margin above 5 uA. 7 fF added to ``drive`` in D cost 4 degrees there,
  and the smaller drive node of E raised the worst margin from 47 to 55 degrees.
- M = 2 on C kept 58 degrees up to 14 uA but gave only 25.8 uA of slew current. A stronger
  low-threshold shunt on D (2 and 4 um at 0.15 um) read 100% steps +2.4 and +4.5%.

We chose F (diode 0.8/0.35, pass 2.4/0.35, M = 3, 30 uA tail, lvt pair 3/0.35, mirror 6/0.35).
Among the candidates that carry 23 uA it has the flattest rectangular transfer (slope +0.14%,
30 to 100% within -2.2 to -0.4%) at one degree less margin than E, with M C_X about 54 fF and
5 fF of pass gate against 110 fF for the guarded 60 uA pair. Its stability copy gave 74.4 degrees
at 30 nA, and ``detectors`` through the scratch configuration ``build/dev/pos_main.toml`` (F in the
cell) gave a pass overdrive of 0.68 V and 31.0 uA armed at tt, and 0.54 V at ss_cold.

F left the end of acquisition open. The hold creeps toward its rest offset by about 0.5 mV per
e-fold of time, for 3.3 us in the baseline and 100 ns in an event, so small steps read about
1.5 mV short. The shunt ends an acquisition only where it outpulls the outer pass device, and the
middle node then hangs near 1.5 V. F also did not regulate at 37.5 uA, and with no corner sizing
``peak_pos_steps`` (``pos_main.toml``) read 30 to 100% steps 6 to 23% short at ss_cold.

Positive stop latch
~~~~~~~~~~~~~~~~~~~

The revision keeps the drive of F, resizes it and adds a stop latch:

- M went to 3.4 (diode 0.7/0.35) and the tail to 32 uA, so the loop carries 37.5 uA (125 V/us on
  the bench's 0.3 pF) at every corner. A 4/0.35 OTA load takes drain capacitance off ``drive``.
- A stop latch ends each acquisition. Once the shunt outpulls the outer pass device, the middle
  node falls under about 1.57 V, where xsense (pfet 1.5/0.35 against a 0.37 uA sink) and an
  inverter turn on xlatch_up (pfet_01v8 0.42/15, 0.34 uA) from vdd into ``drive``. The shunt then
  cuts the inner pass device off, and pass current on the next step releases the latch.

The baseline now moves 0.1 mV between 80 ns and 3.3 us after the kick, against 2.1 mV in F.
Variants ran as scratch copies in ``build/dev/pos2/<name>/`` through the scratch configurations
``build/dev/pos2_<name>.toml``, on a copy of the fixed ``peak_pos_steps`` that saves inner nodes
(same figures, checked on v27) and a copy of the present ``stability_pos``, so F's margins differ
from those above. Hold is hold minus store in mV at 37.5 uA, from an operating-point copy.

==== ================================= ===================== ============== ==== =========== ====
name change                            rect 10 / 30 / 100    decay 10 / 100 hold worst, slew slew
==== ================================= ===================== ============== ==== =========== ====
F    F as it stood                     -5.55 / -2.00 / -0.40 -19.9 / -2.93  -147 53.7, 59.3  39.4
v1   F, tail 33 uA, diode 0.6 (M = 4)  -5.63 / -2.02 / +0.46 -20.0 / -1.18  -117 46.1, 48.8  48.2
v2   v1, inner pass device 4.8         -5.14 / -1.81 / +5.87 -18.8 / +2.67  -99  36.8, 37.8  57.9
v4   v1, shunt 2/0.15                  -8.72 / -3.07 / -0.60 -24.2 / -2.68  -117 47.7, 50.5  48.8
v6   F, 0.2 uA latch sink from middle  -4.80 / -1.80 / -0.25 -16.9 / -1.70  -148 54.1, 59.9  39.9
v8   v6 with a 0.84 uA sink            -5.82 / -2.12 / +0.08 -16.3 / -1.06  -148 54.0, 60.0  40.1
v11  F, drive lift 0.65 uA, xsense 2   -0.32 / -0.33 / -1.22 -27.5 / -3.70  -159 53.7, 59.9  37.9
v13  F, drive lift 0.34 uA, xsense 4   -4.46 / -1.70 / -0.22 -14.7 / -1.54  -153 53.8, 59.5  38.6
v15  v13, xsense 2                     -3.73 / -1.20 / -0.27 -10.7 / -1.67  -153 53.6, 59.0  38.6
v16  v13, xsense 1                     -13.6 / -3.23 / -1.16 -20.8 / -2.85  -147 53.6, 58.7  38.6
v17  v1 with the v15 latch             -7.61 / -2.96 / +1.25 -15.4 / +0.17  -121 44.7, 48.8  47.5
v18  v17, OTA load 4/0.35              -1.32 / -1.18 / +1.56 -7.94 / +0.52  -116 46.1, 51.3  48.1
v21  v18, tail 32 uA                   -2.62 / -1.53 / +1.51 -9.47 / +0.54  -119 46.6, 51.9  46.9
v23  v21, xsense 1.5                   -1.35 / -0.92 / +1.46 -7.08 / +0.47  -115 46.5, 50.9  46.8
v24  v23, diode 0.65 (M = 3.7)         -1.74 / -0.85 / +0.74 -7.46 / -0.21  -120 48.4, 52.9  45.4
v26  v24, xsense 1.2                   -17.4 / -5.48 / -0.57 -25.4 / -1.44  n/a  48.4, 53.6  45.4
v27  v24, diode 0.7 (M = 3.4)          -2.40 / -0.88 / +0.13 -8.24 / -0.86  -124 50.2, 54.4  44.1
==== ================================= ===================== ============== ==== =========== ====

- A wider inner pass device (v2) raises M, because the pass pair then conducts more than the diode
  at the same gate voltage. 90 and 100% steps overshot by 5.3 and 5.9%. A smaller shunt (v4)
  saves gate area on ``drive`` but ends acquisitions later, so it stays 4/0.3.
- A comparator on a replica of the outer device (v3) never opened its switch, because a 1.2 um
  lvt pfet carries more than the 9 nA reference with ``drive`` 0.02 V under its source. The hold
  ran more than 140 mV past store.
- A latch that sinks current from the middle node (v6, v8) leaves that node between two current
  sources near 1.45 V, and the baseline still crept 1.6 mV. Lifting ``drive`` (v11 on) turns the
  outer device down and lets the shunt pull the middle node 0.15 V under ``drive``.
- A 0.65 uA lift (v11, xlatch_up 0.42/8) chattered on the decaying pulse with 2.7 mV of hysteresis
  and read it -27.5% at 10%. The lift is 0.34 uA from v13 on, with about 1.4 mV of hysteresis.
- The trip level is sensitive. With xsense at 1 and 1.2 um (v16, v26) a step ends before the
  middle node reaches the trip, and at 2 um (v21) the latch tripped at 37.5 uA, inside the locked
  fast row. At 1.5 um it stays off there and trips at 45 uA.
- Small changes of ``drive`` move the 10% figure by several percent (v17, v18), because the latch
  stops the hold wherever the ringing of ``drive`` first dips the middle node under the trip.
- A 33 uA tail (v18) drew 34.94 uA armed on ``detectors``, too close to 35, so the tail is 32 uA.
- At 37.5 uA the OTA sinks the resistor (9.4 uA) and diode (11.2 uA) currents, and the pair is
  steered 28.1 to 4.7 uA with the hold 124 mV under store. A few mV would need M near 30 with no
  resistor current, far outside the M C_X budget. The bench's test (within 0.25 V) is met.

v27 went into the cell, because v24 gave 44.9 degrees at 125 V/us at ff_hot, under the locked 45,
where v27 gives 46.9. Through the scratch configuration ``build/dev/pos2.toml`` on the cell,
``peak_pos_steps`` at tt reads a slope of +0.002%, rectangular steps within -2.40 to +0.13% and
decaying pulses -8.24 to -0.86% from 10 to 100%, and acquire_10 of 13.7 ns. ``stability_pos``
gives 73.7 degrees at 0.1 V/us, 53.4 at 125 V/us, 50.2 worst at 23 uA and 54.4 at the end of the
slew (44.1 uA). ``detectors`` gives 33.75 uA armed and a pass overdrive of 0.742 V. The droop,
supply-burst and kT/C rows were not run.

Single runs at the corners, with no corner sizing, leave these open:

- The 10% step misses its 1% by 1.4 points at tt, and decaying pulses are caught at tens of
  nanoamperes, still on the subthreshold slope. The trip must follow a defined pass current.
- The slew-end margin is 54.4, 57.6 and 54.1 degrees at tt, ss_cold and ff_hot, against 70.
- At ss_cold xsense never trips, the latch never acts and the hold creeps (10% step -57.8%). The
  trip must be referred to the pass source or to ``drive`` instead of vdd.
- At ff_hot steps from 30% up read 15.9 to 18.9% long, the sweep has 28.4 degrees at 0.84 uA
  (35.9 without the latch, v25), and the bias cell sets 49.5 uA of armed supply.

Negative detector
~~~~~~~~~~~~~~~~~

The nfet pass pair is driven from a node loaded by an nfet diode stack that it mirrors (M of about
2 to 2.5) and by a res_high_po to vss. The OTA output carries a pfet diode, which the common-source
device mirrors with ratio K down to zero current. The off-state gain A = K gm1 R_drive then has no
subthreshold gm in it, and R_drive and the bias cell's resistor are both res_high_po, so A follows
the bias to first order.

Loop figures come from a scratch broken-loop sweep (``build/dev/neg/mksweep.sh``, gate of
xpair_hold driven through 1 F, DC through 1 GH, 25 nA to 31.25 uA). Step figures are
``peak_neg_steps`` before its first-arm fix, through the scratch configurations ``negc.toml`` and
``negc2.toml`` in ``build/dev/``.

- The second cut, for reference (negc), read 10% steps -21.7%, 100% +2.2% and decaying 10% -45.3%.
- A is voltage mode, with a res_high_po from the OTA output to the mirror node. At 140 kohm A was 18
  near off but 2.8 at 31 uA, with 12 to 18 degrees from 1 to 31 uA from the OTA output pole. A
  Miller capacitor made that worse (4 to 16 degrees), because it returns to a drive node that is low
  impedance once the pass conducts. Steps read +20% at 10%, -37.5% at 30% and +15% at 100%.
- B is current mode (cell ``bsel``, negc, K = 1.5). A is 20.7 at 25 nA. The sweep gives 68 degrees
  at 25 nA, 28 to 30 from 1 to 3 uA and 84 at 31.25 uA. Steps read slope -0.77%, worst -14.9%,
  +12.1 / -13.8 / -1.37% at 10 / 30 / 100%, decaying 100% -2.10%, acquire_10_ns 7.2.
- B with 100 kohm and K = 2 (negc2) has A of 19 and 27 to 31 degrees at 1 to 3 uA, and reads
  slope +1.94%, worst -11.9% and +7.1 / -10.9 / +0.44% at 10 / 30 / 100%.
- B with 100 kohm and K = 1.5 has A of 14.6 and 48 to 50 degrees, but the resistor then takes
  8.8 uA and the pass cannot reach 31.25 uA (not run on the step bench).
- The first B (M = 4, 10 fF Miller) had -3 to +7 degrees from 1 to 10 uA, because the drive pole
  sat on the crossover (M C_X near 80 fF). M = 2 and 2 fF gave 20 to 30, and K went from 1 to 1.5
  because K I_tail M was only 24 uA.
- B overshoots every slew by up to 22 mV, because it has 28 to 45 degrees from 1 to 10 uA, where
  the slew ends. The baseline then sits 22 mV under store and small steps read wrong both ways.

A scratch copy of ``stability_neg`` on B's broken-loop copy (``neg_stab``, negc) gives 69.5
degrees at 0.1 V/us, no fast, worst or slew-end margin, and 28.4 uA of slew current. Through
``build/dev/neg.toml`` B reads -16.5% worst at ss_cold, and at ff_hot 10% events never turn the
pass on. We kept B, the only candidate whose off-state gain is defined near off.

Negative revision at tt
~~~~~~~~~~~~~~~~~~~~~~~

The revision keeps B and changes its sizing and the end of each acquisition. Loop figures are
from a scratch sweep with an ideal 2 uA reference, step figures from ``peak_neg_steps`` before its
first-arm fix through ``build/dev/neg2_<variant>.toml`` on scratch copies in ``build/dev/neg2/``.

- The 2 fF Miller branch is gone. With a diode on ``ota`` it loads ``drive`` with (1 + K) C_M, and
  removing it raised the margin at 1.6 uA from 28 to 38 degrees (sweeps base and nm).
- A 1 uA sink on ``ota`` with a lower R_drive raises the ``ota`` pole and adds K M I_sink to the
  slew. The pre-bias K I_sink R_drive stays near 0.2 V, because at 0.4 V (va) the hold crept
  25 to 28 mV under store.
- The diode and stage are pfet_01v8 at L 0.15 um, whose gm over gate capacitance is higher. The
  margin at 1.6 uA rose from 55 to 64 degrees (vb to vd).
- K = 2.5 and M = 1.2 keep K M and gained 2 to 3 degrees at 1 to 3 uA. R_drive is 72 kohm and
  the tail 20 uA, to keep the slew.
- A pfet_01v8_lvt shunt ends each acquisition at a defined pass current instead of letting the hold
  creep about n Vt / A per e-fold of time. Events ended within 0.5 mV of their end by 8 ns (vg). At
  0.42/0.35 um it left 56 to 61 degrees at 25 nA, so it is 0.42/0.7 um (74 degrees).
- A kick inverter at L 6 um stretches the kick to about 10 ns, so it no longer overshoots rest.
  The worst step went from -4.2% (vg) to -2.8% (vi).
- xpair_hold is 0.6/0.15 um. At 2/0.5 um its channel charge lifted the hold 2.8 mV after a
  full-scale step, and the small pair has a tenth of that charge at about the same gm.

The chosen cell is in ``cells/``. On the fixed ``peak_neg_steps`` (scratch configuration
``build/dev/neg2.toml``) it reads a slope of -2.42%, rectangular steps of -0.50 to -2.88% and
decaying pulses of -5.92 to -11.85% from 10 to 100%, and acquire_10_ns 76.9. A scratch copy of
``stability_neg`` on its broken-loop copy (``neg2_stab``) gives 75.2 degrees at 0.1 V/us, 89.9 at
125 V/us, 71.7 worst at 2.09 uA and 89.8 at the end of the slew (36.1 uA). It is the only variant
with 70 degrees over the whole sweep. vi reads better (-2.8% worst) at 55 degrees, vl (-4.1%) at 61.

- The decaying pulse is open. The loop lag costs about 4.3 tau / 150 ns, 4.0% with tau of 1.4 ns.
  One percent needs M K gm1 near 830 uS, four times the present, and moves the crossover to about
  450 MHz, where ``ota`` and ``drive`` would cost about 65 degrees. This topology with a 0.25 pF
  hold cannot meet both the decaying-pulse line and the 70 degree line.
- At rest after an acquisition the pass gate stays at 0.44 to 0.47 V and the shunt keeps the pair
  off, so the specification's 0.1 V holds only in the hold state. The droop bench was not run.
- Run once at each end (``neg2.toml``), the cell reads -1.73% worst at ff_hot and -58.7% at
  ss_cold, where the regular-threshold diode holds ``ota`` at 0.62 to 0.68 V and xpair_hold leaves
  saturation. Low-threshold diode and stage (vq) still read -42.5% there and cost 9 degrees at tt.
- The specification describes a Miller-compensated stage, and this cut has none. The diode and
  stage are a mirror inside the stage, not OTA mirror loads, which stay pfet_01v8_lvt at 0.35 um.

Negative detector third cut, corner sizing
------------------------------------------

The cut keeps topology B: a five-transistor OTA with a pfet diode on ``ota``, a common-source pfet
that mirrors it into ``drive``, and ``drive`` loaded by the mirrored nfet diode stack and a
res_high_po to vss. The series pass pair still has its middle node shunted to vrest. Five things
changed from the tt revision: the pass pair mirrors the diode stack with M = 2 instead of 1.2, the
input pair is 3/0.15 um instead of 0.6/0.15 um, the shunt is a fixed current instead of a device
gated by ``drive``, a Miller branch of 20 fF in series with 200 kohm runs from ``ota`` to
``drive``, and the low-threshold diode and stage of the intermediate candidates went back to
regular devices at L = 0.15 um.

Every figure is schematic. The cell in ``cells/`` was run through ``build/dev/neg3.toml``, which
includes the project configuration (``stability_neg`` after ``make loopbreak``, ``peak_neg_steps``,
and the whole-circuit benches, whose positive detector is the one in ``cells/`` at the time of the
run). Candidates were generated by ``build/dev/neg3/mk.py`` into ``build/dev/neg3/<tag>/`` and run
through ``build/dev/neg3_<tag>.toml``: ``stab`` is ``stability_neg`` on a loop-break copy of the
candidate, ``op`` prints operating points at 29 nA to 36.25 uA, and ``probe`` is the step deck
saving ``drive``, ``middle``, ``ota`` and ``tail``. The summaries are ``build/dev/neg3/<tag>.log``.

What failed and why
~~~~~~~~~~~~~~~~~~~

- The fast rate at ss_cold. The tt revision carried 22.5 uA but not 36.25 uA: the operating
  point with 36.25 uA drawn from the hold left the hold 1.11 V from store, so no fast margin was
  printed, and the full-scale step slewed at 18.6 uA (``stability_neg``, ss_cold, neg3, tt
  revision). At ss_cold the stage mirrors the diode with only 1.7 to 1.9 (diode Vsd 1.1 V, stage
  Vsd 0.7 V), the tail gives 17.4 uA, and the resistor takes 10 to 12 uA at full drive. We moved M
  from 1.2 to 2 (diode stack 0.75/0.15 um). The final cell carries 36.25 uA at ss_cold with
  84.5 degrees.
- The tail node at ss_cold. A full-scale event takes in and the hold to 0.75 V. The 0.6/0.15 um
  pair needs 0.81 to 0.84 V of Vgs at 5 to 9 uA there, so the tail node sat at 15 mV and the tail
  current collapsed (probe, candidate ``c3``, ss_cold: 100% event 35 mV short at 99 ns, tail node
  0.016 V). The rectangular errors grew with amplitude to -12.8% at 100%. A 3/0.15 um pair brought
  100% to -1.4% (``c6``). Channel charge in weak inversion goes with I L squared, not with W, so
  the pair stays at minimum L.
- The end of acquisition at ss_cold. The shunt gated by ``drive`` needs about 0.6 V of Vsg at
  ss_cold, and the pass device about 0.6 V of Vgs. Their sum is more than the 1 V between vrest and
  vss, so the shunt never conducted and the hold crept for the whole event. In the probe of the tt
  revision at ss_cold the middle node sat at 45 mV, the hold moved 1 mV per 30 ns at 99 ns, and the
  baseline sat 26 mV above store. At ff_hot both thresholds fall, so a shunt that is right at tt is
  strong there and absent at ss_cold.
- A fixed shunt with its n-well on vdd (0.42/8 um) gave 60 nA at ss_cold and 434 nA at ff_hot.
  At ff_hot that was below what the outer device carries with ``drive`` at its rest level, so the
  hold leaked through the inner device and the baseline sat 78 mV under store (probe, ``c3``,
  ff_hot, 10% rect -13.2%).
- The stage ratio. The regular pfets at L = 0.15 um mirror with 1.9 at ss_cold, 4.5 at tt and 15.7
  at ff_hot at rest (operating points of the tt revision, ``op``), because the stage's Vsd is up to
  1.5 V against the diode's 0.4 to 1 V. Low-threshold devices at 0.35 um fix the ratio and the
  headroom but cost 5 to 9 degrees from 1 to 10 uA (``c3`` against ``d1``: tt worst 49.4 against
  54.7 degrees), so we kept the regular devices.

Fixes
~~~~~

- The shunt is a pfet_01v8_lvt of 1/20 um with its gate on vss and its n-well on vrest, so it sees
  a fixed 1 V of gate drive and no body effect. It supplies roughly 0.1 to 0.5 uA over the corners
  (a single device at 0.42/20 um gave 145 nA at tt and 236 nA at ff_hot in a DC run). An
  acquisition ends where the outer device carries less than that, at every corner. The loop at a
  pass current I then behaves as the loop at I plus the shunt current, because the inner device
  acts as a cascode on the outer one, so the low end of the margin sweep moves to the margins near
  0.5 uA.
- The Miller branch is back, as the specification describes the stage. The sweep shows what it
  does (``stab``, tt, margins at 29 nA / 121 nA / 503 nA / 2.1 uA / 8.7 uA / 36.25 uA):

  .. list-table::
     :header-rows: 1

     * - branch
       - zero
       - tt
       - ff_hot
     * - none (``d1``)
       -
       - 59 / 62 / 62 / 56 / 58 / 73
       - 66 / 64 / 63 / 53 / 49 / 64
     * - 10 fF alone (``d4``)
       -
       - 44 / 41 / 36 / 28 / 28 / 49
       - worst 22.3 at 5.4 uA
     * - 5 fF, 800 kohm (``f1``)
       - 40 MHz
       - 54 / 55 / 51 / 41 / 43 / 64
       - worst 35.8 at 5.4 uA
     * - 10 fF, 400 kohm (``d3``)
       - 40 MHz
       - 54 / 59 / 59 / 51 / 50 / 68
       - 60 / 60 / 60 / 50 / 44 / 58
     * - 20 fF, 200 kohm (chosen)
       - 40 MHz
       - 51 / 58 / 63 / 60 / 59 / 72
       - 55 / 56 / 60 / 59 / 54 / 64
     * - 40 fF, 100 kohm (``g3``)
       - 40 MHz
       - 44 / 51 / 59 / 65 / 66 / 75
       - 48 / 48 / 54 / 60 / 63 / 70

  With ``ota`` diode-loaded, a bare capacitor multiplies into a pole at ``ota`` by the stage gain
  and costs 25 to 30 degrees. Above its zero the branch is a resistor from ``drive`` back to
  ``ota``, which lowers the drive gain where the drive pole is near the crossover. A smaller
  resistor does more of that, a larger capacitor costs more below the zero, where the slow rate
  crosses at 20 to 25 MHz. At 20 fF and 200 kohm the zero is at 40 MHz, a fifth of the 200 MHz
  crossover near 5 uA, and the mid-range margins rise by 4 to 5 degrees at tt and 6 at ff_hot
  while the slow rate loses 8 degrees at tt. On the step bench it took the tt worst from -3.41%
  to -1.91% and the 10% rectangular step from -1.44% to +0.59% (``d1`` against the final cell).
- Lowering the drive resistor to 56 kohm (``e2``) gave ff_hot 48 degrees without the chosen
  branch, but slowed the 10% turn-on (acquire_10_ns 12.6 ns) and read the 10% steps 2 to 5% short.
  A 4/0.15 um pair (``h1``) helped the ss_cold large steps (100% -2.3%) and cost 5 degrees at
  ff_hot. A 16 uA tail (``h2``) lost the fast rate at ss_cold. None of these is in the cell.

The final cell
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - phase_margin_slow_deg (45)
     - 50.5
     - 57.5
     - 55.4
   * - phase_margin_fast_deg (45)
     - 72.0
     - 84.5
     - 64.1
   * - worst_margin_deg (45)
     - 50.5 at 29 nA
     - 57.5 at 29 nA
     - 54.3 at 47 nA
   * - slew_current_ua, slew_margin_deg (70)
     - 46.0, 76.7
     - 26.1, 76.5
     - 74.2, 76.2
   * - slope_error_pct
     - -0.19
     - -2.34
     - +0.92
   * - worst_ratio_error_pct (1)
     - -1.91 (decaying 10%)
     - -5.02 (decaying 100%)
     - -6.57 (decaying 10%)
   * - rect 10 / 30 / 50 / 70 / 90 / 100%
     - +0.59 / -0.38 / -0.26 / -0.15 / -0.15 / -0.21
     - +0.50 / -1.37 / -1.38 / -1.46 / -2.20 / -3.09
     - -3.18 / -0.63 / +0.04 / +0.32 / +0.44 / +0.46
   * - decaying 10 / 30 / 50 / 70 / 90 / 100%
     - -1.91 / -1.37 / -1.00 / -0.84 / -0.86 / -0.96
     - -3.82 / -3.66 / -3.32 / -3.34 / -4.14 / -5.02
     - -6.57 / -1.40 / -0.43 / -0.04 / +0.13 / +0.17
   * - hold_shift_mv (0.25)
     - -0.0035
     - -0.0041
     - -0.0066
   * - acquire_10_ns
     - 11.0
     - 16.7
     - 12.7

Margins are ``stability_neg`` and steps ``peak_neg_steps``, both through neg3. The slew current at
ss_cold is the full-scale step's transient slope. The operating point with 36.25 uA is still held
near store there, which is what the fast row uses.

The gate
~~~~~~~~

From the probe runs of the same cell (``neg3_g2``, probe):

.. list-table::
   :header-rows: 1

   * - state
     - tt
     - ss_cold
     - ff_hot
   * - armed rest, 5 ns before an event
     - 0.52 V (middle 0.37 V)
     - 0.62 V (middle 0.27 V)
     - 0.41 V (middle 0.43 V)
   * - hold, 1 us after a 10% event
     - 0.12 V
     - 0.23 V
     - 0.21 V
   * - hold, 1 us after 30 / 50 / 100% events
     - 0.001 / 0.000 / 0.000 V
     - 0.000 V
     - 0.058 / 0.024 / 0.011 V

At armed rest the gate sits where the outer device carries the shunt current, because the loop
ends every acquisition there. The middle node then cuts the inner device off, which is what keeps
the hold still. At ff_hot it does not: the middle node sits at the gate level, because the
fixed shunt current is below what the outer device carries at 0.41 V, and the armed hold creeps
down to 34 mV under store. The 0.1 V line is met in the hold state from 30% up and missed after a
10% event (0.12 V at tt), where the store returns only 25 mV above the hold and A of about 16 takes
``drive`` down by 0.4 V only. Meeting it at rest needs hysteresis. We tried a weak nfet from ``drive`` to vss gated by the
middle node, which pulls the gate down once the middle node rises (``k1``, 0.42/2 um, tt): the
steps improved (rectangular 30 to 100% within 0.1%, decaying -0.38 to -0.98%, but 10% rectangular
+1.95%) and the gate went to 0.054 V after a 10% event, but it stayed at 0.52 V at armed rest (middle node 0.37 V, under the nfet's threshold), and the slow-rate margin fell to 43.6 degrees, under the locked 45. A weaker device
(``k2``, L = 6 um) gave 35.9 degrees, because the middle node then closes a second loop around the
pass pair at low current. Neither is in the cell.

Decaying pulse against margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the decaying steps read -0.84 to -1.91%, against -0.15 to +0.59% for the rectangular
ones. The loop time constant at full current is C_hold / (M K gm1) with gm1 near 0.28 mS, M 2 and
K 2.5 at tt, 0.21 ns on paper. In the broken loop the unity gain at 36 uA is 222 MHz at tt, a time
constant of 0.72 ns, so the lag costs about 4.3 x 0.72 / 150, 2.1%, at tt, and 1.4% at ff_hot
(297 MHz). One percent needs the crossover near 450 MHz with the margin kept. Where the crossover
rose above 270 MHz in our candidates (M of 2.4 in ``e3``, ff_hot at 310 MHz), the margin near
5 to 9 uA fell to 36 degrees, so the budget's 0.5 ns line and the 70-degree line still conflict.
The small decaying steps read worse than the large ones because the end of acquisition, not the
lag, dominates there: the hold stops where the pass current falls under C_hold times the decay
rate, 48 nA at 10%, which is under the shunt current at every corner.

Whole circuit
~~~~~~~~~~~~~

The hard rows, neg figures, final cell (neg3):

- droop_neg -0.50 / -0.52 / -0.50 mV at tt / ss_cold / ff_hot (85 C), 1 ms -5.0 / -5.2 / -4.9 mV.
  neg_idle_drift is -7.7 / -7.4 / -7.9 mV, the same as with the tt revision.
- burst_4v_neg +0.041 / -0.009 / +0.055 mV, burst_16v_neg +0.038 / -0.011 / +0.055 mV.
- baseline_4v_rect333 18.3 / 32.5 / -33.6 mV, baseline_16v_rect333 15.3 / 30.8 / -36.8 mV (worst
  of both holds; at ff_hot the negative hold is the worst, by our own split of the raw file with
  the project's measurement code). The tt revision gave -26.8 and -29.6 mV at ff_hot.
- neg slope in transfer_4v_rect333 +0.46 / -0.66 / +0.28%, transfer_16v_rect333 +0.16 / -1.54 /
  +0.31%.
- function_typical 4 captures at tt, supply_current 107.7 uA at tt (106.2 uA with the tt
  revision).

Open
~~~~

- neg_held_step: met at no corner. tt -1.91% (decaying 10%), ss_cold -5.02% (decaying 100%),
  ff_hot -6.57% (decaying 10%). The ss_cold large steps read short by the input range (-3.1% at
  100%) and by the channel charge of the wider pair (about 1 mV after the pulse). The ff_hot 10%
  steps read 0.8 mV (rect) and 1.6 mV (decaying) short.
- The gate at rest is at 0.52 to 0.62 V, and 0.12 to 0.23 V after a 10% event.
- The baseline offset is about +31 mV at ss_cold (hold above store), from the diode's resting
  current, which at ss_cold is four times the 1 uA sink, and -34 mV at ff_hot from the creep at
  rest. The 16 V baseline at ff_hot (-36.8 mV) is 3.2 mV inside the 40 mV line.
- The stage ratio still spreads from 1.7 to 15 over the corners.

Positive detector, corner sizing
--------------------------------

The positive detector now ends each acquisition at a defined current instead of a drive voltage.
A fixed sink of 0.45 uA (nfet_01v8 0.42/1 um from nbias) replaces the drive-gated shunt on the
middle node of the pass pair, so the inner pass device carries the outer current less 0.45 uA and
an acquisition ends where the outer device no longer outpulls the sink. A small comparator (an
nfet_01v8_lvt pair of 2 and 0.42 um on a 0.32 uA tail, gates on drive and on the middle node)
watches the middle node against drive. Once the middle node falls under drive plus about 50 mV,
the comparator switches a second sink of about 0.7 uA onto the middle node, which cuts the inner
device off. The stop latch of the previous revision (xsense, xlatch_up and the inverter) is gone,
so drive carries no switched current and no large gate. An nfet_01v8_lvt clamp with its gate on
vrest holds the idle middle node under vrest (about 0.9 V at tt), and a small drive-gated shunt
(0.5/0.3 um) is kept for ff_hot.

Unless a line says otherwise, the figures come from ``signoff sim`` on the schematic. Candidates
were copies in ``build/dev/pos3/<name>/`` run through ``build/dev/pos3_<name>.toml``, with a
stability copy (``build/dev/pos3/<name>/stab.sp``, which includes the candidate's broken-loop copy
from ``scripts/loop_break.py``) and ``dbgsteps``, a copy of ``peak_pos_steps`` that also saves
drive, middle, source and the comparator nodes. Its figures equal those of ``peak_pos_steps``
(checked on the chosen cut at tt and ss_cold). The chosen cut is in the cell and was run through
``build/dev/pos3.toml``, which includes ``signoff/kawmon.toml``, one corner at a time with
``--samples 0``.

Candidates
~~~~~~~~~~

Rect is the 66 ps step at 10 / 30 / 100% of full scale, decay the decaying pulse at 10 / 100%.
Margins are slow, fast and worst over the sweep (degrees).

===== ================================================ ======================================= ==========================
name  change from the latch revision                   dbgsteps rect, decay (%)                stability_pos
===== ================================================ ======================================= ==========================
a     latch and shunt out, 0.17 uA sink on the middle   tt -19.0 / -6.63 / -1.84,              tt 85.9, 56.1, 53.1
      node through a cascode gated by vrest             -40.7 / -6.37
b     0.45 uA sink to vss, vrest clamp                  tt -10.5 / -3.71 / -0.88,
                                                        -25.6 / -2.71
c     1.1 uA sink                                       tt -8.03 / -2.87 / +0.71,
                                                        -19.1 / -0.65; ff_hot -36.5 / -13.1 /
                                                        -3.95
f     88 nA fixed sink, replica trip (1 um copy of     tt -26.7 / -9.28 / -2.55,
      the outer device into 0.17 uA) switching a 1 uA   -48.7 / -7.40
      saturated source into drive
h     replica trip as in f, no fixed sink, switching    tt -1.47 / -0.53 / 0.00,                ff_hot no slow margin,
      0.45 uA onto the middle node and 0.32 uA into     -19.3 / -4.98                           loop out of regulation
      drive                                                                                     at 30 to 78 nA
j     h with a 0.32 uA replica sink                     tt -1.14 / -0.41 / +0.38,
                                                        -10.6 / -2.32
k     comparator middle against drive (1 / 0.5 um),     tt -6.54 / -2.39 / -0.61,
      0.32 uA sink, switched 0.45 uA sink               -27.2 / -3.25
p     k with a 2 / 0.42 um pair                         tt -2.80 / -1.12 / -0.16,
                                                        -21.8 / -2.24
q     p with a 0.45 uA fixed sink                       tt -2.10 / -0.90 / -0.02,               tt 81.0, 55.0, 51.8
                                                        -18.7 / -1.31; ss_cold -5.42 / -1.79 /  ss_cold 78.8, 63.2, 54.6
                                                        -0.22; ff_hot -36.9 / -9.46 / -2.40     ff_hot 86.9, 50.0, -82.6
r     q with a 0.7 uA switched sink                     ff_hot -34.1 / -2.77 / -0.15            ff_hot 86.6, 50.0, -82.9
v     r with a 2/0.3 um drive-gated shunt               tt -1.62 / -0.72 / +0.97,               ff_hot 72.7, 48.6, 46.9
                                                        -17.3 / +0.01; ff_hot -8.88 / +6.91 /
                                                        +10.3
x     r with a 1/0.3 um shunt                           ff_hot -5.03 / +2.64 / +7.72
y     r with a 0.5/0.3 um shunt (chosen)                tt -1.85 / -0.82 / +0.12,               tt 80.3, 54.7, 51.5
                                                        -18.3 / -0.99; ss_cold -5.37 / -1.77 /  ss_cold 78.2, 63.0, 54.3
                                                        -0.20; ff_hot -5.28 / -0.81 / +5.88     ff_hot 78.7, 49.7, 48.8
===== ================================================ ======================================= ==========================

On the detectors bench at ff_hot the positive baseline read 48.3 mV for r, -3.9 mV for v, -8.9 mV
for a 4/0.3 um shunt (w), 2.4 mV for x and 6.1 mV for y.

Failures and their causes
~~~~~~~~~~~~~~~~~~~~~~~~~

- A fixed sink alone (a, b, c) defines where an acquisition ends but not how sharply. Once the
  outer current nears the sink current, the middle node settles between two current sources near
  the drive level (1.50 V in a), where the inner device still passes a fraction of a nanoampere.
  The baseline crept 2.3 mV over 3 us in a, and small steps read short by that creep. A larger
  sink helps (c) but costs armed supply current, and at ff_hot the creep was worse (c, -36.5% at
  10%).
- A lift of drive does not stop the hold while the inner device still conducts. In f and g the
  replica trip set, but the OTA took back the 1 uA lift through a few mV of further creep, and the
  hold still moved 3 mV in 3 us. Switching a sink onto the middle node (h) stops the hold at once,
  since it cuts the inner device off whatever the drive does. The baseline then moved under
  0.01 mV in 3 us.
- A stop at a pass current above the 0.1 V/us row's 30 nA fails that locked row. The replica trip
  of h stopped at about 0.42 uA of pass current, so at ff_hot the stability bench's DC points from
  30 to 78 nA settled with the latch set and the hold 0.68 to 0.87 V off store, and no slow
  margin was printed. A trip on the pass current must sit below 30 nA at every corner, where a
  replica of a few nanoamperes trips in hundreds of nanoseconds. We therefore compare the middle
  node with drive. While the inner device conducts, the middle node sits above drive, and the
  comparator stays clear of every tracking current of the sweep at tt and ss_cold.
- With only the comparator and the switched sink (r), the positive baseline at ff_hot was 48 mV.
  At ff_hot the outer device carries the stop current with drive 0.14 V under the source, where
  xload_out leaves saturation, and the acquisition after the kick overshot to +44 mV within 20 ns
  and kept creeping. The function bench read a 49.4 mV baseline there, over the 40 mV limit, and
  the sweep showed -82.9 degrees at 0.52 uA, where the comparator sat in its linear range. A small
  drive-gated shunt restores a drive-voltage stop where drive nears the source, which only ff_hot
  reaches. 2 um (v) read +10.3% at 100% at ff_hot, and 0.5 um (y) +5.9%.
- The comparator trip is a fixed 50 mV above drive, so the inner current at the trip moves with
  the threshold of the low-threshold pfet. At ss_cold the middle node rests 0.2 V above drive and
  the comparator never trips (dbgsteps y, ss_cold). The fixed sink still ends the acquisition,
  with the creep of candidate c, and the 10% step reads -5.4%.

Runs of the chosen cut
~~~~~~~~~~~~~~~~~~~~~~

All from ``signoff sim build/dev/pos3.toml BENCH --corner CORNER --samples 0`` on the cell,
schematic. Droop runs at 85 C. Mismatch samples were not run.

============================ =================== =================== ===================
figure (row)                 tt                  ss_cold             ff_hot
============================ =================== =================== ===================
phase margin 0.1 V/us        80.3 deg            78.2 deg            78.7 deg
phase margin 125 V/us        54.7 deg            63.0 deg            49.7 deg
worst margin over the sweep  51.5 deg (23 uA)    54.3 deg (14.5 uA)  48.8 deg (23 uA)
slew margin, slew current    58.2 deg, 45.7 uA   59.6 deg, 32.2 uA   54.8 deg, 56.1 uA
droop_pos (100 us), 1 ms     -0.096, -0.95 mV    -0.29, -2.83 mV     +0.053, +0.47 mV
burst_4v_pos, burst_16v_pos  +0.003, +0.002 mV   0.000, +0.14 mV     +0.14, +0.04 mV
baseline, function           10.9 mV             32.5 mV             -34.5 mV
baseline, 4v / 16v rect333   10.9 / 8.1 mV       32.5 / 30.8 mV      -33.2 / -34.6 mV
function captures            4                   3                   4
supply_current (monitor)     108.3 uA            89.4 uA             137.5 uA
pos_idd (detectors)          34.5 uA             28.1 uA             47.1 uA
pos_baseline (detectors)     7.5 mV              -8.0 mV             6.1 mV
pos_pass_overdrive           0.74 V              0.56 V              0.83 V
far_plates store / overrange -0.055 / -0.057 mV  -0.049 / -0.048 mV  -0.068 / -0.063 mV
far_plates false positive    0.002 mV            0.002 mV            0.27 mV
arm_step3_visible            21.6 mV             12.1 mV             23.4 mV
pos_held_step (worst ratio)  -18.3%              -15.9%              -10.2%
pos_hold_shift               0.009 mV            0.015 mV            0.004 mV
acquire_10                   57.5 ns             39.2 ns             9.0 ns
slope, 4v / 16v rect333      +2.74 / +1.17%      +6.78 / +1.84%      +8.63 / +8.70%
symmetry, 4v / 16v rect333   0.93 / 1.14%        2.37 / 2.40%        6.62 / 7.12%
settle, 4v rect333           79 ns               126 ns              66 ns
============================ =================== =================== ===================

The whole-circuit baselines of 30 to 35 mV at ss_cold and ff_hot belong to the negative detector
(detectors bench: negative baseline 31.3 and -34.2 mV). The monitor's 137.5 uA at ff_hot and the
ss_cold function capture that reads 116.6 mV on the positive 4 V event are discussed below.

What stays open
~~~~~~~~~~~~~~~

- Decaying pulses still read short at tt: -18.3% at 10% and -1.0% at 100%. The decaying pulse is
  caught when its tracking current has fallen under the fixed sink's 0.45 uA, and the hold then
  lags store by the offset of that current.
- At ss_cold the comparator never trips (see above), the baseline creeps 0.8 mV over 8 us, and the
  positive 4 V function capture reads 116.6 mV, 6.7% short of 125 mV, so function_corners counts
  3 captures there. The row function_typical holds at tt (4 captures). The whole-circuit 4 V
  positive slope is +6.8%. The trip must follow the inner device's threshold, for example by
  comparing the middle node with drive shifted by the gate voltage of a low-threshold pfet at a
  reference current.
- At ff_hot large steps read +5 to +6% long, and the whole-circuit positive slope is +8.6% with
  symmetry 6.6 to 7.1%. The drive-gated shunt ends the baseline acquisition early there.
- The slew margin is 55 to 60 degrees against 70, and the fast-rate margin at ff_hot is 49.7
  degrees, 0.3 under the 50 degrees wanted before extraction.
- The armed supply is 34.5 uA at tt, 0.5 uA under the 35 uA line. The always-on sink, the
  comparator tail and the switched sink add about 1.5 uA to the OTA. The monitor draws 137.5 uA at
  ff_hot (supply_current), over the 130 uA that the row sets at tt. The positive detector draws
  47.1 uA there, against 49.5 uA in the latch revision, and its share follows the tail mirror.
- far_plates_after_negative reads -12.6% at tt, -42.8% at ss_cold and -7.2% at ff_hot. The row was not among those
  this work set out to hold, and its history was not checked.

Positive detector, corner slope and symmetry
--------------------------------------------

We tried to bring the whole-circuit positive slope and symmetry inside 5% at ff_hot, and the
function capture and slope at ss_cold, by changing the stop of the positive detector. The cell was
not changed. No candidate was better at every corner, and the runs showed that neither corner
failure comes from the cause we set out to fix.

Candidates were copies in ``build/dev/pos4/<name>/``, run through ``build/dev/pos4_<name>.toml``
on the schematic, one corner at a time with ``--samples 0``. ``dbgsteps`` is ``peak_pos_steps``
with drive, middle, source, stop_on and diode_middle saved. ``dbgtr4`` is ``transfer_4v_rect333``
with store, both holds and the inner nodes of the positive detector saved. Its figures equal those
of ``transfer_4v_rect333`` (checked on candidate a at ss_cold, 6.5113% in both). Figures of the
committed cell come from the ``pos3`` runs (``build/dev/pos3.toml``) unless a line names
``pos4_base``.

Candidates
~~~~~~~~~~

- a: the stop comparator compares the middle node with diode_middle, the middle node of the
  stacked diode pair, instead of drive. Both inner devices are low-threshold pfets with their gate
  on drive, so the trip is a ratio of the inner pass current to the diode current and follows the
  threshold at every corner. The wide side (2 / 0.35 um) moves to the middle node and the narrow
  side (0.42 / 0.35 um) to diode_middle. The 2 um gate leaves drive.
- b: a with a 210 kohm gain resistor, to halve the loop's offset at the stop.
- c: a with a 4 / 0.35 um middle side (ratio 9.5).
- d: a with an 8 / 0.35 um middle side (ratio 19), run at tt only.

Rect is the 66 ps step at 10 / 30 / 50 / 70 / 90 / 100% of full scale, decay the decaying pulse at
10%. Transfer is ``pos_slope_error_pct`` of ``transfer_4v_rect333`` (``dbgtr4`` for the
candidates).

========= ======= ============================================== ========== ========
candidate corner  rect (%)                                       decay 10%  transfer
========= ======= ============================================== ========== ========
committed tt      -1.85 / -0.82 / -0.52 / -0.29 / -0.04 / +0.12  -18.3      +2.74
committed ss_cold -5.37 / -1.77 / -0.81 / -0.28 / -0.27 / -0.20  -15.9      +6.78
committed ff_hot  -5.28 / -0.81 / +2.72 / +4.80 / +5.73 / +5.88  -10.2      +8.63
a         tt      -5.97 / -0.70 / -0.78 / +0.33 / +1.02 / +1.08  -13.2      +4.63
a         ss_cold -1.88 / -0.63 / -0.28 / -0.06 / +0.04 / +0.10  -13.0      +6.51
a         ff_hot  -8.12 / -1.59 / +2.11 / +4.06 / +4.91 / +5.04  -15.0      +7.49
b         ss_cold -2.03 / +1.08 / +3.99 / +2.95 / +1.34 / +0.91  -9.66      +10.4
c         tt      +1.65 / +0.52 / +0.28 / 0.00 / +0.42 / +0.52   -6.39
c         ss_cold -3.40 / -1.13 / -0.56 / -0.26 / -0.10 / -0.02  -13.8      +6.45
c         ff_hot  -7.93 / -1.02 / +2.36 / +4.18 / +4.94 / +5.05  -13.7      +7.44
d         tt      +0.58 / +0.06 / +0.07 / +0.11 / +0.22 / +0.28  -9.89
========= ======= ============================================== ========== ========

The committed ff_hot row is ``pos4_base`` ``dbgsteps``. The function bench of candidate a at
ss_cold read 116.4 mV on the positive 4 V event (committed cell 116.6 mV), 3 captures. The
whole-circuit symmetry at ff_hot was 5.51% for a and 5.58% for c (``dbgtr4``), against 6.62% for
the committed cell.

Moving the comparator gate off drive helped every margin. Slow, fast, worst and slew margins
(degrees) on ``stability_pos``:

========= ========================== ========================== ==========================
candidate tt                         ss_cold                    ff_hot
========= ========================== ========================== ==========================
committed 80.3 / 54.7 / 51.5 / 58.2  78.2 / 63.0 / 54.3 / 59.6  78.7 / 49.7 / 48.8 / 54.8
a         77.8 / 56.0 / 52.9 / 60.2  77.0 / 64.1 / 55.7 / 61.0  82.9 / 51.0 / 50.3 / 56.9
c                                                               81.6 / 51.2 / 50.4 / 57.1
========= ========================== ========================== ==========================

Causes found
~~~~~~~~~~~~

- At ss_cold the whole-circuit error comes from the first positive event, not from creep. The
  whole-circuit benches start from power-up, and the first arm releases the holds while store is
  still settling down from about 1.05 V (``dbgtr4``, a, ss_cold: store 1.016 V when reset_hold
  falls at 1.2 us, 1.003 V at the first event). The positive hold acquires the higher level and
  cannot follow store down, so it sits 1.7 mV above store at the 10% event. The event then ends
  at the loop's own offset, 9 mV under store, and the 10% point reads 11 mV short (-43%). Every
  later baseline is acquired at the same offset and cancels. The function bench meets the same
  first arm with its positive 4 V event, which reads 8.6 mV short. The committed cell shows the
  same first event (``pos4_base`` ``dbgtr4``, ss_cold: 10% held step -43.5% of its store step,
  30 to 100% within -1.9 to +0.6%). Store steps there are also 1.9% over the divider's nominal
  ratio, so the whole-circuit slope at ss_cold would stay near +2% with a perfect first event.
  The comparator fix removed the
  detector's creep at ss_cold (rect 10% -5.4% to -1.9%, candidate a) and moved the whole-circuit
  slope only from 6.78% to 6.51%. Halving the offset (b) made it worse, 10.4%, because the hold
  then stood 14 mV above store at the first event.
- At ff_hot large steps read long because an event overshoots at the end of its slew, not because
  the baseline ends early. In ``dbgsteps`` (``pos4_base``, ff_hot) the baseline after the kick sits
  6.1 mV above store, and the 100% step overshoots to 21 mV above store within 3 ns of the edge,
  before the stop comparator trips. The overshoot grows with the step until the loop slews at
  full current, which is where the slew margin is 55 degrees. The whole circuit shows the same
  figures (``dbgtr4``, a, ff_hot: +6.3% held over store at 100%). A smaller drive-gated shunt
  lets the baseline overshoot more and so cancels part of the event overshoot, which is why the
  shunt size moved the large-step figures in the earlier candidates.
- At ff_hot the stopped state does not stop the hold. With stop_on high the middle node stays at
  1.4 to 1.6 V, since the outer device passes more than both sinks with drive 0.25 V under the
  source, and the hold creeps 2.9 mV over the 3.5 us after the kick. Candidates a and c read
  -8% at 10% there against -5.3% for the committed cell.

What stays open
~~~~~~~~~~~~~~~

- The ss_cold function capture and the positive slope of the whole circuit at ss_cold depend on
  how far store has settled when the first arm ends. Candidate a at tt shows the same pattern
  (``dbgtr4``, tt: store falls 3 mV after the first arm, 10% reads -14.5%), which the committed
  cell was not run for. The fix belongs to the first arm
  (store settled before reset_hold falls) or to the divider's settling after power-up, not to the
  detector's stop.
- The ff_hot slope and symmetry need a larger phase margin where a full-scale step ends its slew
  (70 degrees wanted, 57 with candidate c).
- Candidate c is the best stop found at tt (rect 0.00 to +1.65%, decay 10% -6.4%) and better than
  the committed cell at ss_cold, but it is worse than the committed cell at 10% at ff_hot, and the rows that guard
  a replacement (droop, burst, baselines, far plates, arm disturbance, supply) were not run on it.

Far-plate preset at ss_cold
---------------------------

At ss_cold the first positive 4 V reading of the whole-circuit benches came out short (function
bench, +116.6 mV against +125 mV). The cause was the T-switch's path to vrest. An nfet_01v8 with
its gate at 1.62 V stops about 0.2 V short of a 1.0 V source at -40 C, so the middle node stayed
at 0.78 V and the far plates at 0.75 V through every arm, and kept creeping up in subthreshold.
Their charging current of about 0.2 uA ran through the 16 V array into store. Store then sat 3 to
4 mV above vrest through the reset gate while reset_store was high, and kept falling after the
positive hold had acquired it (``signoff sim`` of a copy of ``function`` that saves the inner
nodes, ss_cold, commit 5a22fb1). Low-threshold nfets alone had not fixed it in the earlier scratch
run, because they still stop short.

The same arm also showed a second, latent fault. A range change from 4 V to 16 V kicks store down
by about 0.37 V, and the 1 um reset gate settled it with a time constant of about 0.3 us. Store
was still 40 mV low when reset_hold fell, and the negative hold acquired that level and stayed
80 mV under its rest level for the whole arm. No bench had a negative event in the arm after a
range change, so no row saw it.

The fix has three parts, and the change went through its own review (``doc/design_review.rst``,
findings 44 to 46).

- Both paths to vrest (the preset from the far plates to the middle node, and the middle node's
  hold on vrest) are transmission gates of an nfet_01v8_lvt and a pfet_01v8_lvt.
- The reset gate is 7 um (nfet) and 4 um (pfet), about 85 ns on 15 pF at ss_cold, so store is
  back within 0.1 mV of a range change's kick when reset_hold falls 500 ns later.
- The preset has its own sequencer output, which falls one clock before reset_hold. A first
  version tied the preset to reset_hold. The far plates of a 16 V to 4 V change were then still
  charging when the holds were released, store stood 19.7 mV above vrest, and the +100% reading of
  that 4 V arm was 3.49% short at ss_cold (``host_large_small``). With the preset released first,
  store settles through the reset gate on its own 3.9 pF before the detectors acquire it, and the
  same reading is within 0.03% at every corner.

The wider reset gate added about 7 fF of junction capacitance on store, which moved the 4 V ratio
to -1.52% at ff_hot. The 4 V trim cell went from 5.81 to 5.52 um, which re-centres the ratio at
+0.11, +1.35 and -1.35% at tt, ss_cold and ff_hot (``divider_ratio``, schematic). The function
bench now captures all four readings at every corner.

Time grid in the whole-circuit benches
--------------------------------------

The whole-circuit benches ran with a 20 ns step limit, which moved the detectors' figures by up
to 3 points against a 0.1 ns limit. Each event of every whole-circuit bench now carries a loop of
two pulse sources (in ``pad_event``, ``benches/pad_event.inc``) whose corners force steps of 25 ps
over its first 4 ns and of 200 ps up to 30 ns, where the detectors acquire. The 20 ns limit still
applies elsewhere. A transfer bench then takes 77 to 82 s of CPU at tt against 17 s before, within
the budget of 120 s (``doc/bench_cpu.rst``).
On the 4 V rect333 bench at tt the positive slope went from +2.74% to +1.93% with the grid, and a
grid of 25 ps with a 2 ns limit gave +1.94% (``signoff sim`` of four copies of the deck, before the
divider fix). ``doc/bench_cpu.rst`` gives every transfer bench at the bench's step and at half of
it. The grid first stood in each deck as a chain beside its events, and it now sits inside
``pad_event``, so no event can go without it. The move left ``transfer_4v_rect333`` and
``peak_neg_steps`` at tt within 0.0002 points of the run at d255634, and ``far_plates`` within
0.05 points. The whole ``signoff run`` at dbaf45d moved no figure by more than 0.13 points
(``pos_held_step`` at tt, -19.25% to -19.12%), and every row kept its verdict.

Far-plate bench after a negative event
--------------------------------------

The +10% reading after a -100% event with no re-arm (``far_plates_after_negative``) is short at
ss_cold and ff_hot. The negative event is not the cause. The row is one 10% point against the
nominal ratio, so it carries the divider ratio and the positive detector's own 10% step error.
At ss_cold the detector alone reads -6.38% at 10% (``peak_pos_steps``) and the 4 V ratio is
+1.35%, which gives -5.0%, and the bench reads -5.07%. At ff_hot the figures are -5.55% and
-1.35%, and the bench reads -7.55%. The row stays open with the positive detector's 10% step.

Measures past the end of a run
------------------------------

ngspice 45 returns 0 with no error for a ``meas ... avg`` whose window lies past the end of the
run, and cuts one that is only partly past it short without a warning. The ``far_plates`` and
``arm_disturbance`` decks printed their figures from such measures with no check, so a run that
stopped early would have printed a zero reading. For the two ``arm_step*_visible`` rows, which
need a baseline change of at least 3 mV, a zero baseline would have read as about 1000 mV and
passed. These two decks and ``host_large_small``, whose figures are differences of readings of
out or store, now set each reading to 0 first, check that all readings lie between 0.5 and 1.5 V
and that the run reached its last window, and end with ``quit 1`` otherwise, which voids the run.
The check was tried on a copy of ``host_large_small`` stopped at 5 us, which signoff failed with
the deck's message. ``detectors`` and ``divider_ratio`` now check that the run reached its end,
and ``buffer``, ``startup`` and ``supply_current`` have checks of their own on what they print.

Divider trims on the extracted ratio
------------------------------------

The first drawn divider read +1.68% (4 V) and +1.22% (16 V) at tt, extracted (``signoff run
signoff/kawmon_divider.toml``). Magic's extraction gives every unit about 11 fF of fringe
between its met4 top plate and its met3 bottom plate, 4.5 to 5% of the unit, on the sense
elements as on the arrays. The sense stack's inner nodes carry 20 to 24 fF to vss, against the
16 fF of the schematic's estimate. Centring the 16 V range on one trim would have needed a 12.8 um
cell, larger than a unit site. Each trim is now two halves on opposite sides of the centre: two
5.35 um cells on store to vss (the two sites next to the centre) and two 9.0 um cells on store to
far (two of the inner dummy sites). The sizes came from ngspice runs of the bench's own deck on
copies of the extracted netlist with the trims changed, and were then drawn and extracted.
``divider_ratio`` on the drawn cell reads -0.02%, +0.95% and -1.15% (4 V) and 0.00%, +0.35% and
-0.42% (16 V) at tt, ss_cold and ff_hot (``signoff sim signoff/kawmon_divider.toml``).

Series resistor bodies
----------------------

The detectors' long resistors are drawn as several bodies in series. The kit's model of
res_high_po adds a head resistor (345.8 ohm um over the effective width plus 0.156 um) and 0.247
um of body to every device, so eight bodies of l/8 come out about 6% above one body of length l
(105 kohm becomes about 112 kohm). The bodies were first drawn shorter to make up for it, and
then LVS failed, because it compares the summed length of series resistors with the
schematic's. The schematics now list the same bodies as the drawing, each of the shortened
length that ``body_length`` in ``layout/kawmon_front.py`` gives, so the schematic, the drawing
and the extraction all carry the designed resistance at the nominal corner.

Wiring on the detector loop nodes
---------------------------------

The first drawn detectors ran every net along a shared channel of met1 tracks between an nfet and
a pfet row. They passed DRC and LVS, and their extraction failed the locked held_step_slope row:
+5.83% (negative) and +13.5% (positive) at tt, against -0.3% and +0.1% on the schematic
(``signoff sim`` of each cell's configuration). Deleting capacitors from copies of the extracted
netlists traced the loss to the loop nodes: drive (13 fF negative, 20.5 fF positive) and ota
(12 fF) in the negative detector. The second cut put every device on drive, and on ota, in one
cluster joined by short poly, li and met1 straps, which took drive to about 4.1 fF in both cells
and ota to 4.1 fF. The negative detector then read +0.05%, -2.68% and +2.76% at tt, ss_cold and
ff_hot. The positive one read +2.2% and +1.35% at tt and ss_cold, +9.8% at ff_hot, and its 10% steps
read far short (-40.5% worst at tt), which the same netlist edits traced to 5.4 fF on stop_on,
the node that a 0.17 uA sink releases after each acquisition. A third cut draws the stop
comparator and stop switch as one group, with 0.48 fF on stop_on, 2.6 fF on cmp_out and 3.6 fF on
middle, and the worst step is -23.0% at tt (-18.6% on the schematic). The positive detector's
slow 10% acquisition (106 ns against 55 ns) stays open in ``signoff/pending``. Its fast-corner
rows came inside their limits with the shunt-gate filter of the next note.

Positive hold in an idle supply burst
-------------------------------------

The supply-burst benches first judged the burst only after a +-90% event, with each hold far from
its store and the pass pair held off. A burst while both holds sat at their baselines after a
clean arm moved hold_pos by +6.77 mV (4 V) and +6.86 mV (16 V) at ff_hot, against the 4 mV that
the specification allows, and by under 0.5 mV at tt and ss_cold (``signoff sim`` of
``supply_burst_4v`` and ``supply_burst_16v`` with the idle bursts, extracted front end, at
504d4f9). hold_neg moved -2.1 to -3.8 mV at every corner, inside the limit.

The cause is the idle state of the positive detector at ff_hot. The low-threshold pfet conducts
at a small gate drive there (1.1 uA at 0.1 V in a 2.4/0.35 um device, ff, 85 C), so an
acquisition ends on the drive-gated shunt, not on the stop comparator. Idle, the outer pass
device carried 5.1 uA against 1.65 uA of fixed and switched sinks, and the shunt carried the
other 3.5 uA with the middle node 0.38 V above vrest (currents from a copy of the burst deck with
every cell on its schematic). Each falling supply edge takes drive down about 90 mV with vdd while vrest stays,
so the shunt's current collapsed, the middle node climbed to within 20 mV of drive in 7 ns, and
the inner device charged the hold, 4 mV in the first low half-period. At tt the outer device's
idle current equals the sinks and the shunt carries 2 nA, so the burst moved nothing.

Candidates were copies of the cell with the positive detector simulated from its schematic and
the divider and the negative detector extracted, through ``build/dev/cand/<name>.toml``, one
corner at a time with ``--samples 0``. The committed cell read 6.6 mV at ff_hot that way.

===== ================================================= ========== =============================
name  change                                            burst,     what else moved
                                                        ff_hot
===== ================================================= ========== =============================
a2    switched sink 4 times wider                       3.05 mV
a3    switched sink 8 times wider                       0.024 mV   10% steps at tt read -99.9%:
                                                                   the stop never released
b     shunt removed                                     1.23 mV    baseline 48 mV at ff_hot,
                                                                   10% steps -33%
c     b with a 6 um mirror output load                  1.27 mV    baseline 13 mV at ff_hot,
                                                                   -15 mV at tt, 10% steps -34%
d     6 um mirror output load, shunt kept               6.09 mV
e     shunt gate through 1 Mohm to 200 fF (200 ns)      0.46 mV    10% rect at ff_hot -11.4%
e3    250 kohm, 200 fF (50 ns)                          0.82 mV    decaying 10% at ss_cold -19.6%
e5    1 Mohm, 50 fF (50 ns)                             0.88 mV    worst step within 0.8 point of
                                                                   the committed cell at tt, ss_cold
e7    500 kohm, 100 fF (50 ns), chosen                  0.85 mV    worst step within 1.5 points of
                                                                   the committed cell at tt, ss_cold
f1-f3 e7 with shunts of 0.42/0.3, 0.5/0.45, 0.42/0.5 um 0.96-1.03  worst step within 1 point of e7
===== ================================================= ========== =============================

- A wider switched sink holds the middle node through the burst, but a new event must then drive
  the outer device past the larger sink before the comparator releases. The current-mode drive
  gives the outer device only M (gm1 v - v_drive / R), so a 10% step, about 15 mV beyond the
  baseline offset, never reached the 8.1 uA that a3 needed.
- Without the shunt, every acquisition at ff_hot ends with the pass device still conducting
  microamperes, the baseline acquisition overshoots, and the stopped state is again a balance of
  two currents near drive.
- A low-pass on the shunt's gate keeps its current at its idle value through a 20 MHz edge and
  still lets it follow drive within about 250 ns, so an acquisition still ends where it did. A
  large filter capacitor loads drive below the filter's corner and slows the decaying pulse at
  ss_cold (e3), so the capacitor is 100 fF and the resistor 500 kohm.

The filter is drawn above the cluster: twenty res_high_po bodies of 24.08 um and a 7.07 um MIM
with its bottom plate on a substrate strip. drive leaves the loads' drive strip on met3, and the
shunt's gate comes down on met4 to a contact of its own. Extracted, drive carries 5.22 fF against
4.10 fF before, from the riser past the ring and the mirror strap.

Extracted, from the spec check of ``signoff run signoff/kawmon.toml`` at f0c567b, and
held_step_slope from ``signoff run signoff/kawmon_peak_pos.toml`` at the same commit:

============================= ============= ============= =============
figure                        tt            ss_cold       ff_hot
============================= ============= ============= =============
idle burst, 4 V / 16 V        0.011 / 0.014 0.19 / 0.27   0.96 / 0.99
burst after an event, 4 V     0.006         -0.001        0.023
held_step_slope               +1.00%        +2.13%        +4.79%
pos_held_step                 -22.9%        -21.6%        -27.8%
pos_hold_shift                0.040 mV      0.18 mV       0.008 mV
slope 4 V rect333 (pos)       +1.17%        +3.79%        +3.49%
slope 16 V rect333 (pos)      +0.73%        +2.77%        +3.89%
slope 4 V / 16 V decay (pos)  +1.69 / +1.51 +2.97 / +2.10 +3.13 / +3.94
symmetry 4 V rect333          0.47%         3.13%         1.36%
symmetry 4 V / 16 V decay     0.07 / 0.21%  4.70 / 4.79%  1.12 / 1.10%
slew margin                   52.3 deg      55.9 deg      49.1 deg
arm_step2_visible             2.00 mV       13.6 mV       4.57 mV
============================= ============= ============= =============

The positive slopes and symmetry with 100 ns pulses at ff_hot, and the drawn cell's
held_step_slope there, are now inside 5%. Two figures went the other way. The decaying 10% step
at ff_hot reads -27.8% against -18.0% before. The filtered shunt keeps its idle current through a
small acquisition there, where it used to let go of the middle node at once. Two copies of the
extracted ``peak_pos_steps`` netlist at ff_hot, run in ngspice by hand, did not explain it alone:
with the filter capacitor cut to a 1 um cell the step read -34.6%, and with drive's couplings set
back to those of the previous drawing it read -27.8%. pos_held_step stays open with this figure.
pos_hold_shift at ss_cold rose from 0.023 to 0.18 mV, inside its 0.25 mV.

Positive detector at slow devices on the high supply
----------------------------------------------------

At ss devices, -40 C and 1.98 V with high passives (ss_cold_hv), the 4 V positive slope with
decaying pulses read +5.78% against 5% (``signoff sim`` of ``transfer_4v_decay`` in the crossings
configuration, extracted front end, at f3dca24). Its readings erred by -20.4, -5.2, -0.7, +1.5 and
+2.7% of themselves from 10 to 90% of full scale, so the fit tilted. At ss_cold, on 1.62 V, the
same points read -21.9 to -0.1%: the 10% error is the same, and only the large steps differ. With
66 ps pulses the 4 V positive slope was +7.23% and the 90% reading +5.1% long.

The large steps overshoot where the full-scale slew ends. On the high supply the pass pair stays
in saturation at full current and copies the diode's current at its full mirror ratio, so the
slew carries more current into the hold and ends further past the loop's own error
(pos_loop_slew_margin 60.5 deg at this crossing in the schematic crossings table, against the 70
that a full-scale step within 1% needs). A
smaller mirror ratio lowers that current. It must still let the loop regulate 37.5 uA of pass
current at ss_cold, the locked 125 V/us margin row.

Attempts, each on the extracted front end at ss_cold_hv (positive slope with 66 ps and with
decaying pulses, 4 V). "Netlist copy" is a plain ngspice rerun of the run folder of ``signoff
sim`` with the device edited in the extracted netlist.

============================================ ============== ================================
change                                       66 ps, decay   at the sign-off corners
============================================ ============== ================================
source resistor 360 ohm to 1.6 kohm (copy)   +7.26, +5.88%  not run
diode pair 0.82 um, M = 2.9 (copy)           +5.26, +4.09%  not run
diode pair 0.95 um, M = 2.5 (drawn)          +3.75, +2.67%  at ss_cold the loop does not
                                                            regulate 37.5 uA, so the 125 V/us
                                                            margin row has no figure
diode pair 0.77 um, M = 3.1 (drawn, kept)    +6.03, +4.76%  every row held; slopes, symmetry
                                                            and slew margins better
============================================ ============== ================================

The kept cut reads slope_4v_pos_decay +4.76% at ss_cold_hv, and the 4 V positive slopes with
100 ns pulses +6.03% (66 ps) and +6.02% (333 ps), which stay open (``doc/corner_crossings.rst``).
At the sign-off corners (spec check of ``signoff run signoff/kawmon.toml`` at a58d55d) the
positive slopes are +0.17 to +3.17%, the symmetry at 90% -0.71 to +4.15%, the slew margin 51.4 to
58.3 deg against 49.1 to 55.9 before, and pos_held_step -28.0% at ff_hot against -27.8% before.
The 125 V/us margin at ss_cold is 67.3 deg, with the loop's crossover at 37.5 uA down to 55 MHz
from 106 MHz at 23 uA, so the mirror ratio has little room below 3.1.
