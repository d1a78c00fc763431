* kawmon divider ratio in both ranges
.include cells/kawmon_divider.sp

.param ramp_time=20n

* SUPPLIES AND REST LEVEL
Vdd vdd 0 {vdd}
Vrest rest_src 0 1.0
Rrest rest_src vrest 1k

* GENERATOR
* A 1 V step through 50 ohm, long after reset has released store.
Vpad src 0 PWL(0 0 2u 0 {2u+ramp_time} 1)
Rsrc4 src pad4 50
Rsrc16 src pad16 50

* CONTROL LEVELS
Vpreset preset 0 PWL(0 {vdd} 0.4u {vdd} 0.401u 0)
Vreset reset 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vrange4 range4 0 0
Vrange16 range16 0 {vdd}

* DIVIDERS
* Each store carries the two detector inputs (about 30 fF) and its wiring (20 fF).
Xdiv4 pad4 store4 vrest reset preset range4 vdd 0 kawmon_divider
Xdiv16 pad16 store16 vrest reset preset range16 vdd 0 kawmon_divider
Cload4 store4 0 50f
Cload16 store16 0 50f

.control
set num_threads=1
tran 0.5n 3u

* RUN LENGTH
* A meas whose window lies past the end of the run returns 0, so a short run must fail here.
if vecmax(time) < 2.99u
  echo "error: the run stopped before its last reading"
  quit 1
end
meas tran before4 avg v(store4) from=1.8u to=1.95u
meas tran after4 avg v(store4) from=2.8u to=2.95u
meas tran before16 avg v(store16) from=1.8u to=1.95u
meas tran after16 avg v(store16) from=2.8u to=2.95u
let ratio4 = (after4 - before4) * 16
let ratio16 = (after16 - before16) * 64
let err4 = 100 * (ratio4 - 1)
let err16 = 100 * (ratio16 - 1)
echo "ratio_4v_error_pct = $&err4"
echo "ratio_16v_error_pct = $&err16"
.endc
.end
