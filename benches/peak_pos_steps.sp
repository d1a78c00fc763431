* kawmon positive detector steps, 4 V range, 100 ns pulses with 66 ps edges and decaying pulses
.param polarity=1 select_level=0 rise=66p decaying=0 source_resistance=50 grid=50p max_step=4n

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include benches/pad_event.inc

* The step limit outside the events is 4n: halving it to 2 ns moves no figure by more than 0.01 points.

* DETECTOR UNDER TEST
* The buffer reads hold_pos. Its other input sits on vrest, where the idle hold rests.
Xdut store hold reset_hold vrest nbias vdd 0 kawmon_peak_pos
Xbuffer hold vrest select vrest out nbias vdd 0 kawmon_buffer

.include benches/peak_steps.inc
.end
