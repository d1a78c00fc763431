* kawmon idle baselines, one arm every 300 us in the 4 V range

Vdd vdd 0 {vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc

* HOST
* The clock runs only through each arm, 46 cycles from 450 ns before it. A source that keeps
* toggling would hold the time step near its edges for the whole millisecond.
Vclk1 clk_host clk_second PULSE(0 {vdd} 50n 200p 200p 49.8n 100n 46)
Vclk2 clk_second clk_third PULSE(0 {vdd} 300.05u 200p 200p 49.8n 100n 46)
Vclk3 clk_third clk_fourth PULSE(0 {vdd} 600.05u 200p 200p 49.8n 100n 46)
Vclk4 clk_fourth 0 PULSE(0 {vdd} 900.05u 200p 200p 49.8n 100n 46)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 300u)
Vrange range_host 0 0

* Select rises 25 us into each 100 us scan, so hold_pos is read low right after ready
* (about 4 us after each arm) and hold_neg about 21 us later.
Vselect select_host 0 PULSE(0 {vdd} 25u 1n 1n 50u 100u)

* PAD
Vpad src 0 0
Rsrc src pad 50

.control
set num_threads=1
tran 10n 1000u 0 1u
write host_idle.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
