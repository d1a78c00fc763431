Design notes
============

Failures met while building the first cut, each with its cause and fix.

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
