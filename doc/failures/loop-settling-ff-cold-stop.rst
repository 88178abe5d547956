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

Further runs
------------

The same ff_cold settling deck of the clean-clone run of commit 2cd557c (preset band 18 at 0.4075 V, sign-off's header and netlist) was cut to 12 ns and run again with one change at a time, at a 4 ps maximum step unless the table says otherwise. The committed deck is the one without the duty detectors and the unloaded control buffers (see the note on the loop bench over its CPU budget).

=============================================================  =====================================
Change                                                         Result
=============================================================  =====================================
none                                                           stop at 4.838 ns
duty detectors out, dcomp0 to dcomp3 tied low                  stop at 0.853 ns
varactor load on vctrl through a capacitor, not ddt()          stop at 0.853 ns
the same without the duty detectors                            stop at 4.838 ns
logic replaced by sources at its levels, no XSPICE device      stop at 0.8495 ns
gear, order 2, without the duty detectors                      stop at 0.837 ns
reltol 1e-4, and with vntol 1e-8 and abstol 1e-14              no first time point
committed deck                                                 stop at 4.85 ns
committed deck, chgtol 1e-16                                   stop at 8.62 ns
committed deck, chgtol 1e-17, 6 ps maximum step                stop at 0.833 ns
committed deck, chgtol 1e-18, 10 ps maximum step               stop at 0.828 ns
committed deck, chgtol 1e-18, 6 ps maximum step                runs to 12 ns, and on to 60.6 ns
Sparse for the whole run                                       no operating point
committed deck, Sparse from KLU's operating point              runs to 12 ns
the same at a 6 ps maximum step                                stop at 0.833 ns
=============================================================  =====================================

Every stop came on a div edge, at the first (0.83 to 0.85 ns), the second (4.84 ns) or the third (8.62 ns), while the PFD's dn state latch switched. In the run stopped at 0.853 ns the latch's output q_dn had risen from 0.10 to 0.39 V in the last 4 ps step, and the step then fell to 5e-24 s with no point accepted, as in the stops in hold, whose failed solutions were NaN at every node. The run without the logic named ref_in, the first node in order, as the trouble node. The stop is therefore caused neither by the logic and its bridges nor by the varactor's ddt(), and a change anywhere in the deck moves it from one edge to another.

Two settings passed the first edges. chgtol 1e-18 lets the truncation error of femtofarad nodes limit the step, but at tt it took twice the CPU a simulated nanosecond of the 4 ps deck over the first 37 ns of acquisition (that slice was stopped by hand). Sparse from KLU's operating point costs no more than KLU at tt and gives the same figures. Over the whole 1000 ns at tt the committed deck took 2148 CPU s with Sparse (558399 Newton iterations) and 2166 s with KLU (596314), and both gave a drift of 0.464 ps. The bench therefore takes Sparse, but the whole ff_cold run with it still stopped, at 28.79 ns in acquisition (69 CPU s, 7328 time points, 17 rejected), and at a 3 ps maximum step it stopped at 8.62 ns. The cause of the failed solutions was not found, so drift_ps, lock_flag and step_error_pct still have no figure at ff_cold.
