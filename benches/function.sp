* kawmon function, +-50% of full scale in both ranges

.param sequence_start=0

Vdd vdd 0 {vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc
.include benches/pad_event.inc
.include benches/function_events.inc

* RESET
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})

.control
set num_threads=1
tran 1n 24u 0 20n
write function.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
