* kawmon host sequence, a 100% event and then a 10% event of each polarity with no re-arm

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
* Arms at 0.5 us (4 V range), 10.5 us (16 V range) and 20.5 us (4 V range again, so the far plates
* come back from vss). Select is high for the negative events.
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 10u)
Vrange range_host 0 PWL(0 0 10.2u 0 10.201u {vdd} 20.2u {vdd} 20.201u 0)
Vselect select_host 0 PWL(0 0 7.1u 0 7.101u {vdd} 10.1u {vdd} 10.101u 0 17.1u 0 17.101u {vdd}
+ 20.1u {vdd} 20.101u 0 27.1u 0 27.101u {vdd})

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude=4 rise=333p
Xevent2 e1 e2 pad_event t0=6u amplitude=0.4 rise=333p
Xevent3 e2 e3 pad_event t0=7.8u amplitude=-4 rise=333p
Xevent4 e3 e4 pad_event t0=9u amplitude=-0.4 rise=333p
Xevent5 e4 e5 pad_event t0=14.8u amplitude=16 rise=333p
Xevent6 e5 e6 pad_event t0=16u amplitude=1.6 rise=333p
Xevent7 e6 e7 pad_event t0=17.8u amplitude=-16 rise=333p
Xevent8 e7 e8 pad_event t0=19u amplitude=-1.6 rise=333p
Xevent9 e8 e9 pad_event t0=24.8u amplitude=4 rise=333p
Xevent10 e9 e10 pad_event t0=26u amplitude=0.4 rise=333p
Xevent11 e10 e11 pad_event t0=27.8u amplitude=-4 rise=333p
Xevent12 e11 0 pad_event t0=29u amplitude=-0.4 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 30u 0 20n

* READINGS
* A meas whose window lies past the end returns 0, and a failed one keeps the vector it had.
* Every reading therefore starts at 0, and the check below stops the run with exit code 1.
foreach reading pos_base pos_before pos_after neg_base neg_before neg_after pos_base16 pos_before16 pos_after16 neg_base16 neg_before16 neg_after16 pos_base_return pos_before_return neg_base_return neg_before_return
  let $reading = 0
end
meas tran pos_base avg v(out) from=4.68u to=4.78u
meas tran pos_before avg v(out) from=5.88u to=5.98u
meas tran pos_after avg v(out) from=6.88u to=6.98u
meas tran neg_base avg v(out) from=7.68u to=7.78u
meas tran neg_before avg v(out) from=8.88u to=8.98u
meas tran neg_after avg v(out) from=9.88u to=9.98u
meas tran pos_base16 avg v(out) from=14.68u to=14.78u
meas tran pos_before16 avg v(out) from=15.88u to=15.98u
meas tran pos_after16 avg v(out) from=16.88u to=16.98u
meas tran neg_base16 avg v(out) from=17.68u to=17.78u
meas tran neg_before16 avg v(out) from=18.88u to=18.98u
meas tran neg_after16 avg v(out) from=19.88u to=19.98u
meas tran pos_base_return avg v(out) from=24.68u to=24.78u
meas tran pos_before_return avg v(out) from=25.88u to=25.98u
meas tran neg_base_return avg v(out) from=27.68u to=27.78u
meas tran neg_before_return avg v(out) from=28.88u to=28.98u

* READING CHECK
compose readings values $&pos_base $&pos_before $&pos_after $&neg_base $&neg_before $&neg_after $&pos_base16 $&pos_before16 $&pos_after16 $&neg_base16 $&neg_before16 $&neg_after16 $&pos_base_return $&pos_before_return $&neg_base_return $&neg_before_return
if vecmin(readings) < 0.5 | vecmax(readings) > 1.5 | vecmax(time) < 29.98u
  echo "error: a reading of out is missing or outside 0.5 to 1.5 V"
  quit 1
end

* FIGURES
let pos_full_reading_mv = 1e3 * (pos_before - pos_base)
let pos_kept_shift_mv = 1e3 * (pos_after - pos_before)
let neg_full_reading_mv = 1e3 * (neg_before - neg_base)
let neg_kept_shift_mv = 1e3 * (neg_after - neg_before)
let pos_full_reading_16v_mv = 1e3 * (pos_before16 - pos_base16)
let pos_kept_shift_16v_mv = 1e3 * (pos_after16 - pos_before16)
let neg_full_reading_16v_mv = 1e3 * (neg_before16 - neg_base16)
let neg_kept_shift_16v_mv = 1e3 * (neg_after16 - neg_before16)
let pos_return_error_pct = 100 * ((pos_before_return - pos_base_return) / (pos_before - pos_base) - 1)
let neg_return_error_pct = 100 * ((neg_before_return - neg_base_return) / (neg_before - neg_base) - 1)
echo "pos_full_reading_mv = $&pos_full_reading_mv"
echo "pos_kept_shift_mv = $&pos_kept_shift_mv"
echo "neg_full_reading_mv = $&neg_full_reading_mv"
echo "neg_kept_shift_mv = $&neg_kept_shift_mv"
echo "pos_full_reading_16v_mv = $&pos_full_reading_16v_mv"
echo "pos_kept_shift_16v_mv = $&pos_kept_shift_16v_mv"
echo "neg_full_reading_16v_mv = $&neg_full_reading_16v_mv"
echo "neg_kept_shift_16v_mv = $&neg_kept_shift_16v_mv"
echo "pos_return_error_pct = $&pos_return_error_pct"
echo "neg_return_error_pct = $&neg_return_error_pct"
.endc
.end
