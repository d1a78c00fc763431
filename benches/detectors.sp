kawmon peak detector block bench

.include cells/kawmon_peak_pos.sp
.include cells/kawmon_peak_neg.sp

.option reltol=1e-4

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsupply_pos vdd_pos 0 {vdd}
vsupply_neg vdd_neg 0 {vdd}
vsupply_probe vdd_probe 0 {vdd}
vground vss 0 0
vrest_source vrest_ideal 0 1.0
rrest vrest_ideal vrest 1k
ibias vdd nbias 2u
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias nbias vss 10p

* SEQUENCER OUTPUTS
* reset_hold is high for 0.5 us and reset_store for 2.5 us, as in the arm sequence.
vreset_hold reset_hold_drive 0 pulse({vdd} 0 0.5u 100p 100p 1 2)
rreset_hold reset_hold_drive reset_hold 500
vreset_store reset_store_drive 0 pulse({vdd} 0 2.5u 100p 100p 1 2)
rreset_store reset_store_drive reset_store 500
vreset_store_b reset_store_b_drive 0 pulse(0 {vdd} 2.5u 100p 100p 1 2)
rreset_store_b reset_store_b_drive reset_store_b 500

* STEP FRONT END
* Steps of 10% and 100% of full scale through 50 ohm, each 100 ns long with 66 ps edges.
vstep step_source 0 pwl(0 0 4u 0 4.000066u 0.375 4.1u 0.375 4.100066u 0
+ 5u 0 5.000066u -0.375 5.1u -0.375 5.100066u 0
+ 6u 0 6.000066u 3.75 6.1u 3.75 6.100066u 0
+ 7u 0 7.000066u -3.75 7.1u -3.75 7.100066u 0)
rstep step_source pad_step 50
xsense_step pad_step in_step sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
cstore_step in_step vss 3.5p  $ rest of the 4 V storage node
xgate_step_n in_step reset_store vrest vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_step_p in_step reset_store_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpos_step in_step hold_pos_step reset_hold vrest nbias vdd_pos vss kawmon_peak_pos
xneg_step in_step hold_neg_step reset_hold vrest nbias vdd_neg vss kawmon_peak_neg
cbuffer_pos_step hold_pos_step vss 10f  $ buffer input gate
cbuffer_neg_step hold_neg_step vss 10f  $ buffer input gate

* DECAY FRONT END
* Double exponential through 1500 ohm: 0.9 ns rise constant (2 ns from 10% to 90%) and 150 ns decay.
vdecay_pos decay_pos_source 0 exp(0 3.9 4u 0.9n 4u 150n)
vdecay_neg decay_neg_source decay_pos_source exp(0 -3.9 6u 0.9n 6u 150n)
rdecay decay_neg_source pad_decay 1500
xsense_decay pad_decay in_decay sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
cstore_decay in_decay vss 3.5p  $ rest of the 4 V storage node
xgate_decay_n in_decay reset_store vrest vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_decay_p in_decay reset_store_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpos_decay in_decay hold_pos_decay reset_hold vrest nbias vdd vss kawmon_peak_pos
xneg_decay in_decay hold_neg_decay reset_hold vrest nbias vdd vss kawmon_peak_neg
cbuffer_pos_decay hold_pos_decay vss 10f  $ buffer input gate
cbuffer_neg_decay hold_neg_decay vss 10f  $ buffer input gate

* PASS OVERDRIVE PROBE
* The hold is forced 150 mV under in, past the offset of the skewed pair, so the OTA output
* sits on its floor with in at 1.25 V.
vprobe_in probe_in 0 1.25
vprobe_hold probe_hold 0 1.1
vprobe_reset probe_reset 0 0
xprobe probe_in probe_hold probe_reset vrest nbias vdd_probe vss kawmon_peak_pos
xthreshold threshold threshold vdd_probe vdd_probe sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of one pass device
ithreshold threshold 0 2.29u  $ 100 nA per square

.control
set num_threads=1
save v(in_step) v(in_decay) v(hold_pos_step) v(hold_neg_step) v(hold_pos_decay) v(hold_neg_decay)
+ v(xprobe.drive) v(xprobe.source) v(threshold) v(vdd_probe) i(vsupply_pos) i(vsupply_neg)
tran 0.1n 27u

* BASELINE AFTER ARM
meas tran in_base find v(in_step) at=3.9u > /dev/null
meas tran pos_base find v(hold_pos_step) at=3.9u > /dev/null
meas tran neg_base find v(hold_neg_step) at=3.9u > /dev/null
meas tran in_decay_base find v(in_decay) at=3.9u > /dev/null
meas tran pos_decay_base find v(hold_pos_decay) at=3.9u > /dev/null
meas tran neg_decay_base find v(hold_neg_decay) at=3.9u > /dev/null
let pos_baseline = 1000*(pos_base - in_base)
let neg_baseline = 1000*(neg_base - in_base)

