.subckt kawmon_divider pad store vrest reset preset range vdd vss

* SENSE STACK
* Four series elements of four 11 um cells, so no cell sees more than a quarter of a 16 V event.
* Bottom plates face the pad, which keeps the met3 plate parasitic off store.
XCS11 sense1 pad sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS12 sense1 pad sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS13 sense1 pad sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS14 sense1 pad sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS21 sense2 sense1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS22 sense2 sense1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS23 sense2 sense1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS24 sense2 sense1 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS31 sense3 sense2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS32 sense3 sense2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS33 sense3 sense2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS34 sense3 sense2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS41 store sense3 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS42 store sense3 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS43 store sense3 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCS44 store sense3 sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* 4 V ARRAY
* 13 unit cells plus two trim halves give 16:1 with the floating 16 V array and the extracted
* plate fringe and wiring counted.
XC4V01 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V02 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V03 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V04 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V05 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V06 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V07 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V08 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V09 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V10 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V11 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V12 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4V13 store vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC4VTRIM1 store vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
XC4VTRIM2 store vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35

* 16 V ARRAY
* 46 unit cells plus two trim halves take store to 64:1 when the far plates are grounded.
XC16V01 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V02 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V03 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V04 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V05 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V06 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V07 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V08 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V09 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V10 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V11 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V12 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V13 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V14 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V15 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V16 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V17 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V18 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V19 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V20 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V21 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V22 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V23 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V24 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V25 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V26 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V27 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V28 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V29 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V30 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V31 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V32 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V33 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V34 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V35 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V36 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V37 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V38 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V39 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V40 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V41 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V42 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V43 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V44 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V45 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16V46 store far sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC16VTRIM1 store far sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XC16VTRIM2 store far sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* RANGE T-SWITCH
* In the 4 V range the middle node stays on vrest, so the off devices next to the far plates
* never conduct in reverse while the plates swing with store. Both paths to vrest are transmission
* gates, because an nfet alone stops about 0.2 V short of 1.0 V at ss_cold.
* The wide devices switch only with range, at arm. Only the small preset gate opens in each arm,
* because a wide one's channel charge would land on the floating far plates.
* preset falls one clock before reset_hold, so the far plates float while store is still held.
* Store then settles through the reset gate on its own 3.9 pF before the detectors acquire it, and
* how close to vrest the plates got does not matter, because only their swing is used.
XMRA far range_on mid vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=8.7 as=8.7 pd=73.5 ps=73.5  $ about 25 ohm, grounds the plates in the 16 V range
XMRB mid range_on vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=8.7 as=8.7 pd=73.5 ps=73.5  $ same as XMRA
XMRR far preset_on mid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ preset, small for little charge on the floating plates
XMRRP far preset_off mid vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS mid range_off vrest vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds mid on vrest, switches only at arm
XMRSP mid range_on vrest vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET GATE
* Low-threshold pair because both regular devices sit below threshold at 1.0 V at ss_cold.
* A range change kicks store by up to 0.3 V at the start of step 1, and store must be back within
* 0.1 mV when reset_hold falls 500 ns later (about 85 ns on 15 pF at ss_cold).
* The nfet's channel charge against the pfet's leaves store within 0.5 mV at every corner when
* reset_store falls.
XMRN store reset_on vrest vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMRP store reset_off vrest vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries the gate at ss_cold

* INPUT INVERTERS
XMI1N reset_off reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI1P reset_off reset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N reset_on reset_off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P reset_on reset_off vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N range_off range vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI3P range_off range vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4N range_on range_off vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 60 um gates of XMRA and XMRB
XMI4P range_on range_off vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5N preset_off preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI5P preset_off preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6N preset_on preset_off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI6P preset_on preset_off vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kawmon_divider
