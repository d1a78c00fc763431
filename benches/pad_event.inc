* One pad event of the generator, as a source between top and bottom.
* decaying=0 gives a 100 ns pulse with the given rise; decaying=1 gives a 2 ns ramp and a 150 ns decay.
.subckt pad_event top bottom t0=0 amplitude=0 rise=66p decaying=0 grid=50p
Vpulse top mid PULSE(0 {amplitude*(1-decaying)} {t0} {rise} {rise} 100n 1)
Vramp mid tail PWL(0 0 {t0} 0 {t0+2n} {amplitude*decaying})
* The exponential cancels the ramp's plateau, leaving amplitude*exp(-(t-t0-2n)/150n).
Vdecay tail bottom EXP(0 {-amplitude*decaying} {t0+2n} 150n 1 1n)

* TIME GRID
* ngspice stops at every corner of a source, so this loop of its own forces steps of grid/2 over
* the first 4 ns of the event and of 4*grid up to 30 ns, where the detectors acquire.
Vfine grid_top grid_mid PULSE(0 1m {t0} 1f 1f {grid/2} {grid} {4n/grid})
Vcoarse grid_mid 0 PULSE(0 1m {t0+4n} 1f 1f {2*grid} {4*grid} {26n/(4*grid)})
Rgrid grid_top 0 1k
.ends pad_event
