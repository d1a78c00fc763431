.subckt kawmon_peak_neg in hold reset vrest nbias vdd vss

* RESET INPUT
xinv1n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate load on the pin
xinv1p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges
xinv2n reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives four gates
xinv2p reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges

* The kick comes one slow stage after the preset gate, so that the preset switch is off before the hold is pushed.
xinv3n kick reset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow stage for the delay
xinv3p kick reset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the slow n stage

* TAIL
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 uA each from the 2 uA reference
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ repeated, not m, for separate mismatch

* INPUT PAIR AND MIRROR
* The pair is kept small because the tail node follows in when in returns, and the
* gate capacitance of xpair_hold carries that step into the hold.
xpair_in mirror in tail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ small gate area, so the tail step couples little into the hold
xpair_hold drive hold tail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ matches xpair_in
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L of 0.5 um for output resistance
xload_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the diode load
xrgain drive mirror vss sky130_fd_pr__res_high_po w=0.35 l=33  $ about 31 kohm, bounds the OTA gain for the loop margins

* COMMON-SOURCE STAGE
* The stage device is narrower than the mirror load, so the loop rests with the hold within
* a few mV of in. Wider, and large events read short. Narrower, and they read long.
xrstage vdd stage_source vss sky130_fd_pr__res_high_po w=1 l=3  $ about 1.4 kohm
xstage gate drive stage_source vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three quarters of the mirror load, sets the resting point
xrgate gate vss vss sky130_fd_pr__res_high_po w=0.35 l=43  $ about 40 kohm, sets the stage gain and pulls the gate fully to vss when off
xrmiller drive miller vss sky130_fd_pr__res_high_po w=1 l=40  $ about 13 kohm
xcmiller miller gate sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ 4.5 fF

* ZERO AT THE DRIVER
xrzero drive zero vss sky130_fd_pr__res_high_po w=1 l=25  $ about 8.5 kohm
xczero zero vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 392 fF

* PASS PAIR
xrdegen source vss vss sky130_fd_pr__res_high_po w=1 l=15  $ about 5 kohm, bounds the pass current and the fast-loop gain
xpass_outer middle gate source vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sinks 31 uA with the gate near 1 V
xpass_inner hold gate middle vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same size as the outer device
xshunt middle gate vrest vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ regular threshold, off before the pass conducts

* RESET CLAMP AND PRESET
xclamp_drive drive reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the 25 uA tail
xclamp_gate gate reset_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the stage current
* The preset is a gate pair, because at ss_cold even the low-threshold nfet has only 0.62 V of Vgs
* at 1.0 V and leaves a hold above 1.1 V where it was.
xpreset hold reset_on vrest vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, minimum charge
xpresetp hold reset_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts at 1.0 V at ss_cold, kit minimum L
xkick hold kick sky130_fd_pr__cap_mim_m3_1 w=2 l=1.6  $ 6.4 fF, about 40 mV at 1.8 V

* HOLD
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF
chold_wire hold vss 5f  $ estimated wire load
cdrive_wire drive vss 3f  $ estimated wire load
cgate_wire gate vss 3f  $ estimated wire load

.ends kawmon_peak_neg
