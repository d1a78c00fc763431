* kawmon supply current while armed
* One arm, then the clock stops and the current is averaged over 5 us with a quiet pad.

Vdd vdd 0 {vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp
.include cells/kawmon.sp
.include benches/kawmon_harness.inc

* HOST
* The clock stops after ready: 46 cycles cover the arm.
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n 46)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PWL(0 0 500n 0 501n {vdd} 1u {vdd} 1.001u 0)
Vrange range_host 0 0
Vselect select_host 0 0
Vsrc src 0 0
Rsrc src pad 50

.control
set num_threads=1
tran 1n 10u 0 50n
meas tran idd_avg avg i(Vdd) from=5u to=10u
meas tran ready_level avg v(ready) from=5u to=10u
if ready_level < 0.9
  echo "supply current: the monitor did not arm"
  quit 1
end
let idd_ua = -1e6 * idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
