kawmon negative detector loop stability
.param polarity=-1 select_level=1
.param hold_cap=0.29p  $ capacitor, wiring, buffer gate and the detector's own devices at tt, sets itrack

* Under signoff, scripts/stability_bench.py swaps these includes for the corner's netlist,
* extracted where drawn, and a loop-broken copy of the detector made from it.
.include cells/kawmon_divider.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include build/loopbreak/kawmon_peak_neg_loopbreak.sp

* DETECTOR UNDER TEST
* The buffer reads hold. Its other input sits on vrest, where the idle hold rests.
Xdut store hold reset_hold vrest nbias vdd 0 feedback kawmon_peak_neg_loopbreak
Xbuffer vrest hold select vrest out nbias vdd 0 kawmon_buffer

* TRACKING CURRENT
* Pushed into the hold, so the pass device sinks it as it would on a falling ramp.
Itrack 0 hold dc 0

.include benches/stability_loop.inc
.end
