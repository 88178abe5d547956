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

Cut in devices
--------------

Most of a settling point's CPU is device evaluation (151 of 191 s in the first slice below), and a third of the deck's FinFETs (132 of 386) did nothing in the run. The four duty detectors sampled ph0 to ph3, which the behavioural oscillator does not drive, so every input sat at mid supply and each output latch sat at 0.335 V in the operating point at tt. Thirteen kit buffers drove only the divider, the duty detectors and the band inputs of the behavioural oscillator, and the two trim tie cells drove only the phase buffers. An earlier attempt to drop the duty detectors lost the operating point, because dcomp0 to dcomp3 were left floating at the logic's bridge. The settling deck now leaves these blocks out, holds dcomp0 to dcomp3 low with kit TIELOx1 cells, as a logic input whose block is absent would be held, and feeds the band code from the logic's bridge straight to the behavioural oscillator. The bench log says that the duty detectors are out and why.

Slices of 50 ns at tt (preset band 31 at 0.3125 V, 4 ps maximum step, sign-off's header and netlist of the clean-clone run of commit 2cd557c) were run two at a time on a loaded machine, so only their ratios carry over:

=================================================  ===========  ===========  ==========  =========
Deck                                               Transient s  Time points  Iterations  Equations
=================================================  ===========  ===========  ==========  =========
as before                                          191.2        12684        30065       3294
without the duty detectors, dcomp tied low         161.9        12687        30471       2834
also without the unloaded buffers (committed)      110.4        12684        29893       1564
committed deck, Sparse from KLU's operating point  108.0        12684        28311       1564
=================================================  ===========  ===========  ==========  =========

Until the logic drives the band code at its first reference edge, the behavioural oscillator runs at its lower clamp. The band code now reaches it without the kit buffers' delay, so the first div edge comes 195.8 ps after ref_i against 202.1 ps before (17.6 against 18.2 degrees). The acquisition then follows the same course (div 6.6 against 6.3 ps ahead of ref_i at the twelfth edge, vctrl 0.3301 against 0.3309 V over the last 4 ns of the slice). The Sparse solver gave the same div edges as KLU to within 0.01 ps. The whole settling run at tt with the committed deck is in Loop bench, section Runs.
