kawmon_bias start-up after fast and slow supply ramps

.include cells/kawmon_bias.sp

.param ramp=1n
.param kick=2u

* SUPPLY AND START KICK
* The reference run has the supply up within 1 ns and 2 uA pushed into nbias for 5 us, which
* forces the working state; the kick is then removed and the cell settles on its own. The ramp
* runs have no kick and start with every node at 0 V, which is also their operating point, so
* no solver homotopy hides a failed start. One instance serves all three runs to keep its
* mismatch draw.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ikick 0 nbias pwl(0 0 1u 0 1.01u {kick} 5u {kick} 5.01u 0)

* BIAS AND ITS LOADS
xbias nbias vdd 0 kawmon_bias
xn_probe probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe vdd probe 0
xn_loads vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=258 ps=258   $ estimated mirrors of the other blocks

.control
set num_threads=1
save i(vprobe)

* REFERENCE
tran 0.1u 200u 0 1u
let i_ref = -1
meas tran i_ref find i(vprobe) at=200u > meas.log
set i_ref = $&i_ref

* FAST RAMP
alterparam ramp=1u
alterparam kick=0
reset
tran 0.1u 200u 0 1u
let i_fast = -1
meas tran i_fast find i(vprobe) at=200u > meas.log
set i_fast = $&i_fast

* SLOW RAMP
alterparam ramp=1m
reset
tran 0.1u 1.2m 0 2u
let i_slow = -1
meas tran i_slow find i(vprobe) at=1.2m > meas.log

* A reference below a quarter of the nominal 2 uA did not start, so nothing is printed.
if $i_ref > 0.5u
  if $i_fast ge 0
    let fast_ratio = $i_fast/$i_ref
    echo "fast_ramp_ratio = $&fast_ratio"
  end
  if i_slow ge 0
    let slow_ratio = i_slow/$i_ref
    echo "slow_ramp_ratio = $&slow_ratio"
  end
end
.endc

.end
