* kawmon negative detector steps, 4 V range, 100 ns pulses with 66 ps edges and decaying pulses
.param polarity=-1 select_level=1 rise=66p decaying=0 source_resistance=50 grid=50p max_step=2n

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include benches/pad_event.inc

* The step limit outside the events is 2n: 4 ns moved the 10% points by 30 points, 1 ns by under 0.02.

* DETECTOR UNDER TEST
* The buffer reads hold_neg. Its other input sits on vrest, where the idle hold rests.
Xdut store hold reset_hold vrest nbias vdd 0 kawmon_peak_neg
Xbuffer vrest hold select vrest out nbias vdd 0 kawmon_buffer

.include benches/peak_steps.inc
.end
