* Host signals and pad events of the function sequence: one arm every 6 us from sequence_start,
* each followed by one event of +-50% of full scale, two in the 4 V range and two in the 16 V range.
* range_in rises before the third arm, and select is low for the positive events.
* The deck sets sequence_start, the supply and rst_n.

* HOST
Vclk clk_host 0 PULSE(0 {vdd} {sequence_start+50n} 200p 200p 49.8n 100n)
Varm arm_host 0 PULSE(0 {vdd} {sequence_start+500n} 1n 1n 500n 6u)
Vrange range_host 0 PWL(0 0 {sequence_start+12.2u} 0 {sequence_start+12.201u} {vdd})
Vselect select_host 0 PULSE(0 {vdd} {sequence_start+6.2u} 1n 1n 6u 12u)

* PAD GENERATOR
Xevent1 src e1 pad_event t0={sequence_start+4.8u} amplitude=2 rise=333p
Xevent2 e1 e2 pad_event t0={sequence_start+10.8u} amplitude=-2 rise=333p
Xevent3 e2 e3 pad_event t0={sequence_start+16.8u} amplitude=8 rise=333p
Xevent4 e3 0 pad_event t0={sequence_start+22.8u} amplitude=-8 rise=333p
Rsrc src pad 50