* STEPS
meas tran in_pos10 max v(in_step) from=4u to=4.1u > /dev/null
meas tran hold_pos10 find v(hold_pos_step) at=4.9u > /dev/null
meas tran in_neg10 min v(in_step) from=5u to=5.1u > /dev/null
meas tran hold_neg10 find v(hold_neg_step) at=5.9u > /dev/null
meas tran in_pos100 max v(in_step) from=6u to=6.1u > /dev/null
meas tran hold_pos100 find v(hold_pos_step) at=6.9u > /dev/null
meas tran in_neg100 min v(in_step) from=7u to=7.1u > /dev/null
meas tran hold_neg100 find v(hold_neg_step) at=7.9u > /dev/null
let pos_error_10 = 100*((hold_pos10 - pos_base)/(in_pos10 - in_base) - 1)
let neg_error_10 = 100*((hold_neg10 - neg_base)/(in_neg10 - in_base) - 1)
let pos_error_100 = 100*((hold_pos100 - pos_base)/(in_pos100 - in_base) - 1)
let neg_error_100 = 100*((hold_neg100 - neg_base)/(in_neg100 - in_base) - 1)

* ACQUISITION TO 98%
meas tran pos_start find v(hold_pos_step) at=5.99u > /dev/null
let pos_target = pos_start + 0.98*(hold_pos100 - pos_start)
meas tran pos_reach when v(hold_pos_step)=pos_target rise=1 from=6u > /dev/null
meas tran neg_start find v(hold_neg_step) at=6.99u > /dev/null
let neg_target = neg_start + 0.98*(hold_neg100 - neg_start)
meas tran neg_reach when v(hold_neg_step)=neg_target fall=1 from=7u > /dev/null
let pos_acquire = 1e9*(pos_reach - 6u)
let neg_acquire = 1e9*(neg_reach - 7u)

* DECAYING PULSES
meas tran in_pos_decay max v(in_decay) from=4u to=5u > /dev/null
meas tran hold_pos_decay_end find v(hold_pos_decay) at=5.9u > /dev/null
meas tran in_neg_decay min v(in_decay) from=6u to=7u > /dev/null
meas tran hold_neg_decay_end find v(hold_neg_decay) at=7.9u > /dev/null
let pos_error_decay = 100*((hold_pos_decay_end - pos_decay_base)/(in_pos_decay - in_decay_base) - 1)
let neg_error_decay = 100*((hold_neg_decay_end - neg_decay_base)/(in_neg_decay - in_decay_base) - 1)

* SUPPLY CURRENT WHILE ARMED
meas tran pos_supply avg i(vsupply_pos) from=3u to=3.9u > /dev/null
meas tran neg_supply avg i(vsupply_neg) from=3u to=3.9u > /dev/null
let pos_idd = -1e6*pos_supply
let neg_idd = -1e6*neg_supply

* PASS OVERDRIVE
meas tran probe_source find v(xprobe.source) at=1u > /dev/null
meas tran probe_drive find v(xprobe.drive) at=1u > /dev/null
meas tran probe_threshold find v(threshold) at=1u > /dev/null
meas tran probe_vdd find v(vdd_probe) at=1u > /dev/null
let pos_overdrive = (probe_source - probe_drive) - (probe_vdd - probe_threshold)

* HOLD LEAKAGE
* Signed current into the hold over the last 10 us of a 20 us hold, from the slope times 0.25 pF.
meas tran pos_leak_start find v(hold_pos_step) at=17u > /dev/null
meas tran pos_leak_end find v(hold_pos_step) at=27u > /dev/null
meas tran neg_leak_start find v(hold_neg_step) at=17u > /dev/null
meas tran neg_leak_end find v(hold_neg_step) at=27u > /dev/null
let pos_leak = 1e12*0.25p*(pos_leak_end - pos_leak_start)/10u
let neg_leak = 1e12*0.25p*(neg_leak_end - neg_leak_start)/10u

echo "pos_baseline_mv = $&pos_baseline"
echo "neg_baseline_mv = $&neg_baseline"
echo "pos_error_10_pct = $&pos_error_10"
echo "pos_error_100_pct = $&pos_error_100"
echo "pos_error_decay_pct = $&pos_error_decay"
echo "neg_error_10_pct = $&neg_error_10"
echo "neg_error_100_pct = $&neg_error_100"
echo "neg_error_decay_pct = $&neg_error_decay"
echo "pos_acquire_ns = $&pos_acquire"
echo "neg_acquire_ns = $&neg_acquire"
echo "pos_idd_ua = $&pos_idd"
echo "neg_idd_ua = $&neg_idd"
echo "pos_pass_overdrive_v = $&pos_overdrive"
echo "pos_leak_pa = $&pos_leak"
echo "neg_leak_pa = $&neg_leak"
.endc

.end
