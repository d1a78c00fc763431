* kawmon supply burst, 16 V range
* A +90% event, then 100 mV p-p at 20 MHz with 1 ns edges on vdd for 5 us with the clock
* stopped; a re-arm, a -90% event and the same burst.
.param full_scale=16 range_level=1

* SUPPLY WITH BURST
Vdd_base vdd_base 0 {vdd}
Vsquare square 0 PULSE(0 100m 0 1n 1n 24n 50n)
Vburst_gate burst_gate 0 PWL(0 0 7u 0 7.001u 1 12u 1 12.001u 0 21u 0 21.001u 1 26u 1 26.001u 0)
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
* The clock runs only through each arm.
Vclk1 clk_host clk_second PULSE(0 {vdd} 50n 200p 200p 49.8n 100n 46)
Vclk2 clk_second 0 PULSE(0 {vdd} 14.25u 200p 200p 49.8n 100n 44)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PWL(0 0 500n 0 501n {vdd} 1u {vdd} 1.001u 0 14.5u 0 14.501u {vdd} 15u {vdd} 15.001u 0)
Vrange range_host 0 {range_level*vdd}
Vselect select_host 0 PWL(0 0 14.2u 0 14.201u {vdd})

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude={0.9*full_scale} rise=333p
Xevent2 e1 0 pad_event t0=18.8u amplitude={-0.9*full_scale} rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 27.5u 0 20n
write supply_burst_16v.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
