Loop bench at ff_cold: no operating point of the ring
=====================================================

In the clean-clone sign-off run of commit 4f02ca9 the loop bench failed at ff_cold within a minute. Its first ring sweep (run ring_band32: ring, bank, varactors, eight buffers and the bias block, band bits at code 32, vctrl at 0.1 V) found no operating point, and neither did the ten-cycle run's first ring block run (ring1_b32). Dynamic gmin stepping reported singular matrices at the internal drain nodes of the varactors and bank devices (for example ``xring.nvar2#di`` and ``xring.xbank6.nb0#di``), then true gmin stepping and source stepping failed and the transient operating point stopped with a time step too small. The last Newton iterate held NaN at vdd and values up to 4e38 V at nodes tied to ideal sources, so the solution had diverged before ngspice gave up, as in the stops in hold of the settling run.

Cause
-----

The fault was in how the two decks started the ring, not in the ring. Both left the ring nodes free, so Newton began at the ring's symmetric point, and both left the bit-4 trim capacitor (c4) of every output buffer floating behind its open switch. The oscillator bench met the same two problems at ff_cold and holds both by .ic (see the note on operating points lost in the oscillator bench). Both decks were run again alone with sign-off's header and netlist of that run, and each change was tried by itself:

=================================================================  ===========  =========
Start of the operating point                                       ring_band32  ring1_b32
=================================================================  ===========  =========
ring symmetric, c4 free (as committed)                             fails        fails
ring symmetric, c4 held at vdd                                     fails        fails
ring symmetric, c4 held, .nodeset from the bias block's own op     fails        not run
ring symmetric at 0.30 or 0.34 V by .nodeset, c4 held              fails        not run
ring at one instant of the cycle, c4 free                          fails        not run
ring at one instant of the cycle, c4 held                          solves       solves
=================================================================  ===========  =========

Only the start with both held solves, and it does so through ngspice's ordinary dynamic gmin stepping with no option changed.

Fix
---

Every ring sweep and the ten-cycle run's first ring block run now hold p0 to p7 at one instant of the cycle (a raised cosine from 0 to vdd) and every buffer's c4 at vdd by .ic. The .ic holds for the operating point only. The charge kick into p0 that used to start the sweeps is gone.

The new start leaves the header's gate (pring) low. The ring's internal supply falls from 0.681 V at the operating point to about 0.64 V in the first 0.2 ns and pulls pring about 10 mV down through the header's gate-drain capacitance. pring then recovers with a time constant near 5 ns at ff_cold, and with the old 1 ns hold at the bottom of the sweep the up and down ramps of band 32 differed by 1.94%. The first sweep of a corner therefore holds 12 ns at 0.1 V before its ramps. Every later sweep starts from every node voltage at the end of the sweep before, which ends at the same vctrl, and moves its band bits from that sweep's code in its first 20 ps, so it needs no longer hold.

At tt the settled start moved the swept curves about 0.3% lower, onto the ring block run's own figure: band 31 at 0.35 V gives 4.0212 GHz in the sweep of the run at tt below and 4.02103 GHz in ring3_b31 of the tt loop run of commit 7c5fd4d, where the sweep had given about 4.034 GHz before. The preset at tt moved from band 30 at 0.385 V to band 31 at 0.3125 V.

Run at ff_cold
--------------

The whole loop bench then ran once at ff_cold at commit c326fe5, by hand with the environment that sign-off sets and sign-off's header and netlist of the run above (42 min of wall time on a loaded machine, 2743 CPU s in all). The ring sweeps chose band 18 at 0.4075 V (4.0000 GHz, 283 MHz/V, target 0.29 bands from the preset), and the ring's own block runs chose band 18 at 0.4268 V (3.99892 GHz). The settling run stopped at 4.838 ns (see the note on the settling run stopped at ff_cold), so drift_ps, lock_flag and step_error_pct have no figure at ff_cold.

==================  ==========  ================================================
Figure              Value       Run
==================  ==========  ================================================
count_error         0.0368      ten-cycle run, 159.963 ring periods
correction_sign     1           ten-cycle run, vctrl step +9.67 mV
spur_dbc            -75.49      ten-cycle run
power_mw            13.75       ten-cycle run
==================  ==========  ================================================

The ten cycles started 0.16 degrees from lock. Their vctrl step against the linear model's, taken afterwards from the same run's waveforms with the comparison of commit 38fc62b, differed by 0.6% of the step.

=============================================  ========
Part at ff_cold                                CPU
=============================================  ========
ring sweeps (bands 32, 18, 17 and 19)          231 s
settling run, to its stop at 4.838 ns          20 s
ten-cycle run, 11 ring block runs              1233 s
ten-cycle run, whole deck (60.8 ns)            1247 s
pump run                                       13 s
=============================================  ========

Runs at tt
----------

The fix changes the decks at every corner, so the loop bench was run again at tt with sign-off's header and netlist of the tt run of commit 4f02ca9 (the circuits are the same), at commit 38fc62b and with the logic that enables the strong pump a reference cycle after the divider's release. Its two processes ran one after the other rather than side by side, through the bench's own functions, so the figures are those the bench prints.

==================  ==========  ================================================
Figure              Value       Run
==================  ==========  ================================================
drift_ps            0.463       settling run, preset band 31 at 0.3125 V
lock_flag           1           settling run, lock flag high from 200.7 ns
step_error_pct      11.36       acquisition of the settling run
count_error         0.0992      ten-cycle run, 159.901 ring periods
correction_sign     1           ten-cycle run, vctrl step +8.35 mV
spur_dbc            -72.65      ten-cycle run
power_mw            9.79        ten-cycle run
==================  ==========  ================================================

The three comparisons with the linear model gave 11.4% in acquisition, 1.9% after the hold step and 1.3% on the ten cycles' vctrl step. vctrl stayed between 0.299 and 0.386 V.

=============================================  ========
Part at tt                                     CPU
=============================================  ========
ring sweeps (bands 32, 31 and 30)              150 s
settling run, 1000 ns                          2348 s
ten-cycle run, 9 ring block runs               1015 s
ten-cycle run, whole deck (60.8 ns)            1450 s
pump run                                       9 s
=============================================  ========
