PFD operating point at mid-supply
=================================

The first hand-written PFD solved its operating point by gmin stepping with up and dn both at 0.37 V. With ref and div low, the two state latches and the reset loop also balance at mid-supply, and gmin stepping lands on that point rather than on the idle state. The transient then resolved it in about 150 ps, to idle at tt but to dn held high at ff_cold, so the first cycle carried a 1 ns dn pulse (tb_pfd at ff_cold, up_start and dn_start).

The state nodes were then held idle by `.ic` inside the cell. That op failed at ff_cold once the lock indicator or the bias block was in the deck, because three stack nodes of the PFD have no DC path in the idle state: the node between the ref-side pmos and the reset pmos of each arm latch, and the node inside the reset nand. Their voltage is set by leakage alone, and at -40 C Newton could not place them. Each such node now has one device that ties it to the rail while its stack is off (Nn_arm_tie, Nn_arm_tie_dn, Np_both_tie). None of them conducts when the stack is on. The lock indicator's Schmitt trigger had a node of the same kind with avg at vdd and was replaced (see the lock indicator note). With both changes the op of tb_pfd solves at tt, ss_hot and ff_cold, and up and dn start below 50 uV.
