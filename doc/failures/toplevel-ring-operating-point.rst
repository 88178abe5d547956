Operating points of the ring's own block run
============================================

The ring's own block run (the ring with its buffers, duty detectors, divider, bias and control buffers, cut from pll_top) found no operating point at tt when p0 to p7 were forced by .ic to one instant of the cycle, and none either when it was left to its symmetric state with the divider in place. In the symmetric state every ring node sits near mid supply, so the clock buffers hand the divider a mid-level clock, and gmin and source stepping both failed. Without the divider the symmetric operating point solved and the ring left it on its own within 0.5 ns.

The first run at a corner now leaves the divider out and starts from the ring's symmetric operating point. Every later run, including the whole transistor decks, starts from a snapshot of the run before it: every node voltage at a rising edge of p0, interpolated, given as .ic. The operating point then solves with the divider in restart and its clock at a rail. The header's gate settles for about 10 ns after the symmetric start: at band 32 and 0.35 V the period grew from 217 ps just after the start to 243.9 ps at 8 ns, and the ring gave 4.0765 GHz between 11 and 14 ns. The first run therefore lasts 14 ns and is measured over its last 3 ns. The later runs, chained through the snapshots, take 5.5 ns each and are measured after 3 ns, because a step of vctrl also moves the ring current and the header gate settles again.
