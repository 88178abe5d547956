Loop bench at ff_cold: no operating point of the ring
=====================================================

In the clean-clone sign-off run of commit 4f02ca9 the loop bench failed at ff_cold within a minute. Its first ring sweep (run ring_band32: ring, bank, varactors, eight buffers and the bias block, band bits at code 32, vctrl at 0.1 V) found no operating point, and neither did the ten-cycle run's first ring block run (ring1_b32). Dynamic gmin stepping reported singular matrices at the internal drain nodes of the varactors and bank devices (for example ``xring.nvar2#di`` and ``xring.xbank6.nb0#di``), then true gmin stepping and source stepping failed and the transient operating point stopped with a time step too small. The last Newton iterate held NaN at vdd and values up to 4e38 V at nodes tied to ideal sources, so the solution had diverged before ngspice gave up, as in the stops in hold of the settling run.

The same decks solve at tt and ss_hot. The ring's own operating point at code 32 is the one that the sweep relies on (see the note on the ring sweep operating point away from code 32); at ff_cold (-40 C, 0.735 V) it is not found. The cause and the fix are open, so ff_cold has no lock figure and the rows judged at every corner stay on the open list.
