Seeds that run the ring far from 4 GHz
======================================

The quadrature testbench sets band and vctrl for 4.0 GHz from nominal runs and then draws a threshold offset for every FinFET of the deck, the bias block's included. The bias block's mismatch moves pring and with it the current of the ring's 8000-fin header, so the seeds of the first 20-seed run at tt (signoff sim quad, schematic, band 31 at 0.354 V) ran with periods from 241.5 ps to 289.5 ps, 3.45 to 4.14 GHz. The run's window had been sized for five cycles at 4.0 GHz, and seed 20 stopped the bench with only three whole cycles.

In the 200-seed run at tt, seed 106 ran at 369 ps (2.71 GHz), and at ff_cold seed 20 ran near 500 ps, still slowing at the end of its run. The window is now sized for a ring at 0.45 of the target frequency, and the trim sweep runs on its own after the first seed so that its code windows follow that seed's measured period. The seeds are not retuned to 4.0 GHz, because in the product the band search and the loop take up this spread, and each spacing is judged against a quarter of its own measured period. A slow seed gives somewhat larger errors in picoseconds, so the figure is on the safe side.
