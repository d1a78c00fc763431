* kawmon first arms after power-up, +-50% of full scale in both ranges
* The supply ramps from 0 V in 10 us with every node at 0 V, store included, and rst_n is
* released at 15 us. Then the function sequence runs, shifted by 20 us.

Vdd vdd 0 PWL(0 0 10u {vdd})

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc
.include benches/pad_event.inc

* HOST
Vclk clk_host 0 PULSE(0 {vdd} 20.05u 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 15u 0 15.001u {vdd})
Varm arm_host 0 PULSE(0 {vdd} 20.5u 1n 1n 500n 6u)
Vrange range_host 0 PWL(0 0 32.2u 0 32.201u {vdd})
Vselect select_host 0 PULSE(0 {vdd} 26.2u 1n 1n 6u 12u)

* PAD GENERATOR
Xevent1 src e1 pad_event t0=24.8u amplitude=2 rise=333p
Xevent2 e1 e2 pad_event t0=30.8u amplitude=-2 rise=333p
Xevent3 e2 e3 pad_event t0=36.8u amplitude=8 rise=333p
Xevent4 e3 0 pad_event t0=42.8u amplitude=-8 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 44u 0 20n
write power_up.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
