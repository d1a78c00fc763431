* kawmon transfer, 16 V range, 100 ns pulses through 50 ohm, 66 ps rise
.param full_scale=16 rise=66p decaying=0 source_resistance=50 range_level=1 grid=50p

Vdd vdd 0 {vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc
.include benches/pad_event.inc
.include benches/transfer_events.inc

.control
set num_threads=1
tran 1n 72u 0 20n
write transfer_16v_rect66.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
