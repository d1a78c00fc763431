* kawmon hold droop with select toggling
* Two phases of 1.2 ms at the clock stopped after ready: a +90% event held on hold_pos with
* hold_neg idle, then a re-arm and a -90% event held on hold_neg with hold_pos idle. Select
* toggles every 50 us as the ADC scan does, and is high for the negative event.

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
* The clock runs only through each arm. A source that keeps toggling would hold the time step
* near its edges for the whole 2.3 ms, even with the sequencer's clock gated off.
Vclk1 clk_host clk_second PULSE(0 {vdd} 50n 200p 200p 49.8n 100n 46)
Vclk2 clk_second 0 PULSE(0 {vdd} 1200.25u 200p 200p 49.8n 100n 44)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PWL(0 0 500n 0 501n {vdd} 1u {vdd} 1.001u 0 1200.5u 0 1200.501u {vdd} 1201u {vdd} 1201.001u 0)
Vrange range_host 0 0
Vselect select_host 0 PULSE(0 {vdd} 60u 1n 1n 50u 100u)

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude=3.6 rise=333p
Xevent2 e1 0 pad_event t0=1204.8u amplitude=-3.6 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 10n 2320u 0 1u
write droop.raw v(src) v(out) v(sel) v(rng) v(vdd) v(vrest) v(ready)
.endc
.end
