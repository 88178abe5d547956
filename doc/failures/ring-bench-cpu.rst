Oscillator bench over its CPU budget
====================================

At a fixed 2 ps step the bench pays for every nanosecond it simulates, 5 to 7 s of CPU a nanosecond at tt with the bias block, the eight output buffers and their loads in the deck (3.9 Newton iterations a time point). The first plan measured three periods a window after two periods of settling, drove the band nets through ctrlbuf's buffers and ran the gain points near 4 GHz as a separate run, which by a timed slice at tt would have come to about 40 CPU minutes there and more at ss_hot. The bench now measures two whole periods a window after 1.5 periods of settling, drives the band nets through 200 ohm so that a code change settles within 1 ns, and appends the gain points to the band sweep. The two supply-ramp starts cost about 300 s each, because they must wait for the bias block to start. The whole bench then took 1580 s of ngspice CPU at tt, 1596 s at ss_hot and 1592 s at ff_cold (osc at each corner, three runs side by side), against a limit of 40 minutes.
