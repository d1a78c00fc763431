kawmon_buffer block bench with its own bias

.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp

* SUPPLIES
vdd vdd 0 {vdd}
vidd_buffer vdd vdd_buffer 0
vidd_bias   vdd vdd_bias   0
vrest_src rest_src 0 1.0
rrest rest_src vrest 1k

* BIAS AND ITS OTHER LOADS
xbias nbias vdd_bias 0 kawmon_bias
xn_loads vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4   $ estimated mirrors of the detectors

* HOLD LEVELS
* Both holds start at 1.0 V for the offset and current. The positive hold then takes 0.25 V
* steps for settling and 0.5 V steps for slew, and finally both holds are set to 1.2 V and
* 0.8 V and left floating while select toggles.
vpos_level pos_level 0 dc 1.0 ac 1 pwl(0 1.0  12u 1.0  12.001u 1.25  14u 1.25  14.001u 1.0
+ 16u 1.0  16.001u 0.75  18u 0.75  18.001u 1.25  20u 1.25  20.001u 0.75  22u 0.75  22.001u 1.2)
vneg_level neg_level 0 pwl(0 1.0  22u 1.0  22.001u 0.8)

* PRESET SWITCHES
* Low-threshold devices keep the switch on across 0.75 to 1.25 V at 1.62 V. They open at 25 us.
vpreset   preset   0 pwl(0 {vdd} 25u {vdd} 25.01u 0)
vpreset_b preset_b 0 pwl(0 0     25u 0     25.01u {vdd})
xn_pos_preset pos_level preset   hold_pos 0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pos_preset pos_level preset_b hold_pos vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_neg_preset neg_level preset   hold_neg 0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_neg_preset neg_level preset_b hold_neg vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD CAPACITORS
xc_pos_hold hold_pos 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc_neg_hold hold_neg 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* REFERENCE HOLDS
* Copies of each hold with its switch and no buffer. Their drift is the switch leakage alone,
* which is taken off the select measurement.
xn_pos_ref_sw pos_level preset   ref_pos 0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pos_ref_sw pos_level preset_b ref_pos vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_neg_ref_sw neg_level preset   ref_neg 0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_neg_ref_sw neg_level preset_b ref_neg vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_pos_ref ref_pos 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xc_neg_ref ref_neg 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* SELECT
* Low for reading hold_pos, high from 5 to 9.5 us for the negative offset, then ten toggles
* every 50 us from 75 us, ending low.
vselect select_src 0 pwl(0 0  5u 0  5.0002u {vdd}  9.5u {vdd}  9.5002u 0
+ 75u 0     75.0002u {vdd}  125u {vdd} 125.0002u 0  175u 0 175.0002u {vdd}  225u {vdd} 225.0002u 0
+ 275u 0   275.0002u {vdd}  325u {vdd} 325.0002u 0  375u 0 375.0002u {vdd}  425u {vdd} 425.0002u 0
+ 475u 0   475.0002u {vdd}  525u {vdd} 525.0002u 0)
rselect select_src select 1k

* BUFFER
xbuf hold_pos hold_neg select vrest out nbias vdd_buffer 0 kawmon_buffer
cload out 0 2p

.control
set num_threads=1

* GAIN-BANDWIDTH
* Loop gain from the follower transfer, as in the stability bench.
ac dec 40 1k 1G
let h = v(out)/v(hold_pos)
let t_db = db(h/(1 - h))
let unity_hz = -1
meas ac unity_hz when t_db=0 fall=1 > meas.log
if unity_hz > 0
  let gbw = unity_hz/1e6
  echo "gbw_mhz = $&gbw"
end

save v(out) v(hold_pos) v(hold_neg) v(ref_pos) v(ref_neg) i(vidd_buffer) i(vidd_bias)
tran 1n 575u 0 10n

* OFFSET AND CURRENT
let offset_pos = 1e9
let offset_neg = 1e9
let idd_buffer = -1
let idd_bias = -1
let out_minus_pos = v(out) - v(hold_pos)
let out_minus_neg = v(out) - v(hold_neg)
meas tran offset_pos avg out_minus_pos from=4u to=5u > meas.log
meas tran offset_neg avg out_minus_neg from=8.5u to=9.5u > meas.log
meas tran idd_buffer avg i(vidd_buffer) from=4u to=5u > meas.log
meas tran idd_bias avg i(vidd_bias) from=4u to=5u > meas.log
if offset_pos < 1e8
  if offset_neg < 1e8
    let offset = 1e3*offset_pos
    if abs(offset_neg) > abs(offset_pos)
      let offset = 1e3*offset_neg
    end
    echo "offset_mv = $&offset"
  end
end
if idd_buffer > 0
  let idd = 1e6*idd_buffer
  echo "idd_buffer_ua = $&idd"
end
if idd_bias > 0
  let idd = 1e6*idd_bias
  echo "idd_bias_ua = $&idd"
end

* SETTLING
* A 0.25 V step up at 12 us and down at 14 us, each to within 5 mV of the level 1.9 us on.
let final_up = 1e9
let final_down = 1e9
meas tran final_up find v(out) at=13.9u > meas.log
meas tran final_down find v(out) at=15.9u > meas.log
let t_up = -1
let t_down = -1
if final_up < 1e8
  let error_up = abs(v(out) - final_up)
  meas tran t_up when error_up=5m cross=last from=12u to=13.9u > meas.log
end
if final_down < 1e8
  let error_down = abs(v(out) - final_down)
  meas tran t_down when error_down=5m cross=last from=14u to=15.9u > meas.log
end
if t_up > 0
  if t_down > 0
    let settle = 1e9*(t_up - 12u)
    if t_down - 14u > t_up - 12u
      let settle = 1e9*(t_down - 14u)
    end
    echo "settle_ns = $&settle"
  end
end

* SLEW
* 20 to 80% of a 0.5 V step between 0.75 and 1.25 V.
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(out)=0.85 rise=1 from=18u to=20u > meas.log
meas tran rise_end when v(out)=1.15 rise=1 from=18u to=20u > meas.log
meas tran fall_start when v(out)=1.15 fall=1 from=20u to=22u > meas.log
meas tran fall_end when v(out)=0.85 fall=1 from=20u to=22u > meas.log
if rise_start > 0
  if rise_end > rise_start
    if fall_start > 0
      if fall_end > fall_start
        let slew = 0.3e-6/(rise_end - rise_start)
        let slew_fall = 0.3e-6/(fall_end - fall_start)
        if slew_fall < slew
          let slew = slew_fall
        end
        echo "slew_v_per_us = $&slew"
      end
    end
  end
end

* SELECT STEPS
* Each hold, less its reference, sampled just before every toggle and 49 us after the last.
* The figure is the largest departure from the first sample on either hold.
let pos_shift = v(hold_pos) - v(ref_pos)
let neg_shift = v(hold_neg) - v(ref_neg)
let worst = 0
let samples = 0
let k = 0
while k < 11
  let t_sample = 74u + k*50u
  let pos_now = 1e9
  let neg_now = 1e9
  meas tran pos_now find pos_shift at=$&t_sample > meas.log
  meas tran neg_now find neg_shift at=$&t_sample > meas.log
  if pos_now < 1e8
    if neg_now < 1e8
      if k = 0
        let pos_first = pos_now
        let neg_first = neg_now
      end
      let worst = max(worst, abs(pos_now - pos_first))
      let worst = max(worst, abs(neg_now - neg_first))
      let samples = samples + 1
    end
  end
  let k = k + 1
end
if samples = 11
  let step_uv = 1e6*worst
  echo "select_step_uv = $&step_uv"
end
.endc

.end
