Settling run stopped at ff_cold
===============================

With the ring's operating point solved at ff_cold (see the note on the loop bench at ff_cold), the loop bench's settling run at ff_cold (preset band 18 at 0.4075 V, 4 ps maximum step) stopped with a time step too small ("cause unrecorded") at 4.838 ns, 20 s of CPU into the run. The stop came on the second div edge from the behavioural divider, 0.22 ns after ref_i, while the PFD's dn side switched. The strong pump was still off.

The stop is the numerical one described in the note on the stops in hold, and not a fault of a block. The same deck, cut to 12 ns, was run again with one change at a time:

==================================================  ====================
Change                                              Result
==================================================  ====================
none, 4 ps maximum step                             stop at 4.838 ns
3 ps maximum step                                   stop at 8.62 ns
2 ps maximum step                                   runs to 12 ns
1 Tohm from every node of the filter to ground      runs to 12 ns
1 Tohm from every node of the lock indicator        stop at 0.853 ns
1 Tohm from every node of both pumps                stop at 4.838 ns
==================================================  ====================

A resistor on the filter's two nodes, which sit on 30 pF and 0.8 pF, cannot matter to the circuit, yet it removes the stop, and one on the lock indicator moves it earlier. The shunts were a diagnosis only and are in no deck.

At a 2 ps maximum step the deck ran 100 ns (487 CPU s, 50331 time points, none rejected). The strong pump came on at 12.6 ns, the phase error fell from 18.2 to 3.3 degrees by the handover at 72.6 ns, and vctrl stayed between 0.407 and 0.457 V. The whole 1000 ns at 2 ps would take about 4900 CPU s, twice the settling run's share of the bench's budget, so the bench keeps 4 ps and fails at ff_cold. drift_ps, lock_flag and step_error_pct have no figure at ff_cold.
