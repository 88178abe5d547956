Handover on the idle lock indicator
===================================

In the settling run at ss_hot (loop bench, preset band 49 at 0.333 V, 18.5 degrees of start error), lock_ind was already high at the operating point, because a PFD that has not yet fired gives no pulses and its average sits at the locked level. The logic saw it high on two reference edges and handed over 12 ns after acquisition began, so the weak pump pulled in most of the phase error and the handover was a timer. The loop still locked (lock flag at 148.7 ns, drift 0.744 ps over the last ten cycles), but not in the way the plan intends. pll_ctrl now ignores lock_ind for the first 16 reference cycles of acquisition (64 ns, two time constants of the indicator's average), and the RTL testbench raises lock_ind early in acquisition and checks that the handover waits. The settling runs reported with this note were made before the change.
