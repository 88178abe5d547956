Ten-cycle ring block run without an operating point at tt
=========================================================

In the clean-clone sign-off run of commit 9f927bf the loop bench's ten-cycle run at tt ran its first ring block run (band 32, without the divider) and then stopped at the second (band 35, vctrl 0.3119 V, divider in, every node held by .ic at the first run's snapshot): gmin and source stepping failed with singular matrices at the divider's nodes (xpll.xdivider.m3, xcell0.yo_a, o2, ck), and the transient operating point stopped with a time step too small. The loop bench exited non-zero, so lock_typical and power had no value although the settling run had locked (drift 0.463 ps, lock flag 1). With the ring of commit c8f60fb and the bias block of commit 2ec8f82 the same run had solved at band 35 and vctrl 0.3247 V (``signoff sim loop`` at tt). The same deck with the varactor gates held at vbvar, or left free, was still in gmin stepping after two minutes and was stopped.

The snapshot holds each node at one instant of the cycle, and the divider's nodes without a DC path (finding 36 of the review) leave its operating point to those values. No fix is in place. The divider's DC paths and a start that needs no per-deck initial conditions are the planned cure, and lock_typical and power stand in the open list until the run goes through.
