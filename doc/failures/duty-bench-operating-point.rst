Buffer operating point with its input at mid swing
==================================================

The bench first took each recorded ring period from a mid-swing rise of p0, so p0's buffer started with its input at the switching point of its first inverter, where the gain is highest. Newton fell back to gmin and source stepping on every buffer run, which was most of their CPU, and with all four phases in one deck the operating point failed ("Transient op failed, timestep too small", trouble with node xbuf0.x, run fin at tt). The period now starts an eighth of a period after the rise, where none of p0, p2, p4 and p6 is near mid swing, and the four-phase run solves directly in about 3 s.

The detector's output latch has the same trouble while the comparator is held in reset, because both its NAND gates see a high input and the operating point settles dcomp at about 0.33 V. The offset runs start dcomp low with .ic, and every decision is read from the latch and from the comparator's own on and op nodes, which must agree.
