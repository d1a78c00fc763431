* kawmon first arms after power-up, +-50% of full scale in both ranges
* The supply ramps from 0 V in 10 us with every node at 0 V, store included, and rst_n is
* released at 15 us. Then the function sequence runs from 20 us.

.param sequence_start=20u

Vdd vdd 0 PWL(0 0 10u {vdd})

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
Vrst rst_n_host 0 PWL(0 0 15u 0 15.001u {vdd})

.control
set num_threads=1
tran 1n 44u 0 20n
write power_up.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
