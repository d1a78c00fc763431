* kawmon whole-circuit harness, included by the whole-circuit decks
* The deck defines vdd, the host signals (clk_host rst_n_host arm_host range_host select_host)
* and the pad generator (src, through src_r into pad).

* REST LEVEL
Vrest_src rest_src 0 1.0
Rrest rest_src vrest 1k

* HOST LOGIC INPUTS
* Single-threshold bridges: an input edge that passes through X clocks Icarus twice.
abridge_host [clk_host rst_n_host arm_host range_host] [d_clk d_rst_n d_arm d_range_in] host_in
.model host_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ARM SEQUENCER
asequencer [d_clk d_rst_n d_arm d_range_in] [d_reset_store d_reset_hold d_range d_ready d_preset] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kawmon_seq.vvp"]

* SEQUENCER OUTPUT CELLS
* Standard-cell outputs: 200 ps edges and about 1 kohm of drive into each block's input inverter.
abridge_seq [d_reset_store d_reset_hold d_range d_ready d_preset] [reset_store_drv reset_hold_drv rng_drv ready preset_drv] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
Rreset_store reset_store_drv reset_store 1k
Rreset_hold reset_hold_drv reset_hold 1k
Rpreset preset_drv preset 1k
Rrange rng_drv rng 1k
Rselect select_host sel 1k

* MONITOR
Xkawmon pad vrest out sel reset_store reset_hold preset rng vdd 0 kawmon
Cadc out 0 2p
