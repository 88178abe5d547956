Loop bench
==========

The loop bench runs at one corner in two ngspice processes side by side. The first makes the ring sweeps (ring, bank, varactors, eight buffers and the bias block at the band for 4.0 GHz and both its neighbours), fits the behavioural oscillator and divider to them and runs the settling run. The second waits for the band and vctrl that the sweeps give, runs the ten transistor cycles started in lock there and then the pump run of the model bench (both pumps' currents against vctrl with the bias block driving). Each ngspice run has one thread.

Start of the ring
-----------------

Every ring sweep and the first ring block run of the ten cycles hold the ring nodes at one instant of the cycle and every buffer's bit-4 trim capacitor at vdd by .ic, for the operating point only. The first sweep of a corner holds vctrl at 0.1 V for 12 ns before its ramps, because the header's gate needs that long to recover from the start. Every later sweep starts from the node voltages at the end of the sweep before.

Settling deck
-------------

The settling deck is pll_top with the oscillator and dividers replaced by the behavioural oscillator, and without the blocks that are left with nothing to do once they are gone.

==============================================  ==============================================================
Blocks of pll_top                               In the settling deck
==============================================  ==============================================================
ring, bank, varactors, eight buffers, divider   bhv_oscillator, fitted to the ring sweeps at the corner
four duty detectors                             left out, with dcomp0 to dcomp3 held low by TIELOx1 cells
control buffers of band, n, restart, dd_clk     left out with their loads, and the band code goes from the
and the trim tie cells                          logic's bridge to bhv_oscillator
control buffers of pre, en_strong, en_weak,     kept
icp0 to icp2 and lock
every other block                               transistors, as in pll_top
==============================================  ==============================================================

The duty detectors would sample ph0 to ph3, which bhv_oscillator does not drive. With those inputs at mid supply their output latches sat near mid supply in the operating point. The bench log says that they are out and why.

The operating point is solved with KLU in a deck of its own, which runs one step of 1 fs and writes every node. The settling run then starts from every node of it by .ic and runs with the Sparse solver at a fixed 4 ps maximum step. Sparse finds no operating point of the deck, and with KLU the transient stopped earlier at ff_cold (see the note on the settling run stopped at ff_cold).

Ten transistor cycles
---------------------

The ten cycles take their band and vctrl from the ring sweeps, and the ring's own block run confirms them. A first run of 14 ns at code 32 from the ring's own operating point settles the header's gate (see the note on the first ring block run at the swept band). A run of 5.5 ns at the swept band, started from its snapshot, must then give 4.0 GHz within 3e-4, which is 0.05 ring periods in ten reference periods. Otherwise vctrl moves by the sweep's slope, and after two runs by their secant, for at most four runs. When the swept band is 32, the first run is the check. correction_sign takes the ring's direction from the sweep's slope.

One alignment run from the last snapshot releases the divider 50 ps after the reference source's edge and measures its first div edge against ref_i. Nothing in the block run couples the reference into the ring or the divider, so the whole deck keeps that release and moves only the reference by the measured error, which puts a ref_i edge on the first div edge. This is done while the error is within half a ring period, so that the release stays near the edge from which a flop on ref_i would take it. A larger error falls back to moving the reference and the release together and checking each move in another run. The whole deck prints its start phase error and fails beyond 10 degrees.

Comparison with the linear model
--------------------------------

step_error_pct is the largest of three errors, each the largest difference between the measured response and the linear model's ``Loop.step_response`` as a share of the step.

====================  =======================================  ============================================
Comparison            Measured                                 Model
====================  =======================================  ============================================
acquisition           div after ref_i at every reference       PFD and strong pump, from the first
                      edge from the first with the strong      reference edge with the strong pump on
                      pump on to the handover, over its
                      first value
hold step             the same after the 10 degree             XOR and hold pump (code 4)
                      reference step at 300 ns, less the
                      error before the step, over 10 degrees
ten-cycle vctrl step  the step of cycle-averaged vctrl over    the model's divided phase over each cycle,
                      two cycles either side of the 10 degree  times N / (2 pi Kvco)
                      offset
====================  =======================================  ============================================

The model takes its parameters at the corner from the bench's own block simulations:

- Kvco is the slope of the swept curve of the band in use at the vctrl of the comparison. The ten cycles' band must be one of the three swept bands.
- The pump current is the mean of up and down from the pump run at that vctrl.
- R, C1 and C2 are the filter's values times res_scale and cap_scale. The varactors' load on vctrl from the same sweep is added to C2, because it sits in parallel with C2. In the tt loop run of commit 7c5fd4d, analysed again, the model's vctrl step in the ten cycles was 13.4% above the measured one without the varactors and 1.6% with them.

The hold loop is still settling from the handover when the reference steps, so the error of the 20 reference edges before the step is fitted as a constant plus a decay on the slowest pole of the model's closed hold loop, and that fit is taken off the response after the step.

The pump run goes after the ten cycles in the second process, so the bench's critical path stays with the ring sweeps and the settling run.

Runs
----

The whole bench was run by hand at tt (commit fe3700f) and at ff_cold (commit 2fe94de), with the environment that sign-off sets and sign-off's header and netlist of the clean-clone run of commit 2cd557c, one corner at a time. Other work loaded the machine, so every ngspice run took about 1.48 times the CPU of the clean-clone run, which is the ratio of the ten cycles' whole deck (1619 against 1092 s for the same deck).

The ring sweeps at tt chose band 31 at 0.3125 V, and the ring's block run gave 3.99935 GHz there. The alignment run put div 37.2 ps after ref_i, so the whole deck moved the reference by that much.

==================  ==========  ===========================================================
Figure at tt        Value       Run
==================  ==========  ===========================================================
drift_ps            0.464       settling run, lock flag high from 200.7 ns
lock_flag           1           settling run
step_error_pct      11.42       acquisition of the settling run
count_error         0.104       ten-cycle run, 159.896 ring periods, start error -0.61 degrees
correction_sign     1           ten-cycle run, vctrl step +8.37 mV
spur_dbc            -73.36      ten-cycle run, sideband at the reference offset
power_mw            9.79        ten-cycle run
==================  ==========  ===========================================================

The three comparisons with the linear model gave 11.4% in acquisition, 1.8% after the hold step and 1.6% on the ten cycles' vctrl step. vctrl stayed between 0.299 and 0.384 V. Against the run of commit 38fc62b (drift 0.463 ps, count_error 0.099, 1.3% on the vctrl step), the ten cycles start from the sweeps' 0.3125 V rather than the 0.3128 V that block runs alone found, and their release comes 12.8 ps rather than 50 ps after the reference source's edge. The settling run starts 17.6 rather than 18.2 degrees behind, because the band code no longer passes the kit buffers (see the note on the loop bench over its CPU budget).

=============================================  ========  ============================
Part at tt                                     CPU       Before (clean-clone run)
=============================================  ========  ============================
ring sweeps (bands 32, 31 and 30)              161 s     172 s
settling run, 1000 ns, 253040 time points      2148 s    2487 s
ten-cycle run, 3 ring block runs               476 s     1021 s (9 runs)
ten-cycle run, whole deck (60.8 ns)            1619 s    1092 s
pump run                                       9 s       8 s
=============================================  ========  ============================

Scaled by the load, the settling run would take about 1450 s and the ten-cycle run about 1410 s in the clean-clone run. This run still moved the band in a 5.5 ns block run (see the ff_cold run below). The whole deck counted 159.896 ring periods where the block run gave 3.99935 GHz, about 5e-4 slower. Run alone at tt with the 14 ns move, the block runs gave 3.99648 GHz at 0.3125 V and moved vctrl to 0.3163 V for 4.00061 GHz, and the alignment put div 35.0 ps after ref_i (five block runs, 603 CPU s, about 410 s scaled by the load). With the whole deck that makes about 1500 s for the ten-cycle run in the clean-clone run. The whole deck was not run from that preset. The ten cycles wait for the sweeps, so the two processes now end within a minute of each other.

The bench at ff_cold chose band 18 at 0.4075 V from the sweeps. Its settling run stopped at 28.8 ns (see the note on the settling run stopped at ff_cold), so the corner has no drift_ps, lock_flag or step_error_pct. Its ten cycles ran, but slower than their preset said.

==================  ==========  ==========================================================
Figure at ff_cold   Value       Run
==================  ==========  ==========================================================
count_error         0.160       ten-cycle run, 159.840 ring periods, start error -0.24 degrees
correction_sign     1           ten-cycle run, vctrl step +10.45 mV
spur_dbc            -72.41      ten-cycle run, sideband at the reference offset
power_mw            13.75       ten-cycle run
==================  ==========  ==========================================================

=============================================  ========  ============================
Part at ff_cold                                CPU       Before (commit c326fe5)
=============================================  ========  ============================
ring sweeps (bands 32, 18, 17 and 19)          254 s     231 s
settling run, to its stop at 28.8 ns           55 s      20 s
ten-cycle run, 3 ring block runs               447 s     1233 s (11 runs)
ten-cycle run, whole deck (60.8 ns)            1365 s    1247 s
pump run                                       23 s      13 s
=============================================  ========  ============================

The ring's block run gave 4.00051 GHz at the preset, but the whole deck counted 159.840 ring periods, about 1e-3 slow, against 159.963 before. The vctrl step was 10.2% off the model's 9.48 mV, against 0.6% before, because the ring's frequency error adds a ramp to the cycle means of vctrl. The cause was the 5.5 ns run that moved the band from 32 to 18, whose 3 ns of settling leave the ring short of its steady frequency at ff_cold (see the note on the first ring block run at the swept band). The run that moves to the swept band now lasts 14 ns like the first. Run alone at ff_cold with that change, it gave 3.99548 GHz at 0.4075 V, and two more runs moved vctrl to 0.4334 V for 3.99961 GHz (four block runs, 561 CPU s). The whole deck was not run again from that preset, so the figures above are those of the short run.

At ss_hot only the settling run was made, through the bench's own function with the preset of the clean-clone run (band 49 at 0.3278 V) at commit 2fe94de. It ran its 1000 ns in 1587 CPU s (2469 s in the clean-clone run) with 566294 Newton iterations, gave a drift of 0.276 ps (0.294 ps in the clean-clone run of commit 4f02ca9) with the lock flag high, and kept vctrl between 0.300 and 0.396 V.
