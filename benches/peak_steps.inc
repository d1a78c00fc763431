* Shared front end and sequence of the detector step benches. The deck sets polarity and select_level,
* includes the cells and places the detector under test between store and hold.

* SUPPLIES AND REST LEVEL
Vdd vdd 0 {vdd}
Vrest_src rest_src 0 1.0
Rrest rest_src vrest 1k

* ARM SEQUENCE
* One arm every 5.5 us, as the sequencer drives it: preset for 400 ns, reset_hold for 500 ns,
* reset_store for 2.5 us, 200 ps edges through 1 kohm. Each event comes 300 ns after ready would
* rise. The record starts inside the first arm, so the operating point has store and the far
* plates on vrest. Starting with the resets low left store 21 mV above rest when the first arm
* released the holds.
Vreset_hold reset_hold_drv 0 PULSE({vdd} 0 600n 200p 200p {5u-200p} 5.5u 6)
Vreset_store reset_store_drv 0 PULSE({vdd} 0 2.6u 200p 200p {3u-200p} 5.5u 6)
Vpreset preset_drv 0 PULSE({vdd} 0 500n 200p 200p {5.1u-200p} 5.5u 6)
Rreset_hold reset_hold_drv reset_hold 1k
Rpreset preset_drv preset 1k
Rreset_store reset_store_drv reset_store 1k
Vrange range_drv 0 0
Rrange range_drv range 1k
Vselect select_drv 0 {select_level*vdd}
Rselect select_drv select 1k

* PAD EVENTS
* 10, 30, 50, 70, 90 and 100% of the 4 V range. The decaying shape is the second run of the deck.
Xevent1 src e1 pad_event t0=3.9u amplitude={polarity*0.4} rise={rise} decaying={decaying} grid={grid}
Xevent2 e1 e2 pad_event t0=9.4u amplitude={polarity*1.2} rise={rise} decaying={decaying} grid={grid}
Xevent3 e2 e3 pad_event t0=14.9u amplitude={polarity*2.0} rise={rise} decaying={decaying} grid={grid}
Xevent4 e3 e4 pad_event t0=20.4u amplitude={polarity*2.8} rise={rise} decaying={decaying} grid={grid}
Xevent5 e4 e5 pad_event t0=25.9u amplitude={polarity*3.6} rise={rise} decaying={decaying} grid={grid}
Xevent6 e5 0 pad_event t0=31.4u amplitude={polarity*4.0} rise={rise} decaying={decaying} grid={grid}
Rsrc src pad {source_resistance}

* STEP LIMIT
* Each pad event forces its own small steps. Elsewhere the deck's max_step applies.
.csparam max_step={max_step}

* FRONT END AND LOADS
Xdivider pad store vrest reset_store preset range vdd 0 kawmon_divider
Xbias nbias vdd 0 kawmon_bias
Cw_store store 0 20f  $ wiring to both detector inputs
Cw_hold hold 0 8f  $ detector to buffer input
Cw_vrest vrest 0 30f
Cw_nbias nbias 0 15f
Cadc out 0 2p

.control
set num_threads=1
save v(src) v(store) v(hold) v(vdd)
tran 1n 32.6u 0 $&max_step
write steps_rect.raw
alterparam rise=2n
alterparam decaying=1
alterparam source_resistance=1500
reset
tran 1n 32.6u 0 $&max_step
write steps_decay.raw
.endc
