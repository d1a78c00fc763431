* Host signals and pad events of the transfer decks: one arm every 6 us, then one event.
* Events run +-10, 30, 50, 70, 90 and 100% of full_scale, alternating polarity, with select
* low for the positive events and high for the negative ones.

* HOST
Vclk clk_host 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrst rst_n_host 0 PWL(0 0 200n 0 201n {vdd})
Varm arm_host 0 PULSE(0 {vdd} 500n 1n 1n 500n 6u)
Vrange range_host 0 {range_level*vdd}
Vselect select_host 0 PULSE(0 {vdd} 6.2u 1n 1n 6u 12u)

* PAD GENERATOR
Xevent01 src e01 pad_event t0=4.8u amplitude={0.1*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent02 e01 e02 pad_event t0=10.8u amplitude={-0.1*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent03 e02 e03 pad_event t0=16.8u amplitude={0.3*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent04 e03 e04 pad_event t0=22.8u amplitude={-0.3*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent05 e04 e05 pad_event t0=28.8u amplitude={0.5*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent06 e05 e06 pad_event t0=34.8u amplitude={-0.5*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent07 e06 e07 pad_event t0=40.8u amplitude={0.7*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent08 e07 e08 pad_event t0=46.8u amplitude={-0.7*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent09 e08 e09 pad_event t0=52.8u amplitude={0.9*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent10 e09 e10 pad_event t0=58.8u amplitude={-0.9*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent11 e10 e11 pad_event t0=64.8u amplitude={1.0*full_scale} rise={rise} decaying={decaying} grid={grid}
Xevent12 e11 0 pad_event t0=70.8u amplitude={-1.0*full_scale} rise={rise} decaying={decaying} grid={grid}
Rsrc src pad {source_resistance}

