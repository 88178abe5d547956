Settling run over its CPU budget
================================

A 100 ns slice of the settling deck at ss_hot (loop.py --slice-ns 100, preset band 49 at 0.333 V) took 280 CPU seconds for 20333 time points with none rejected and 47635 Newton iterations. The time step sits at the 5 ps maximum between reference edges, and each point costs about 14 ms, because every transistor block stays in the deck, including the four idle duty detectors and the 21 kit buffers with their extracted networks. The full run of 1100 ns therefore needs about 51 CPU minutes at ss_hot and 44 at tt, after 2.5 to 4.5 minutes of ring sweeps, so the loop bench cannot meet 30 minutes a corner with the ten-cycle run added. Its limit in the sign-off configuration is set to 80 minutes from these figures. A larger maximum step is the obvious saving, but 10 ps stops at the first PFD reset.
