Oscillator bench over its CPU limit
===================================

The oscillator bench took 2094 s of CPU at tt, and in a clean-clone sign-off run the ss_hot and ff_cold runs passed the bench's 40-minute limit. At tt the frame run alone simulated 18.2 ns in 111.8 s (9132 time points, 4.1 Newton iterations a point), and the band sweep was timed for 168.2 ns. Device evaluation is 92% of a run's time (27.1 of 29.7 s on a 4 ns slice of the frame deck), and relaxing vntol, abstol, chgtol or reltol to 5e-3 saved at most 3% of the iterations, so the cost follows the simulated time at the fixed 2 ps step, about 6 s of CPU a nanosecond at tt.

The time went into three places. Every band waited 1.5 periods after its code settled and then read 2.5 periods. The band nets settled through 200 ohm, which cost up to 3 ns for each change of band5 and about 22 ns over a pass through the codes. Each supply-ramp start ran a fixed 50 ns window, although the ring reached full swing after 28 ns at tt.

The bench now reads three half cycles a window after 0.2 of a period, drives the band and search_half nets through 50 ohm (0.6 ns for band5), runs every band at the bottom of the window and then every band at the top so that vctrl steps once, and ends each start in chunks of 250 time points once the differential swing passes vdd in both halves of the last six expected periods. At tt the frame then took 40.0 s for 6.28 ns and the band sweep 620.4 s for 93.75 ns (on the ring with the replica-biased varactors), the latched start at band 0 ended after 2.48 ns (17.7 s) and the ramp start at band 0 after 29.5 ns (124.3 s). The tuning curves of the five bands that N = 14 to 18 use took another 310 s in an earlier run, so the whole bench still comes to about 1150 s at tt, above its 1000 s budget.
