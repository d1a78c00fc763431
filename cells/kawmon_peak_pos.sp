.subckt kawmon_peak_pos in hold reset vrest nbias vdd vss

* RESET INPUT
xinv1n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate load on the pin
xinv1p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges
xinv2n reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives three gates
xinv2p reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges

* The kick follows two more stages, with a long channel in the third, so that the preset switch is off before the hold is pushed.
xinv3n kick_b reset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow stage for the delay
xinv3p kick_b reset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the slow n stage
xinv4n kick kick_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives the kick capacitor
xinv4p kick kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges

* TAIL
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 uA each from the 2 uA reference
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch

* INPUT PAIR AND MIRROR
* The hold side of the pair is 1.9 times wider, so the hold settles 10 to 35 mV under in instead of
* far above it. The pass pair still conducts nanoamperes with its gate 0.15 V below vdd.
xpair_hold mirror hold tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 1.9 times the in side, sets the baseline
xpair_in drive in tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong inversion lowers the output floor
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wider for a lower saturation voltage
xload_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ keeps gain near vdd, where the pass turns off

* ZERO AT THE DRIVER
xrzero drive zero vss sky130_fd_pr__res_high_po w=1 l=50  $ about 16 kohm, damps the large-step overshoot
xczero zero vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 290 fF, sets the slow and fast margins

* PASS PAIR
* The pass devices are low-threshold because regular ones had under 0.1 V of overdrive at ss_cold with
* in at 1.25 V. Off, the gate is at vdd and the shunt holds the middle node on vrest, so the inner device
* sees about 0.8 V of reverse gate drive and only the outer device leaks, into vrest.
xrdegen vdd source vss sky130_fd_pr__res_high_po w=1 l=5  $ about 2 kohm, bounds the pass current
xpass_outer middle drive source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ minimum lvt length, 31 uA at ss_cold
xpass_inner hold drive middle vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same size as the outer device
xshunt middle drive vrest vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular threshold, outpulls the outer device near vdd

* RESET CLAMP AND PRESET
xclamp drive reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the 25 uA tail
* The preset is a gate pair, because at ss_cold even the low-threshold nfet has only 0.62 V of Vgs
* at 1.0 V and leaves a hold above 1.1 V where it was.
xpreset hold reset_on vrest vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, minimum charge
xpresetp hold reset_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts at 1.0 V at ss_cold, kit minimum L
xkick hold kick sky130_fd_pr__cap_mim_m3_1 w=2 l=1.6  $ 6.4 fF, about 40 mV at 1.8 V

* HOLD
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF
chold_wire hold vss 5f  $ estimated wire load
cdrive_wire drive vss 3f  $ estimated wire load

.ends kawmon_peak_pos
