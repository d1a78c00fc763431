kawmon_buffer loop gain in unity gain into 2 pF

.include cells/kawmon_buffer.sp
.include cells/kawmon_bias.sp

.param hold_level=1.0

* SUPPLIES AND REST LEVEL
vdd vdd 0 {vdd}
vrest_src rest_src 0 1.0
rrest rest_src vrest 1k

* BIAS AND ITS OTHER LOADS
xbias nbias vdd 0 kawmon_bias
xn_loads vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4   $ estimated mirrors of the detectors

* BUFFER
vhold pos_src 0 dc {hold_level} ac 1
rhold pos_src hold_pos 1k
vhold_neg neg_src 0 1.0
rhold_neg neg_src hold_neg 100k
xc_pos_hold hold_pos 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18   $ detector holds, 0.25 pF
xc_neg_hold hold_neg 0 sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
vselect select_src 0 0
rselect select_src select 1k
xbuf hold_pos hold_neg select vrest out nbias vdd 0 kawmon_buffer
cload out 0 2p

.control
set num_threads=1
ac dec 40 1k 10G

* LOOP GAIN FROM THE FOLLOWER
* The feedback switch sits inside the cell, so the loop cannot be opened at a port. With the
* follower transfer H = out/hold, the loop gain is T = H/(1 - H). This neglects the input
* pair's common-mode gain and any feedthrough from hold to out that bypasses the loop, both of
* which are counted as loop gain. Against voltage injection at the feedback switch in a copy of
* the cell, it gave the phase margin within 0.2 degrees and the gain margin within 3.5 dB.
let h = v(out)/v(hold_pos)
let t = h/(1 - h)
let t_db = db(t)
let t_deg = 180/pi*cph(t)

let unity_hz = -1
let phase_at_unity = 1e9
meas ac unity_hz when t_db=0 fall=1 > meas.log
meas ac phase_at_unity find t_deg when t_db=0 fall=1 > meas.log
if unity_hz > 0
  if phase_at_unity < 1e8
    let pm = 180 + phase_at_unity
    let fu = unity_hz/1e6
    echo "phase_margin_deg = $&pm"
    echo "unity_mhz = $&fu"
  end
end

* GAIN MARGIN
* The phase can turn back before it reaches -180 degrees, and then there is no phase
* crossover and the margin is unbounded. The gain at the lowest phase is printed in that
* case, as a lower bound.
let deepest = vecmin(t_deg)
if deepest le -180
  let gain_at_cross = 1e9
  meas ac gain_at_cross find t_db when t_deg=-180 fall=1 > meas.log
  if gain_at_cross < 1e8
    let gm = -gain_at_cross
    echo "gain_margin_db = $&gm"
  end
else
  let at_deepest = t_deg le (deepest + 1e-9)
  let gm = -vecmax(t_db*at_deepest - 1e6*(1 - at_deepest))
  echo "gain_margin_db = $&gm"
end
.endc

.end
