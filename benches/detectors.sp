kawmon peak detector block bench
.param hold_cap=0.3p  $ hold with its wiring and buffer gate, for the leak currents
.param pass_w=8 pass_l=0.35  $ threshold copy at the pass length, taken at 100 nA per square
.csparam hold_cap={hold_cap}
.csparam vdd_level={vdd}

.include cells/kawmon_divider.sp
.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp
.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp

.option reltol=1e-4

* SUPPLIES AND REST LEVEL
Vdd vdd 0 {vdd}
Vidd_pos vdd vdd_pos 0
Vidd_neg vdd vdd_neg 0
Vidd_probe vdd vdd_probe 0
Vrest_src rest_src 0 1.0
Rrest rest_src vrest 1k

* ARM SEQUENCE
* The run starts in step 1 of the arm. preset falls at 400 ns, reset_hold at 500 ns and reset_store
* at 2.5 us, as the sequencer drives them, with 200 ps edges through 1 kohm.
Vreset_hold reset_hold_drv 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
Vreset_store reset_store_drv 0 pwl(0 {vdd} 2.5u {vdd} 2.5002u 0)
Vpreset preset_drv 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
Rreset_hold reset_hold_drv reset_hold 1k
Rpreset preset_drv preset 1k
Rreset_store reset_store_drv reset_store 1k
Vrange range_drv 0 0
Rrange range_drv range 1k
Vselect select_drv 0 0
Rselect select_drv select 1k

* PAD EVENTS
* +100% and then -100% of the 4 V range, 100 ns each with 66 ps edges through 50 ohm, from 4 us,
* after ready would rise. Each hold then keeps its peak through the leak window.
Vpad pad_src 0 pwl(0 0 4u 0 4.000066u 4 4.1u 4 4.100066u 0 5u 0 5.000066u -4 5.1u -4 5.100066u 0)
Rpad pad_src pad 50

* FRONT END, DETECTORS AND BUFFER
Xdivider pad store vrest reset_store preset range vdd 0 kawmon_divider
Xbias nbias vdd 0 kawmon_bias
Xpos store hold_pos reset_hold vrest nbias vdd_pos 0 kawmon_peak_pos
Xneg store hold_neg reset_hold vrest nbias vdd_neg 0 kawmon_peak_neg
Xbuffer hold_pos hold_neg select vrest out nbias vdd 0 kawmon_buffer
Cw_store store 0 20f  $ wiring to both detector inputs
Cw_hold_pos hold_pos 0 8f  $ detector to buffer input
Cw_hold_neg hold_neg 0 8f
Cw_vrest vrest 0 30f
Cw_nbias nbias 0 15f
Cadc out 0 2p

* PASS OVERDRIVE PROBE
* A second front end whose pad steps to +100% and stays there, so store sits at 1.25 V. The
* probe's hold is forced 150 mV under it, past the offset of the pair, so the amplifier output
* sits on its floor. The probe reads the nets drive (pass gates) and source (outer pass source)
* of kawmon_peak_pos. It has its own vrest, because its preset into the forced hold would
* otherwise lift the rest level of the front end under test.
Vprobe_rest_src probe_rest_src 0 1.0
Rprobe_rest probe_rest_src probe_rest 1k
Vprobe_pad probe_pad_src 0 pwl(0 0 4u 0 4.000066u 4)
Rprobe_pad probe_pad_src probe_pad 50
Xprobe_divider probe_pad probe_store probe_rest reset_store preset range vdd 0 kawmon_divider
Xprobe probe_store probe_hold reset_hold probe_rest nbias vdd_probe 0 kawmon_peak_pos
Vprobe_hold probe_hold 0 1.1
Xthreshold threshold threshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pass_w} l={pass_l}
+ ad={0.29*pass_w} as={0.29*pass_w} pd={2*pass_w+0.58} ps={2*pass_w+0.58}
Ithreshold threshold 0 {100n*pass_w/pass_l}  $ 100 nA per square

.control
set num_threads=1
save v(store) v(hold_pos) v(hold_neg) v(probe_store) v(xprobe.drive) v(xprobe.source) v(threshold)
+ i(vidd_pos) i(vidd_neg)
tran 1n 32u 0 20n

* RUN LENGTH
* A meas whose window lies past the end of the run returns 0, so a short run must fail here.
if vecmax(time) < 31.99u
  echo "error: the run stopped before its last reading"
  quit 1
end

* BASELINE AFTER ARM
meas tran store_base find v(store) at=3.95u > meas.log
meas tran pos_base find v(hold_pos) at=3.95u > meas.log
meas tran neg_base find v(hold_neg) at=3.95u > meas.log
let pos_baseline = 1000*(pos_base - store_base)
let neg_baseline = 1000*(neg_base - store_base)

* SUPPLY CURRENT WHILE ARMED
meas tran pos_supply avg i(vidd_pos) from=3.5u to=3.95u > meas.log
meas tran neg_supply avg i(vidd_neg) from=3.5u to=3.95u > meas.log
let pos_idd = 1e6*pos_supply
let neg_idd = 1e6*neg_supply

* PASS OVERDRIVE
meas tran probe_in find v(probe_store) at=4.5u > meas.log
meas tran probe_source find v(xprobe.source) at=4.5u > meas.log
meas tran probe_drive find v(xprobe.drive) at=4.5u > meas.log
meas tran probe_threshold find v(threshold) at=4.5u > meas.log
let pos_overdrive = (probe_source - probe_drive) - (vdd_level - probe_threshold)

* HOLD LEAKAGE
* Signed current into each hold from its slope over 12 to 32 us, 7 us after the later event.
meas tran pos_leak_start find v(hold_pos) at=12u > meas.log
meas tran pos_leak_end find v(hold_pos) at=32u > meas.log
meas tran neg_leak_start find v(hold_neg) at=12u > meas.log
meas tran neg_leak_end find v(hold_neg) at=32u > meas.log
let pos_leak = 1e12*hold_cap*(pos_leak_end - pos_leak_start)/20u
let neg_leak = 1e12*hold_cap*(neg_leak_end - neg_leak_start)/20u

echo "pos_baseline_mv = $&pos_baseline"
echo "neg_baseline_mv = $&neg_baseline"
echo "pos_idd_ua = $&pos_idd"
echo "neg_idd_ua = $&neg_idd"
echo "probe_store_v = $&probe_in"
echo "pos_pass_overdrive_v = $&pos_overdrive"
echo "pos_leak_pa = $&pos_leak"
echo "neg_leak_pa = $&neg_leak"
.endc

.end
