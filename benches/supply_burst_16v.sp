* kawmon supply burst, 16 V range
* Four arms, each followed by 100 mV p-p at 20 MHz with 1 ns edges on vdd for 5 us with the clock
* stopped: the first two with both holds idle at their baselines (select low, then high), the last
* two after a +90% and a -90% event.
.param full_scale=16 range_level=1

* SUPPLY WITH BURST
Vdd_base vdd_base 0 {vdd}
Vsquare square 0 PULSE(0 100m 0 1n 1n 24n 50n)
Vburst_gate burst_gate 0 PWL(0 0 7u 0 7.001u 1 12u 1 12.001u 0 21u 0 21.001u 1 26u 1 26.001u 0
+ 35u 0 35.001u 1 40u 1 40.001u 0 49u 0 49.001u 1 54u 1 54.001u 0)
Bburst vdd vdd_base V = (v(square) - 50m) * v(burst_gate)

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc
.include benches/pad_event.inc

* HOST
* The clock runs only through each arm, which starts every 14 us.
Vclk1 clk_host clk_second PULSE(0 {vdd} 50n 200p 200p 49.8n 100n 46)
Vclk2 clk_second clk_third PULSE(0 {vdd} 14.25u 200p 200p 49.8n 100n 44)
Vclk3 clk_third clk_fourth PULSE(0 {vdd} 28.25u 200p 200p 49.8n 100n 44)
Vclk4 clk_fourth 0 PULSE(0 {vdd} 42.25u 200p 200p 49.8n 100n 44)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 14u)
Vrange range_host 0 {range_level*vdd}
Vselect select_host 0 PWL(0 0 13.2u 0 13.201u {vdd} 27.2u {vdd} 27.201u 0 41.2u 0 41.201u {vdd})

* PAD GENERATOR
Xevent1 src e1 pad_event t0=32.8u amplitude={0.9*full_scale} rise=333p
Xevent2 e1 0 pad_event t0=46.8u amplitude={-0.9*full_scale} rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 55.5u 0 20n
write supply_burst_16v.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
