Loop bench over its CPU budget
==============================

A 100 ns slice of the settling deck at ss_hot (loop.py --slice-ns 100, preset band 49 at 0.333 V) took 280 CPU seconds for 20333 time points with none rejected and 47635 Newton iterations. The time step sits at the 5 ps maximum between reference edges, and each point costs about 14 ms, because every transistor block stays in the deck, including the four idle duty detectors and the 21 kit buffers with their extracted networks. A larger maximum step is the obvious saving, but 10 ps stops at the first PFD reset.

The whole bench at ss_hot then took the following, and the sign-off limit stopped it at 80 minutes inside the ten-cycle run's whole transistor deck. The bench keeps the plan's limit of 30 minutes a corner, so in sign-off it stops at that limit at every corner where the settling run does not fail first, and the lock rows stay open until the bench fits it.

=================================================  ==========
Part at ss_hot                                     CPU
=================================================  ==========
ring sweeps (bands 32, 48, 49, 50)                 132 s
settling run, 1100 ns, 223343 time points          2684 s
ten-cycle run, nine ring block runs                862 s
ten-cycle run, whole transistor deck               over 12 min, stopped
=================================================  ==========
