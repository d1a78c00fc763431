.subckt kawmon_peak_neg in hold reset vrest nbias vdd vss

* RESET INPUT
xinv1n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate load on the pin
xinv1p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges
xinv2n reset_on reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives four gates
xinv2p reset_on reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about twice the n width for even edges

* The kick comes one slow stage after the preset gate, so that the preset switch is off before the
* hold is pushed. Its edge is stretched to about 10 ns so that the loop is already pulling while the
* hold rises. A fast kick overshot the rest level by 2 mV more than an event overshoots its step.
xinv3n kick reset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L for the slow kick edge
xinv3p kick reset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the slow n stage

* TAIL
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA each from the 2 uA reference
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ repeated, not m, for separate mismatch

* INPUT PAIR AND MIRROR
* The pair is wide for a low gate voltage, because at ss_cold a full-scale event takes in and the
* hold to 0.75 V, and the 0.6 um pair left the tail node at 15 mV there. It stays at minimum L,
* since the channel charge that xpair_hold puts into the hold when in returns grows with L squared.
xpair_in mirror in tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ about 0.28 mS at 10 uA
xpair_hold ota hold tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches xpair_in
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum L for a high mirror pole
xload_out ota mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xload_diode

* COMMON-SOURCE STAGE
* The OTA output is loaded by a pfet diode that the stage device mirrors, so the stage current
* follows the diode current down to zero and the off-state gain is set by gm1 and the drive node's
* resistor. Both are regular devices at L = 0.15 um, because the pole at ota is their gm over their
* gate capacitance. Low-threshold devices at 0.35 um cost 5 to 9 degrees from 1 to 10 uA.
xsink ota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA, keeps the pair near balance at rest
xota_diode ota ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short for a high pole at ota
xstage drive ota vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ K = 2.5

* MILLER BRANCH
* The resistor puts the branch's zero at 40 MHz, about a fifth of the crossover near 5 uA of pass
* current. Above it the branch is resistive and lowers the drive gain where the drive pole is close.
* The capacitor alone, with ota diode-loaded, multiplies into a pole at ota and left 22 to 30 degrees.
xcmiller ota miller sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16  $ 20 fF
* Both resistors are drawn as bodies in series, each shortened for the head the kit's model adds
* to every body, so that each chain keeps the resistance of one long body.
xrmiller1 miller rmiller1 vss sky130_fd_pr__res_high_po_0p35 l=24.15  $ about 200 kohm in all
xrmiller2 rmiller1 rmiller2 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller3 rmiller2 rmiller3 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller4 rmiller3 rmiller4 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller5 rmiller4 rmiller5 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller6 rmiller5 rmiller6 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller7 rmiller6 rmiller7 vss sky130_fd_pr__res_high_po_0p35 l=24.15
xrmiller8 rmiller7 drive vss sky130_fd_pr__res_high_po_0p35 l=24.15

* DRIVE NODE
* The diode stack copies the pass pair, so the pass current is a mirror of the diode current once on.
xdiode_top drive drive diode_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ M = 2, for 36 uA at ss_cold
xdiode_bottom diode_mid drive vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ matches xdiode_top
xrdrive1 drive rdrive1 vss sky130_fd_pr__res_high_po_0p35 l=11.19  $ about 72 kohm in all, defined conductance of drive
xrdrive2 rdrive1 rdrive2 vss sky130_fd_pr__res_high_po_0p35 l=11.19
xrdrive3 rdrive2 rdrive3 vss sky130_fd_pr__res_high_po_0p35 l=11.19
xrdrive4 rdrive3 rdrive4 vss sky130_fd_pr__res_high_po_0p35 l=11.19
xrdrive5 rdrive4 rdrive5 vss sky130_fd_pr__res_high_po_0p35 l=11.19
xrdrive6 rdrive5 vss vss sky130_fd_pr__res_high_po_0p35 l=11.19

* PASS PAIR
* The shunt is a constant current of about 0.1 to 0.5 uA into the middle node. It ends every
* acquisition at the same pass current: once the outer device carries less than the shunt supplies,
* the middle node rises and cuts the inner device off, so the hold does not creep. A shunt gated by
* drive did this at tt only, because at ss_cold both of its thresholds rise and it never conducted.
* In the hold state the gate is at vss and the shunt holds the middle node on vrest, so only the
* outer device leaks, into vrest.
xpass_outer middle drive vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 36 uA with the gate near 0.92 V at ss_cold
xpass_inner hold drive middle vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same size as the outer device
xshunt middle vss vrest vrest sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ own n-well on vrest, fixed 1 V of gate drive

* RESET CLAMP AND PRESET
xclamp_ota ota reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the 20 uA tail
xclamp_drive drive reset_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the stage current
* The preset is a gate pair, because at ss_cold even the low-threshold nfet has only 0.62 V of Vgs
* at 1.0 V and leaves a hold above 1.1 V where it was.
xpreset hold reset_on vrest vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, minimum charge
xpresetp hold reset_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ conducts at 1.0 V at ss_cold, kit minimum L
xkick hold kick sky130_fd_pr__cap_mim_m3_1 w=2 l=1.6  $ 6.4 fF, about 40 mV at 1.8 V

* HOLD
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF

.ends kawmon_peak_neg
