.subckt kawmon pad vrest out select reset_store reset_hold preset range vdd vss

* BLOCKS
Xdivider pad store vrest reset_store preset range vdd vss kawmon_divider
Xpos store hold_pos reset_hold vrest nbias vdd vss kawmon_peak_pos
Xneg store hold_neg reset_hold vrest nbias vdd vss kawmon_peak_neg
Xbuffer hold_pos hold_neg select vrest out nbias vdd vss kawmon_buffer
Xbias nbias vdd vss kawmon_bias

* ESTIMATED WIRE LOADS
* Routing between blocks only. Plate parasitics inside the divider sit in its own subcircuit,
* because no port reaches the sense stack's inner nodes or the far plates.
Cw_store store vss 20f       $ divider to both detector inputs, about 150 um of met2
Cw_hold_pos hold_pos vss 8f  $ detector to buffer input
Cw_hold_neg hold_neg vss 8f
Cw_vrest vrest vss 30f       $ runs to all four blocks
Cw_nbias nbias vss 15f
Cw_out out vss 10f
Cw_select select vss 3f
Cw_reset_store reset_store vss 5f
Cw_reset_hold reset_hold vss 8f
Cw_preset preset vss 3f
Cw_range range vss 3f

.ends kawmon
