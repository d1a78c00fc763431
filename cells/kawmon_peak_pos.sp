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
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ 6.4 uA each from the 2 uA reference
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ repeated, not m, for separate mismatch
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ repeated, not m, for separate mismatch
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ repeated, not m, for separate mismatch
xtail5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ 32 uA in all, the most that keeps the armed supply under 35 uA

* INPUT PAIR AND MIRROR
* The tail node drops when in falls back below hold, and the gate capacitance of xpair_hold
* carries that step into the hold. A small pair keeps it under 0.5 mV.
xpair_hold mirror hold tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.24 mS on 5 fF of gate
xpair_in drive in tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the hold side
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ near weak inversion, low saturation voltage
xload_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ saturated with drive 0.23 V under vdd, 4 um keeps its drain small on drive

* DRIVE NODE
* The resistor sets the off-state gain gm1/g near 25. The diode pair takes over once the pass
* device conducts a few microamperes, and the pass pair then copies its current 3.1 times.
* The gain resistor is drawn as eight bodies in series. The kit's model adds a head to every body,
* so each is 12.28 um long, and the chain keeps the 105 kohm of one 105 um body.
xrgain1 drive rgain1 vss sky130_fd_pr__res_high_po_0p35 l=12.28  $ 105 kohm in all
xrgain2 rgain1 rgain2 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain3 rgain2 rgain3 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain4 rgain3 rgain4 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain5 rgain4 rgain5 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain6 rgain5 rgain6 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain7 rgain6 rgain7 vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrgain8 rgain7 source vss sky130_fd_pr__res_high_po_0p35 l=12.28
xrsource vdd source vss sky130_fd_pr__res_high_po w=2 l=1  $ about 360 ohm, shared source of diode and pass
xdiode_outer diode_middle drive source vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=0.35 ad=0.2233 as=0.2233 pd=2.12 ps=2.12  $ M = 3.1, about 33 uA of slew current at tt
xdiode_inner drive drive diode_middle vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=0.35 ad=0.2233 as=0.2233 pd=2.12 ps=2.12  $ stacked like the pass pair

* PASS PAIR
* The pass devices are low-threshold because regular ones have under 0.1 V of overdrive at ss_cold
* with in at 1.25 V. The middle node carries a fixed sink, so an acquisition ends where the outer
* device no longer outpulls it, at a current that tracks nbias instead of a drive voltage. Off, the
* inner device sees reverse gate drive.
xpass_outer middle drive source vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 37.5 uA at 0.99 V of gate drive
xpass_inner hold drive middle vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ same size as the outer device
xsink middle nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.45 uA, the end-of-acquisition current
xguard vdd vrest middle vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the idle middle node under vrest
xshunt middle shunt_gate vrest vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cuts the inner device once drive nears the source, for ff_hot

* SHUNT GATE FILTER
* Idle at ff_hot the outer device passes more than both sinks, and only the shunt holds the middle
* node under drive. A supply edge moves drive with vdd against vrest, so the shunt's gate follows
* drive through a 50 ns low-pass, and the low half of a supply burst cannot turn the shunt off.
* Twenty bodies in series, each shortened for the kit's head.
xrfilter1 drive rfilter1 vss sky130_fd_pr__res_high_po_0p35 l=24.08  $ 500 kohm in all
xrfilter2 rfilter1 rfilter2 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter3 rfilter2 rfilter3 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter4 rfilter3 rfilter4 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter5 rfilter4 rfilter5 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter6 rfilter5 rfilter6 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter7 rfilter6 rfilter7 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter8 rfilter7 rfilter8 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter9 rfilter8 rfilter9 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter10 rfilter9 rfilter10 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter11 rfilter10 rfilter11 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter12 rfilter11 rfilter12 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter13 rfilter12 rfilter13 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter14 rfilter13 rfilter14 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter15 rfilter14 rfilter15 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter16 rfilter15 rfilter16 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter17 rfilter16 rfilter17 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter18 rfilter17 rfilter18 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter19 rfilter18 rfilter19 vss sky130_fd_pr__res_high_po_0p35 l=24.08
xrfilter20 rfilter19 shunt_gate vss sky130_fd_pr__res_high_po_0p35 l=24.08
xcfilter shunt_gate vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ 100 fF

* STOP COMPARATOR
* Compares the middle node with drive. While the inner device conducts, the middle node sits above
* drive. The 4.8 to 1 pair trips once it falls under drive plus about 50 mV, a few nanoamperes
* through the inner device at tt, and then switches a second sink onto the middle node that cuts
* the inner device off. No switched current reaches drive.
xcmp_drive cmp_out drive cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide side sets the trip offset
xcmp_middle cmp_mirror middle cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp_tail cmp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.32 uA
xcmp_diode cmp_mirror cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp_load cmp_out cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STOP SWITCH
* cmp_out falls only to the comparator tail level, so it drives a pfet against a small sink rather
* than an inverter.
xstop_p stop_on cmp_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop_n stop_on nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.17 uA, releases within 10 ns
xstop_switch middle stop_on stop_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop_sink stop_low nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.7 uA

* RESET CLAMP AND PRESET
xclamp drive reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the 32 uA tail
* The preset is a gate pair, because at ss_cold even the low-threshold nfet has only 0.62 V of Vgs
* at 1.0 V and leaves a hold above 1.1 V where it was.
xpreset hold reset_on vrest vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, minimum charge
xpresetp hold reset_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts at 1.0 V at ss_cold, kit minimum L
xkick hold kick sky130_fd_pr__cap_mim_m3_1 w=2 l=1.6  $ 6.4 fF, about 40 mV at 1.8 V

* HOLD
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF

.ends kawmon_peak_pos
