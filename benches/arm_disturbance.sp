* kawmon pulse during an arm, 4 V range
* Arm 1 is clean and gives the accepted baseline. Arm 2 takes a +10% pulse in step 2, arm 3 one
* in step 3, and each arm is followed by a +90% event. The circuit cannot reject either pulse,
* so the bench measures how far each moves the baseline, against the host's 3 mV window.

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
* Start edges at about 0.75, 6.75 and 12.75 us: step 2 of arm 2 runs 7.25 to 9.25 us and
* step 3 of arm 3 runs 15.25 to 16.25 us.
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 6u)
Vrange range_host 0 0
Vselect select_host 0 0

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude=3.6 rise=333p
Xevent2 e1 e2 pad_event t0=8u amplitude=0.4 rise=333p
Xevent3 e2 e3 pad_event t0=10.8u amplitude=3.6 rise=333p
Xevent4 e3 e4 pad_event t0=15.6u amplitude=0.4 rise=333p
Xevent5 e4 0 pad_event t0=16.8u amplitude=3.6 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 17.8u 0 20n
* READINGS
* A meas whose window lies past the end returns 0, and a failed one keeps the vector it had.
* Every reading therefore starts at 0, and the check below stops the run with exit code 1.
foreach reading base1 base2 final2 base3 final3
  let $reading = 0
end
meas tran base1 avg v(out) from=4.6u to=4.78u
meas tran base2 avg v(out) from=10.6u to=10.78u
meas tran final2 avg v(out) from=11.7u to=11.8u
meas tran base3 avg v(out) from=16.6u to=16.78u
meas tran final3 avg v(out) from=17.7u to=17.8u

* READING CHECK
compose readings values $&base1 $&base2 $&final2 $&base3 $&final3
if vecmin(readings) < 0.5 | vecmax(readings) > 1.5 | vecmax(time) < 17.79u
  echo "error: a reading is missing or outside 0.5 to 1.5 V"
  quit 1
end

let step2_baseline_shift_mv = 1e3 * abs(base2 - base1)
let step2_reading_error_pct = 100 * ((final2 - base2) / 0.225 - 1)
let step3_baseline_shift_mv = 1e3 * abs(base3 - base1)
let step3_reading_error_pct = 100 * ((final3 - base3) / 0.225 - 1)
echo "step2_baseline_shift_mv = $&step2_baseline_shift_mv"
echo "step2_reading_error_pct = $&step2_reading_error_pct"
echo "step3_baseline_shift_mv = $&step3_baseline_shift_mv"
echo "step3_reading_error_pct = $&step3_reading_error_pct"
.endc
.end
