kawmon positive detector loop stability

.include cells/kawmon_peak_pos.sp

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
vrest_source vrest_ideal 0 1.0
rrest vrest_ideal vrest 1k
ibias vdd nbias 2u
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias nbias vss 10p

* INPUT AND LOAD
vstore store_ideal 0 dc 1.125 ac 1
rstore store_ideal in 50
cstore in vss 3.5p
vreset reset 0 0
xdut in hold reset vrest nbias vdd vss kawmon_peak_pos
cbuffer hold vss 10f  $ buffer input gate

* The source sets the pass current for a hold ramp of 0.1 V/us, and 125 V/us in the second run.
itrack hold vss 25n

.control
set num_threads=1
save v(in) v(hold)

* The loop is closed inside the cell, so T is recovered from the follower as T = H/(1-H).
* This neglects the difference between the two input paths of the OTA (the pair's own
* gate capacitances and any feedforward from in), which matters only near the highest poles.
* At low frequency the common-mode gain can lift H just above 1 and flip the sign of T, so
* the phase at the crossing is reduced to its principal value before the margin is taken.
let pm = vector(2)
let fu = vector(2)
let ok = 1
let run = 0
while run < 2
  if run = 1
    alter itrack dc = 31.25u
  end
  ac dec 40 1k 10g
  let t = (v(hold)/v(in))/(1 - v(hold)/v(in))
  let tmag = mag(t)
  let tphase = 180/pi*cph(t)
  let unity = -1
  meas ac unity when tmag=1 fall=1 > meas.log
  if unity > 0
    meas ac phase_at_unity find tphase at=unity > meas.log
    let fu[run] = unity
    let principal = phase_at_unity - 360*floor((phase_at_unity + 180)/360)
    if principal > 0
      let pm[run] = principal - 180
    else
      let pm[run] = principal + 180
    end
  else
    let ok = 0
  end
  destroy
  let run = run + 1
end

if ok = 1
  let margin_slow = pm[0]
  let margin_fast = pm[1]
  echo "phase_margin_slow_deg = $&margin_slow"
  echo "phase_margin_fast_deg = $&margin_fast"
  let unity_slow = fu[0]/1e6
  let unity_fast = fu[1]/1e6
  echo "unity_mhz_slow = $&unity_slow"
  echo "unity_mhz_fast = $&unity_fast"
else
  echo "loop unity-gain crossing not found"
end
.endc

.end
