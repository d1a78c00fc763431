* kawmon function, +-50% of full scale in both ranges
* One arm every 6 us. range_in rises before the third arm, select is low for the positive events.

Vdd vdd 0 {vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc
.include benches/pad_event.inc

* HOST
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 6u)
Vrange range_host 0 PWL(0 0 12.2u 0 12.201u {vdd})
Vselect select_host 0 PULSE(0 {vdd} 6.2u 1n 1n 6u 12u)

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude=2 rise=333p
Xevent2 e1 e2 pad_event t0=10.8u amplitude=-2 rise=333p
Xevent3 e2 e3 pad_event t0=16.8u amplitude=8 rise=333p
Xevent4 e3 0 pad_event t0=22.8u amplitude=-8 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 24u 0 20n
write function.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
