Divider stack nodes open in restart
===================================

The restart devices of the divider drove every gate node, but not the nodes inside the series stacks. In restart a stack is often cut off at both ends, for example the pull-up stack of cell 0's first stage, whose restart device is off at the top while the clock device is off at the bottom, or the pull-down pair of an out flop when both p and mod_out are low. Which nodes were open depended on the clock level and on n. A switch-level check of the operating point in restart (n = 14 to 18, c0 at 0, vdd/2 and vdd) found 9 to 16 such nodes at tt in each state:

* cell 0: xo_a to xo_c, xo_d, yo_a, xm (clock high) and xm_b
* cells 1 to 3: xo_c of cells 1 and 3, xo_b of cell 2, yo_a and ym_a of cell 1
* the arm latch's arm_b, the retiming flop's rt_b, and f1_a, f1_b, f3_a and f3_b of the delay line

These nodes left the operating point to leakage and to whatever the deck imposed. The ten-cycle run's ring block run with the divider (see the note on that run) and the divider bench at the cold crossings both failed there.

Each node now has one minimum device, driven by restart, that ties it to the level its neighbours already hold in restart, so no device fights another. The levels follow the restart state of each cell. Cell 3's xo_c takes xo3's restart path through r3_a, which n4 gates for the reason given on that path. The retiming flop's rt_b is tied high rather than low, because raw connects it to rt_x, which restart holds high. The internal stack nodes of cells 1 to 3 are ports of div23 for this reason. In run mode the devices are off and add one fin of drain to each node.

The same check then finds every node tied in all 15 restart states, except mb_a of cell 0 with c0 held at vdd/2, which sits between two devices that both conduct weakly there. The divider alone then solves in restart at ss_cold in all 15 states once its operating point starts with gmin stepping (see the note on the divider bench at the cold crossings). At tt, N = 16 and 4 GHz it still divides by 16 with the same latency and lock point offset within 0.02 period and 0.001 degree, and div comes 0.4 ps later, most of it from the clock buffer.

With restart low and the clock stopped, the flops' storage nodes are dynamic by design and the divider has no operating point, so every deck starts with restart high.
