Time step too small at a stop breakpoint
========================================

The first 20 ns slice of the whole transistor run at tt (logic cosimulated, band 31, filter at vmid) ran through every point at the fixed 2 ps step and then stopped with "Timestep too small; time = 2e-08, timestep = 2.5e-24" at node xpll.xclk0.gm, exactly at its stop time. Because ngspice still exits normally in that case, the log was read and the run failed. The same failure came back at the same time when the transient was given 10 ps more and the chunk ended on `stop when time > 20n`, so a breakpoint at 20 ns, from either source, was enough. The reference's own breakpoints every 2 ns did not trouble the run, and decks without XSPICE devices ran to their stop times.

The whole transistor run now ends its chunks on a count of time points (`stop after`, 10000 points for 20 ns at the 2 ps step), and the transient's own stop time lies two chunks beyond the last one, so no breakpoint is placed for the chunks. Each chunk must end later than the one before, the last one at or past the run's stop time, and any time step too small in the log fails the run.
