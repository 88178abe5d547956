Time step too small at the stop time
====================================

The first 20 ns slice of the whole transistor run at tt (logic cosimulated, band 31, filter at vmid) ran through every point at the fixed 2 ps step and then stopped with "Timestep too small; time = 2e-08, timestep = 2.5e-24" at node xpll.xclk0.gm. The step that failed was the last one: time had reached the stop time to within rounding, and the remainder of 2.5e-24 s was below ngspice's smallest step. Because ngspice still exits normally in that case, the log was read and the run failed.

The whole transistor run now gives its transient 10 ps more than it needs and ends every chunk, the last one included, on a `stop when time > T` condition. Each chunk is still checked to have reached its end, and any time step too small elsewhere in the log fails the run.
