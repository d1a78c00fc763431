kawmon positive detector loop stability
.param polarity=1 select_level=0
.param hold_cap=0.3p  $ capacitor, wiring, buffer gate and the detector's own devices at tt, sets itrack

* Under signoff, scripts/stability_bench.py swaps these includes for the corner's netlist,
* extracted where drawn, and a loop-broken copy of the detector made from it.
.include cells/kawmon_divider.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include build/loopbreak/kawmon_peak_pos_loopbreak.sp

* DETECTOR UNDER TEST
* The buffer reads hold. Its other input sits on vrest, where the idle hold rests.
Xdut store hold reset_hold vrest nbias vdd 0 feedback kawmon_peak_pos_loopbreak
Xbuffer hold vrest select vrest out nbias vdd 0 kawmon_buffer

* TRACKING CURRENT
* Drawn from the hold, so the pass device carries it as it would on a rising ramp.
Itrack hold 0 dc 0

.include benches/stability_loop.inc
.end
