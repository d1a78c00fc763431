* kawmon transfer, 16 V range, decaying pulses through 1500 ohm
.param full_scale=16 rise=2n decaying=1 source_resistance=1500 range_level=1 grid=50p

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
write transfer_16v_decay.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
