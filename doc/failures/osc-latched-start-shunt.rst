Latched start without an operating point at ff_cold
===================================================

With the varactor gates coupled to the ring nodes, the latched start at band 63 at ff_cold found no operating point (gmin and source stepping failed, singular matrix at the bank's internal drain node xring.xbank1.nb2#di; ``signoff sim osc`` at commit 1214b55's parent, schematic), with the ring held latched and the gates held near vbvar by .ic and a 1 pA/V shunt on every node. Without the gates held it failed the same way. With a 1 nA/V shunt on every node (rshunt = 1e9) the operating point was found.

Fix: the latched starts use the 1 nA/V shunt. The shunt draws at most 0.7 nA from a node, against the ring's milliamperes, and the start only shows that the ring leaves the latched state. The band runs and the curve runs keep no shunt.
