* One pad event of the generator, as a source between top and bottom.
* decaying=0 gives a 100 ns pulse with the given rise; decaying=1 gives a 2 ns ramp and a 150 ns decay.
.subckt pad_event top bottom t0=0 amplitude=0 rise=66p decaying=0
Vpulse top mid PULSE(0 {amplitude*(1-decaying)} {t0} {rise} {rise} 100n 1)
Vramp mid tail PWL(0 0 {t0} 0 {t0+2n} {amplitude*decaying})
* The exponential cancels the ramp's plateau, leaving amplitude*exp(-(t-t0-2n)/150n).
Vdecay tail bottom EXP(0 {-amplitude*decaying} {t0+2n} 150n 1 1n)
.ends pad_event
