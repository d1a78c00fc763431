* ngspice stops at every corner of a source, so each step_grid instance forces steps of grid/2
* over the first 4 ns of an event and of 4*grid up to 30 ns, where the detectors acquire. The
* chain of instances ends in grid_top, a node nothing else uses.
.subckt step_grid top bottom t0=0 grid=50p
Vfine top mid PULSE(0 1m {t0} 1f 1f {grid/2} {grid} {4n/grid})
Vcoarse mid bottom PULSE(0 1m {t0+4n} 1f 1f {2*grid} {4*grid} {26n/(4*grid)})
.ends step_grid
