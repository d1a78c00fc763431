.subckt kawmon_buffer hold_pos hold_neg select vrest out nbias vdd vss

* SELECT INVERTERS
xn_inv1 sel_b select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, one gate on the pin
xp_inv1 sel_b select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ balances the n device
xn_inv2 sel   sel_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ drives a few fF of switch gates
xp_inv2 sel   sel_b  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ balances the n device

* POSITIVE PAIR
xn_pos_in   pos_in_d hold_pos pos_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ area trades offset against select step
xn_pos_fb   pos_fb_d fb_pos   pos_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches the hold side
xn_pos_tail pos_tail nbias    vss      vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16      $ 8 uA, slew into the Miller capacitor

* NEGATIVE PAIR
xn_neg_in   neg_in_d hold_neg neg_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as the positive pair
xn_neg_fb   neg_fb_d fb_neg   neg_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches the hold side
xn_neg_tail neg_tail nbias    vss      vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16      $ 8 uA, biased while not selected

* STEERING
* The steering devices are low-threshold pfets in triode. An nfet cascode with its gate at
* vdd barely conducts at 1.0 V when vdd is 1.62 V and the die is cold. Each dump diode copies
* the mirror diode at twice the width, so a pair's drains stay at the same level whichever way
* its current goes. A drain that moved on each select edge would couple charge onto the hold.
xp_pos_on_in  pos_in_d sel   first    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ minimum length, 20 mV drop
xp_pos_on_fb  pos_fb_d sel   mir      vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches the hold side
xp_pos_off_in pos_in_d sel_b pos_dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same drop as the mirror path
xp_pos_off_fb pos_fb_d sel_b pos_dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same drop as the mirror path
xp_pos_dump   pos_dump pos_dump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the mirror diode for the whole tail
xp_neg_on_in  neg_in_d sel_b first    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ minimum length, 20 mV drop
xp_neg_on_fb  neg_fb_d sel_b mir      vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches the hold side
xp_neg_off_in neg_in_d sel   neg_dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same drop as the mirror path
xp_neg_off_fb neg_fb_d sel   neg_dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same drop as the mirror path
xp_neg_dump   neg_dump neg_dump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the mirror diode for the whole tail

* MIRROR
xp_mir_dio mir   mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ wide for low Vsg, keeps the steering pfets on
xp_mir_out first mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches the diode

* OUTPUT STAGE
xp_drive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ six mirror units, no systematic offset at 24 uA
xn_sink  out nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48        $ 24 uA sets the falling slew into 2 pF

* COMPENSATION
xr_zero first zero vss sky130_fd_pr__res_high_po w=0.35 l=11   $ 11 kohm puts the zero in the left half plane
xc_mill zero  out  sky130_fd_pr__cap_mim_m3_1 w=17 l=17        $ 0.58 pF for about 14 MHz at tt

* FEEDBACK SWITCHES
* Low-threshold devices, because with regular ones both halves of the gate are near cut-off at
* 1.0 V on a cold 1.62 V supply.
xn_pos_fbon  fb_pos sel_b out   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives one gate, pole far above the loop
xp_pos_fbon  fb_pos sel   out   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum length for this device
xn_pos_fbrst fb_pos sel   vrest vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the feedback path
xp_pos_fbrst fb_pos sel_b vrest vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the feedback path
xn_neg_fbon  fb_neg sel   out   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives one gate, pole far above the loop
xp_neg_fbon  fb_neg sel_b out   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum length for this device
xn_neg_fbrst fb_neg sel_b vrest vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the feedback path
xp_neg_fbrst fb_neg sel   vrest vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the feedback path

.ends kawmon_buffer
