* kawmon far plates of the 16 V array, and events beyond full scale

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
* Arm 1 (4 V range): a -100% event held on hold_neg, then hold_pos is read and a +10% event
* arrives with no re-arm. Arm 2 (4 V range): a -16 V event, four times full scale, with hold_pos
* read before and after. Arms 3 and 4 (16 V range): +32 V and -32 V events, twice full scale, with
* the other polarity's hold read before and after. The -32 V event has 333 ps edges, because with
* 66 ps ngspice stops at tt with a time step too small where the far plates go below vss.
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PWL(0 0 500n 0 501n {vdd} 1u {vdd} 1.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0
+ 14.5u 0 14.501u {vdd} 15u {vdd} 15.001u 0 20.5u 0 20.501u {vdd} 21u {vdd} 21.001u 0)
Vrange range_host 0 PWL(0 0 14.2u 0 14.201u {vdd})
Vselect select_host 0 PWL(0 {vdd} 6u {vdd} 6.001u 0 14.2u 0 14.201u {vdd} 20.2u {vdd} 20.201u 0)

* PAD GENERATOR
Xevent1 src e1 pad_event t0=4.8u amplitude=-4 rise=333p
Xevent2 e1 e2 pad_event t0=7u amplitude=0.4 rise=333p
Xevent3 e2 e3 pad_event t0=12.8u amplitude=-16 rise=333p
Xevent4 e3 e4 pad_event t0=18.8u amplitude=32 rise=66p
Xevent5 e4 0 pad_event t0=24.8u amplitude=-32 rise=333p
Rsrc src pad 50

.control
set num_threads=1
tran 1n 26u 0 20n
* READINGS
* A meas whose window lies past the end returns 0, and a failed one keeps the vector it had.
* Every reading therefore starts at 0, and the check below stops the run with exit code 1.
foreach reading store_before store_after pos_base pos_final store_before16 store_after16 false_base false_final neg_base32 neg_final32 pos_base32 pos_final32
  let $reading = 0
end
meas tran store_before avg v(xkawmon.store) from=4.6u to=4.78u
meas tran store_after avg v(xkawmon.store) from=6.8u to=6.98u
meas tran pos_base avg v(out) from=6.8u to=6.98u
meas tran pos_final avg v(out) from=7.9u to=8u
meas tran store_before16 avg v(xkawmon.store) from=12.6u to=12.78u
meas tran store_after16 avg v(xkawmon.store) from=13.9u to=14u
meas tran false_base avg v(out) from=12.6u to=12.78u
meas tran false_final avg v(out) from=13.9u to=14u
meas tran neg_base32 avg v(out) from=18.6u to=18.78u
meas tran neg_final32 avg v(out) from=19.9u to=20u
meas tran pos_base32 avg v(out) from=24.6u to=24.78u
meas tran pos_final32 avg v(out) from=25.9u to=26u

* READING CHECK
compose readings values $&store_before $&store_after $&pos_base $&pos_final $&store_before16 $&store_after16 $&false_base $&false_final $&neg_base32 $&neg_final32 $&pos_base32 $&pos_final32
if vecmin(readings) < 0.5 | vecmax(readings) > 1.5 | vecmax(time) < 25.99u
  echo "error: a reading is missing or outside 0.5 to 1.5 V"
  quit 1
end

let store_shift_mv = 1e3 * (store_after - store_before)
let after_negative_error_pct = 100 * ((pos_final - pos_base) / 0.025 - 1)
let store_shift_overrange_mv = 1e3 * (store_after16 - store_before16)
let false_positive_mv = 1e3 * (false_final - false_base)
echo "store_shift_mv = $&store_shift_mv"
echo "after_negative_error_pct = $&after_negative_error_pct"
echo "store_shift_overrange_mv = $&store_shift_overrange_mv"
let false_negative_16v_mv = 1e3 * (neg_final32 - neg_base32)
let false_positive_16v_mv = 1e3 * (pos_final32 - pos_base32)
echo "false_positive_mv = $&false_positive_mv"
echo "false_negative_16v_mv = $&false_negative_16v_mv"
echo "false_positive_16v_mv = $&false_positive_16v_mv"
.endc
.end
