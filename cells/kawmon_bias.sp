.subckt kawmon_bias nbias vdd vss

* BETA MULTIPLIER
xn_ref  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the shared nbias diode, 2 uA
xn_deg1 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ eight reference units, K = 8
xn_deg2 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg3 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg4 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg5 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg6 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg7 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xn_deg8 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xp_dio  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for supply rejection, wide for headroom at 1.62 V
xp_out  nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches the diode

* The resistor is 40 kohm with K = 8 rather than 25 kohm with a smaller K. The larger drop
* across it halves the spread of the bias current from device mismatch (about 9% sigma).
xr_set src vss vss sky130_fd_pr__res_high_po w=0.35 l=42   $ 40 kohm, 2 uA at tt

* START-UP
* The pull-up always conducts, about 0.2 uA. Once nbias is up, xn_sense holds kick low and
* xn_kick is off.
xp_pull1 kick  vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ three long devices in series limit the current
xp_pull2 pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ series unit
xp_pull3 pull2 vss vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ series unit
xn_sense kick  nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ sinks the pull-up with margin at ff_hot
xn_kick  pgate kick  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, its leakage adds to the core current

* DECOUPLING
xc_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

.ends kawmon_bias
